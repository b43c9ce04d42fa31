# written by tests/cases/sweep/generate.py from records/isolated_nmos.yaml
# six stripes at their Metal1 limit: drain_current 0.00108
cell: isolated_nmos_current_greatest
kind: isolated_nmos
kit: ihp-sg13g2
device:
  finger_width: 4.0
  length: 0.13
  fingers: 6
drain_current: 0.00108
