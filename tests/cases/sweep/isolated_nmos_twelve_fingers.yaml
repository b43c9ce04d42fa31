# written by tests/cases/sweep/generate.py from records/isolated_nmos.yaml
# V1: twelve fingers of 8.17 um at 1.28 mA failed V1.b: drain_current 0.00128, device.fingers 12, device.finger_width 8.17
cell: isolated_nmos_twelve_fingers
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 8.17
  length: 0.13
  fingers: 12
drain_current: 0.00128
