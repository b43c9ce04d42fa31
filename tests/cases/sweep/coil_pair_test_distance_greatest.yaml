# written by tests/cases/sweep/generate.py from records/coil_pair_test.yaml
# greatest distance: distance 1000.0
cell: coil_pair_test_distance_greatest
kind: coil_pair
kit: ihp-sg13g2
first: coil_input
second: coil_load
distance: 1000.0
mirrored: false
