cell: drain_current_in_milliamperes
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 4.0
  length: 0.13
  fingers: 20
drain_current: 5
