# written by tests/cases/sweep/generate.py from records/cap_dc_in.yaml
# row strips near their Metal5 limit: current 0.043
cell: cap_dc_in_current_high
kind: cap_cmim_array
kit: ihp-sg13g2
target: 5.591e-13
unit:
  width: 9.6
  length: 9.6
rows: 2
columns: 2
dummy_ring: false
current: 0.043
