# written by tests/cases/sweep/generate.py from records/isolated_nmos.yaml
# just below the pads' least width: device.finger_width 1.37
# refused: finger width 1.37 um leaves no room for the straps
cell: isolated_nmos_width_one
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 1.37
  length: 0.13
  fingers: 6
drain_current: 0.001
