# written by tests/cases/sweep/generate.py from records/isolated_nmos.yaml
# greatest finger width: device.finger_width 10.0
cell: isolated_nmos_width_greatest
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 10.0
  length: 0.13
  fingers: 6
drain_current: 0.001
