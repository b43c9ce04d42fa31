# written by tests/cases/sweep/generate.py from records/m2_device.yaml
# an odd number of finger pairs: device.fingers 42
cell: m2_device_fingers_odd_pairs
kind: output_device
kit: ihp-sg13g2
device:
  finger_width: 4.0
  length: 0.13
  fingers: 42
drain_current: 0.005
