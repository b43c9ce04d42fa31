# written by tests/cases/sweep/generate.py from records/m2_device.yaml
# a hundred fingers: device.fingers 100
cell: m2_device_fingers_greatest
kind: output_device
kit: ihp-sg13g2
device:
  finger_width: 4.0
  length: 0.13
  fingers: 100
drain_current: 0.005
