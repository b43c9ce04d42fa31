# written by tests/cases/sweep/generate.py from records/cap_dc_in.yaml
# greatest unit: unit.width 28.8, unit.length 28.8
cell: cap_dc_in_unit_greatest
kind: cap_cmim_array
kit: ihp-sg13g2
target: 4.9951e-12
unit:
  width: 28.8
  length: 28.8
rows: 2
columns: 2
dummy_ring: false
current: 0.002
