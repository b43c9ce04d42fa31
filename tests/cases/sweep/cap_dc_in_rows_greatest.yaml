# written by tests/cases/sweep/generate.py from records/cap_dc_in.yaml
# one column of twenty: rows 20, columns 1
cell: cap_dc_in_rows_greatest
kind: cap_cmim_array
kit: ihp-sg13g2
target: 2.7955e-12
unit:
  width: 9.6
  length: 9.6
rows: 20
columns: 1
dummy_ring: false
current: 0.002
