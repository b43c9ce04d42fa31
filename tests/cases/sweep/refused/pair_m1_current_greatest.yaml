# written by tests/cases/sweep/generate.py from records/pair_m1.yaml
# drain stripes at their Metal1 limit, whose source strap is wider than the fingers: side_current 0.0144
# refused: leaves no room for the drain vias beside a 7.20 um source strap
cell: pair_m1_current_greatest
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_nmos
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 4
units: 20
dummies: 1
side_current: 0.0144
source: VSS
