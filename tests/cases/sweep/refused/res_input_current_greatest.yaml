# written by tests/cases/sweep/generate.py from records/res_input.yaml
# branches at the rppd's limit: current 0.0048
# refused: rppd contacts: 6 Cont carry at most 1.800 mA, not 2.400 mA
cell: res_input_current_greatest
kind: rppd_array
kit: ihp-sg13g2
target: 188.723
unit:
  width: 2.0
  length: 2.65
series: 1
parallel: 2
dummies: 1
current: 0.0048
