# written by tests/cases/sweep/generate.py from records/cap_dc_in.yaml
# a dummy ring: dummy_ring True
cell: cap_dc_in_dummy_ring
kind: cap_cmim_array
kit: ihp-sg13g2
target: 5.591e-13
unit:
  width: 9.6
  length: 9.6
rows: 2
columns: 2
dummy_ring: true
current: 0.002
