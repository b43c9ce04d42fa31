# written by tests/cases/sweep/generate.py from records/cap_decap.yaml
# twenty by twenty: rows 20, columns 20, unit.width 14.4, unit.length 14.4
cell: cap_decap_greatest
kind: cap_cmim_array
kit: ihp-sg13g2
target: 1.2534e-10
unit:
  width: 14.4
  length: 14.4
rows: 20
columns: 20
dummy_ring: false
current: 0.02
