# written by tests/cases/sweep/generate.py from records/cap_dc_in.yaml
# greatest current: current 0.1
# refused: BOTTOM bus: Metal5 30.000 um carries at most 60.000 mA
cell: cap_dc_in_current_greatest
kind: cap_cmim_array
kit: ihp-sg13g2
target: 5.591e-13
unit:
  width: 9.6
  length: 9.6
rows: 2
columns: 2
dummy_ring: false
current: 0.1
