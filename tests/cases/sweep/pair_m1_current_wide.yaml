# written by tests/cases/sweep/generate.py from records/pair_m1.yaml
# drain stripes at their Metal1 limit, a wide source strap: side_current 0.0144, unit.finger_width 10.0
cell: pair_m1_current_wide
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_nmos
unit:
  finger_width: 10.0
  length: 0.13
  fingers: 4
units: 20
dummies: 1
side_current: 0.0144
source: VSS
