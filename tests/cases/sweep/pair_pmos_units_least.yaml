# written by tests/cases/sweep/generate.py from records/pair_pmos.yaml
# one PMOS unit a side: units 1
cell: pair_pmos_units_least
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_pmos
unit:
  finger_width: 2.0
  length: 0.13
  fingers: 4
units: 1
dummies: 1
side_current: 0.0002
source: port
