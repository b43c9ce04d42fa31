# written by tests/cases/sweep/generate.py from records/isolated_nmos.yaml
# odd fingers: device.fingers 7
cell: isolated_nmos_fingers_odd
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 4.0
  length: 0.13
  fingers: 7
drain_current: 0.001
