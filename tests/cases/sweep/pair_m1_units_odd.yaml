# written by tests/cases/sweep/generate.py from records/pair_m1.yaml
# odd units: units 21
cell: pair_m1_units_odd
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_nmos
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 4
units: 21
dummies: 1
side_current: 0.005
source: VSS
