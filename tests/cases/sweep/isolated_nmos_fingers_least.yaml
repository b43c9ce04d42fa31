# written by tests/cases/sweep/generate.py from records/isolated_nmos.yaml
# one finger at its stripe's limit: device.fingers 1, drain_current 0.00036
cell: isolated_nmos_fingers_least
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 4.0
  length: 0.13
  fingers: 1
drain_current: 0.00036
