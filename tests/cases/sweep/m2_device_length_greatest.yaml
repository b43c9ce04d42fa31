# written by tests/cases/sweep/generate.py from records/m2_device.yaml
# greatest gate length: device.length 10.0
cell: m2_device_length_greatest
kind: output_device
kit: ihp-sg13g2
device:
  finger_width: 4.0
  length: 10.0
  fingers: 40
drain_current: 0.005
