# written by tests/cases/sweep/generate.py from records/pair_m1.yaml
# V1: two dummies, 0.3 um gates of 9.23 um failed V1.b: dummies 2, unit.length 0.3, unit.finger_width 9.23
cell: pair_m1_wide_long
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_nmos
unit:
  finger_width: 9.23
  length: 0.3
  fingers: 4
units: 20
dummies: 2
side_current: 0.005
source: VSS
