# written by tests/cases/sweep/generate.py from records/res_input.yaml
# branches at their contacts' limit: current 0.0036
cell: res_input_current_contacts
kind: rppd_array
kit: ihp-sg13g2
target: 188.723
unit:
  width: 2.0
  length: 2.65
series: 1
parallel: 2
dummies: 1
current: 0.0036
