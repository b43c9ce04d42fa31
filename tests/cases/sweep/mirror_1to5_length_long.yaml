# written by tests/cases/sweep/generate.py from records/mirror_1to5.yaml
# the 1:5 mirror with long gates: unit.length 0.5
cell: mirror_1to5_length_long
kind: cascode_mirror
kit: ihp-sg13g2
reference_current: 0.00025
ratio: 5
reference_units: 2
dummies: 1
unit:
  finger_width: 4.0
  length: 0.5
  fingers: 1
  cascode_fingers: 2
bias_resistor:
  width: 0.5
  length: 2.2
