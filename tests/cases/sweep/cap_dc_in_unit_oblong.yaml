# written by tests/cases/sweep/generate.py from records/cap_dc_in.yaml
# an oblong unit: unit.width 2.4, unit.length 28.8
cell: cap_dc_in_unit_oblong
kind: cap_cmim_array
kit: ihp-sg13g2
target: 4.247e-13
unit:
  width: 2.4
  length: 28.8
rows: 2
columns: 2
dummy_ring: false
current: 0.002
