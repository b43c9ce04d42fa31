# written by tests/cases/sweep/generate.py from records/mirror_1to20.yaml
# two-finger cascode stripes at their Metal1 limit, a bias rppd of two contacts: reference_current 0.00036, bias_resistor.width 1.0
cell: mirror_1to20_current_greatest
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
  width: 1.0
  length: 2.62
