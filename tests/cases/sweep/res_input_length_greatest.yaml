# written by tests/cases/sweep/generate.py from records/res_input.yaml
# greatest unit length: unit.length 1000.0
cell: res_input_length_greatest
kind: rppd_array
kit: ihp-sg13g2
target: 64629.8
unit:
  width: 2.0
  length: 1000.0
series: 1
parallel: 2
dummies: 1
current: 0.001
