# written by tests/cases/sweep/generate.py from records/pair_pmos.yaml
# greatest PMOS finger width: unit.finger_width 10.0
cell: pair_pmos_width_greatest
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_pmos
unit:
  finger_width: 10.0
  length: 0.13
  fingers: 4
units: 2
dummies: 1
side_current: 0.0002
source: port
