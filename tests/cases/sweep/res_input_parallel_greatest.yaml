# written by tests/cases/sweep/generate.py from records/res_input.yaml
# fifty in parallel: series 1, parallel 50
cell: res_input_parallel_greatest
kind: rppd_array
kit: ihp-sg13g2
target: 7.54891
unit:
  width: 2.0
  length: 2.65
series: 1
parallel: 50
dummies: 1
current: 0.001
