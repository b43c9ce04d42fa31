# written by tests/cases/sweep/generate.py from records/pair_m1.yaml
# no dummies: dummies 0
cell: pair_m1_dummies_least
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_nmos
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 4
units: 20
dummies: 0
side_current: 0.005
source: VSS
