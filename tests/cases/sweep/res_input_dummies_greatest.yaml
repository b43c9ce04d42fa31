# written by tests/cases/sweep/generate.py from records/res_input.yaml
# four dummies at each end: dummies 4
cell: res_input_dummies_greatest
kind: rppd_array
kit: ihp-sg13g2
target: 188.723
unit:
  width: 2.0
  length: 2.65
series: 1
parallel: 2
dummies: 4
current: 0.001
