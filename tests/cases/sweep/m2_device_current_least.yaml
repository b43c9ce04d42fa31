# written by tests/cases/sweep/generate.py from records/m2_device.yaml
# least current: drain_current 1e-06
cell: m2_device_current_least
kind: output_device
kit: ihp-sg13g2
device:
  finger_width: 4.0
  length: 0.13
  fingers: 40
drain_current: 1.0e-06
