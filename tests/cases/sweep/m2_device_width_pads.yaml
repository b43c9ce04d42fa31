# written by tests/cases/sweep/generate.py from records/m2_device.yaml
# least width whose pads hold M1.d: device.finger_width 0.43
cell: m2_device_width_pads
kind: output_device
kit: ihp-sg13g2
device:
  finger_width: 0.43
  length: 0.13
  fingers: 40
drain_current: 0.005
