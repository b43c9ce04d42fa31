# written by tests/cases/sweep/generate.py from records/pair_m1.yaml
# one two-finger unit a side, interleaved by finger: units 1, unit.fingers 2, side_current 0.00036
cell: pair_m1_units_one_by_finger
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_nmos
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 2
units: 1
dummies: 1
side_current: 0.00036
source: VSS
