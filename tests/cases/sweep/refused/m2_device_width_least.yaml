# written by tests/cases/sweep/generate.py from records/m2_device.yaml
# least finger width: device.finger_width 0.3
# refused: finger width 0.3 um leaves the stripe pads under M1.d
cell: m2_device_width_least
kind: output_device
kit: ihp-sg13g2
device:
  finger_width: 0.3
  length: 0.13
  fingers: 40
drain_current: 0.005
