# written by tests/cases/sweep/generate.py from records/m2_device.yaml
# two fingers: device.fingers 2, drain_current 0.0005
cell: m2_device_fingers_least
kind: output_device
kit: ihp-sg13g2
device:
  finger_width: 4.0
  length: 0.13
  fingers: 2
drain_current: 0.0005
