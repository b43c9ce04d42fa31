# written by tests/cases/sweep/generate.py from records/isolated_nmos.yaml
# a hundred fingers at their Metal1 limit, wide buses: device.fingers 100, drain_current 0.018
cell: isolated_nmos_current_wide
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 4.0
  length: 0.13
  fingers: 100
drain_current: 0.018
