# written by tests/cases/sweep/generate.py from records/mirror_1to20.yaml
# the bias rppd's one contact at each end at its limit: reference_current 0.0003
cell: mirror_1to20_current_contact
kind: cascode_mirror
kit: ihp-sg13g2
reference_current: 0.0003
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
