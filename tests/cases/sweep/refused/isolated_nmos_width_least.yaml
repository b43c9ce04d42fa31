# written by tests/cases/sweep/generate.py from records/isolated_nmos.yaml
# least finger width: device.finger_width 0.3
# refused: leaves no room for the straps
cell: isolated_nmos_width_least
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 0.3
  length: 0.13
  fingers: 6
drain_current: 0.001
