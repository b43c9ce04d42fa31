# written by tests/cases/sweep/generate.py from records/pair_m1.yaml
# a hundred fingers a unit: units 1, unit.fingers 100
cell: pair_m1_fingers_greatest
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_nmos
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 100
units: 1
dummies: 1
side_current: 0.005
source: VSS
