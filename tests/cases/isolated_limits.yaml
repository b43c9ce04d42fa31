# a valid isolated NMOS; the limit tests change one value of it
cell: isolated_limits
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 4.0
  length: 0.13
  fingers: 20
drain_current: 5.0e-3
