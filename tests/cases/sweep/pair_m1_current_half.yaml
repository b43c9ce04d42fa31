# written by tests/cases/sweep/generate.py from records/pair_m1.yaml
# V1: 2.5 mA a side failed V1.b: side_current 0.0025
cell: pair_m1_current_half
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_nmos
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 4
units: 20
dummies: 1
side_current: 0.0025
source: VSS
