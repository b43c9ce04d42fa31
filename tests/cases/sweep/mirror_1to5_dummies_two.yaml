# written by tests/cases/sweep/generate.py from records/mirror_1to5.yaml
# the 1:5 mirror with two dummies: dummies 2
cell: mirror_1to5_dummies_two
kind: cascode_mirror
kit: ihp-sg13g2
reference_current: 0.00025
ratio: 5
reference_units: 2
dummies: 2
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 1
  cascode_fingers: 2
bias_resistor:
  width: 0.5
  length: 2.2
