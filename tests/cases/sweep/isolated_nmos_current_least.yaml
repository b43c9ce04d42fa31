# written by tests/cases/sweep/generate.py from records/isolated_nmos.yaml
# least current: drain_current 1e-06
cell: isolated_nmos_current_least
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 4.0
  length: 0.13
  fingers: 6
drain_current: 1.0e-06
