# isolated_limits with mantissas that YAML 1.1 reads as text; it reads as isolated_limits
cell: isolated_exponents
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 4e0
  length: 13E-2
  fingers: 20
drain_current: 5e-3
