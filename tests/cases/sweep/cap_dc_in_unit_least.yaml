# written by tests/cases/sweep/generate.py from records/cap_dc_in.yaml
# least unit: unit.width 2.4, unit.length 2.4
cell: cap_dc_in_unit_least
kind: cap_cmim_array
kit: ihp-sg13g2
target: 3.6096e-14
unit:
  width: 2.4
  length: 2.4
rows: 2
columns: 2
dummy_ring: false
current: 0.002
