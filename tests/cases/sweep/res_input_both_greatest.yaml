# written by tests/cases/sweep/generate.py from records/res_input.yaml
# fifty by fifty: series 50, parallel 50
cell: res_input_both_greatest
kind: rppd_array
kit: ihp-sg13g2
target: 377.445
unit:
  width: 2.0
  length: 2.65
series: 50
parallel: 50
dummies: 1
current: 0.001
