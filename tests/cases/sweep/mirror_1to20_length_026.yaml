# written by tests/cases/sweep/generate.py from records/mirror_1to20.yaml
# V1: 0.26 um gates failed M1.b: unit.length 0.26
cell: mirror_1to20_length_026
kind: cascode_mirror
kit: ihp-sg13g2
reference_current: 0.00025
ratio: 20
reference_units: 1
dummies: 1
unit:
  finger_width: 4.0
  length: 0.26
  fingers: 3
  cascode_fingers: 2
bias_resistor:
  width: 0.5
  length: 2.62
