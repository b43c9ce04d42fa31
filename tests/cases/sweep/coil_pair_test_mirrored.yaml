# written by tests/cases/sweep/generate.py from records/coil_pair_test.yaml
# the second coil mirrored: mirrored True
cell: coil_pair_test_mirrored
kind: coil_pair
kit: ihp-sg13g2
first: coil_input
second: coil_load
distance: 300.0
mirrored: true
