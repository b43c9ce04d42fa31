# written by tests/cases/sweep/generate.py from records/cap_dc_in.yaml
# three rows of five: rows 3, columns 5
cell: cap_dc_in_odd
kind: cap_cmim_array
kit: ihp-sg13g2
target: 2.0966e-12
unit:
  width: 9.6
  length: 9.6
rows: 3
columns: 5
dummy_ring: false
current: 0.002
