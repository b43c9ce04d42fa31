# written by tests/cases/sweep/generate.py from records/pair_m1.yaml
# the narrowest fingers that hold the drain vias beside the source strap at 1 mA: unit.finger_width 1.8, side_current 0.001
cell: pair_m1_width_narrow
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_nmos
unit:
  finger_width: 1.8
  length: 0.13
  fingers: 4
units: 20
dummies: 1
side_current: 0.001
source: VSS
