# written by tests/cases/sweep/generate.py from records/cap_dc_in.yaml
# one row of twenty: rows 1, columns 20
cell: cap_dc_in_columns_greatest
kind: cap_cmim_array
kit: ihp-sg13g2
target: 2.7955e-12
unit:
  width: 9.6
  length: 9.6
rows: 1
columns: 20
dummy_ring: false
current: 0.002
