# pair_limits with side_current misspelt
cell: unknown_key_close
kind: common_centroid_pair
kit: ihp-sg13g2
device: sg13_lv_nmos
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 4
units: 20
dummies: 1
side_curent: 5.0e-3
source: VSS
