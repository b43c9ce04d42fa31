# written by tests/cases/sweep/generate.py from records/isolated_nmos.yaml
# greatest gate length: device.length 10.0
cell: isolated_nmos_length_greatest
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 4.0
  length: 10.0
  fingers: 6
drain_current: 0.001
