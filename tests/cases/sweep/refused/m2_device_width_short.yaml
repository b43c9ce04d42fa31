# written by tests/cases/sweep/generate.py from records/m2_device.yaml
# just below the pads' width: device.finger_width 0.42
# refused: finger width 0.42 um leaves the stripe pads under M1.d
cell: m2_device_width_short
kind: output_device
kit: ihp-sg13g2
device:
  finger_width: 0.42
  length: 0.13
  fingers: 40
drain_current: 0.005
