# written by tests/cases/sweep/generate.py from records/mirror_1to20.yaml
# 0.36 mA through a 0.5 um bias rppd: reference_current 0.00036
# refused: bias rppd contacts: 1 Cont carry at most 0.300 mA, not 0.360 mA
cell: mirror_1to20_current_overloaded
kind: cascode_mirror
kit: ihp-sg13g2
reference_current: 0.00036
ratio: 20
reference_units: 1
dummies: 1
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 3
  cascode_fingers: 2
bias_resistor:
  width: 0.5
  length: 2.62
