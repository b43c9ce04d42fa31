# written by tests/cases/sweep/generate.py from records/pair_m1.yaml
# three cells a side at 5 mA: units 3, unit.fingers 2
# refused: drain stripes carry 1.667 mA, over the PCell's Metal1
cell: pair_m1_units_odd_overloaded
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_nmos
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 2
units: 3
dummies: 1
side_current: 0.005
source: VSS
