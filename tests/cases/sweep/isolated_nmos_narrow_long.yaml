# written by tests/cases/sweep/generate.py from records/isolated_nmos.yaml
# V1: fingers of 2.37 um, 0.17 um long, failed V1.b: drain_current 0.000881, device.finger_width 2.37, device.length 0.17
cell: isolated_nmos_narrow_long
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 2.37
  length: 0.17
  fingers: 6
drain_current: 0.000881
