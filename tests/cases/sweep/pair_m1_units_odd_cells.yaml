# written by tests/cases/sweep/generate.py from records/pair_m1.yaml
# three cells a side: units 3, unit.fingers 2, side_current 0.00108
cell: pair_m1_units_odd_cells
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_nmos
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 2
units: 3
dummies: 1
side_current: 0.00108
source: VSS
