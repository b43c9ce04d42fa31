# written by tests/cases/sweep/generate.py from records/res_input.yaml
# least unit width at its one contact's current: unit.width 0.5, current 0.0006
cell: res_input_width_least
kind: rppd_array
kit: ihp-sg13g2
target: 742.852
unit:
  width: 0.5
  length: 2.65
series: 1
parallel: 2
dummies: 1
current: 0.0006
