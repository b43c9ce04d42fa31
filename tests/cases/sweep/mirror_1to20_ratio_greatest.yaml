# written by tests/cases/sweep/generate.py from records/mirror_1to20.yaml
# 1:100, fifty units of two fingers a half: ratio 100, unit.fingers 2, unit.cascode_fingers 1, reference_current 0.0001
cell: mirror_1to20_ratio_greatest
kind: cascode_mirror
kit: ihp-sg13g2
reference_current: 0.0001
ratio: 100
reference_units: 1
dummies: 1
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 2
  cascode_fingers: 1
bias_resistor:
  width: 0.5
  length: 2.62
