# written by tests/cases/sweep/generate.py from records/mirror_1to20.yaml
# 1:1: ratio 1, reference_units 2
cell: mirror_1to20_ratio_least
kind: cascode_mirror
kit: ihp-sg13g2
reference_current: 0.00025
ratio: 1
reference_units: 2
dummies: 1
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 3
  cascode_fingers: 2
bias_resistor:
  width: 0.5
  length: 2.62
