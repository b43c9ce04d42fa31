# written by tests/cases/sweep/generate.py from records/res_input.yaml
# fifty in series: series 50, parallel 1
cell: res_input_series_greatest
kind: rppd_array
kit: ihp-sg13g2
target: 18872.3
unit:
  width: 2.0
  length: 2.65
series: 50
parallel: 1
dummies: 1
current: 0.001
