# written by tests/cases/sweep/generate.py from records/coil_pair_test.yaml
# least distance: distance least
cell: coil_pair_test_distance_least
kind: coil_pair
kit: ihp-sg13g2
first: coil_input
second: coil_load
distance: 290.53
mirrored: false
