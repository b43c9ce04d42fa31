# written by tests/cases/sweep/generate.py from records/res_input.yaml
# least unit length: unit.length 0.5
cell: res_input_length_least
kind: rppd_array
kit: ihp-sg13g2
target: 49.8062
unit:
  width: 2.0
  length: 0.5
series: 1
parallel: 2
dummies: 1
current: 0.001
