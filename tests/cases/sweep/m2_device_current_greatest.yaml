# written by tests/cases/sweep/generate.py from records/m2_device.yaml
# combs at the Metal2 finger's limit: drain_current 0.012
cell: m2_device_current_greatest
kind: output_device
kit: ihp-sg13g2
device:
  finger_width: 4.0
  length: 0.13
  fingers: 40
drain_current: 0.012
