# written by tests/cases/sweep/generate.py from records/res_input.yaml
# three by three: series 3, parallel 3
cell: res_input_odd
kind: rppd_array
kit: ihp-sg13g2
target: 377.445
unit:
  width: 2.0
  length: 2.65
series: 3
parallel: 3
dummies: 1
current: 0.001
