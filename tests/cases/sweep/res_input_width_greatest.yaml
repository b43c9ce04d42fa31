# written by tests/cases/sweep/generate.py from records/res_input.yaml
# greatest unit width: unit.width 1000.0
cell: res_input_width_greatest
kind: rppd_array
kit: ihp-sg13g2
target: 0.379496
unit:
  width: 1000.0
  length: 2.65
series: 1
parallel: 2
dummies: 1
current: 0.001
