# written by tests/cases/sweep/generate.py from records/cap_feedback.yaml
# one least unit in a dummy ring: dummy_ring True, unit.width 2.4, unit.length 2.4
cell: cap_feedback_ring
kind: cap_cmim_array
kit: ihp-sg13g2
target: 9.024e-15
unit:
  width: 2.4
  length: 2.4
rows: 1
columns: 1
dummy_ring: true
current: 0.002
