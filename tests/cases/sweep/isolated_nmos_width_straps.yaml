# written by tests/cases/sweep/generate.py from records/isolated_nmos.yaml
# least width the pads take: device.finger_width 1.38
cell: isolated_nmos_width_straps
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 1.38
  length: 0.13
  fingers: 6
drain_current: 0.001
