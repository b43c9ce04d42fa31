# written by tests/cases/sweep/generate.py from records/m2_device.yaml
# greatest finger width: device.finger_width 10.0
cell: m2_device_width_greatest
kind: output_device
kit: ihp-sg13g2
device:
  finger_width: 10.0
  length: 0.13
  fingers: 40
drain_current: 0.005
