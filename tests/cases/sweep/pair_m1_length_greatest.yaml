# written by tests/cases/sweep/generate.py from records/pair_m1.yaml
# greatest gate length: unit.length 10.0
cell: pair_m1_length_greatest
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_nmos
unit:
  finger_width: 4.0
  length: 10.0
  fingers: 4
units: 20
dummies: 1
side_current: 0.005
source: VSS
