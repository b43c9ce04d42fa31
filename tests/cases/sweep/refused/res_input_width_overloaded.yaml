# written by tests/cases/sweep/generate.py from records/res_input.yaml
# least unit width at 1 mA: unit.width 0.5
# refused: rppd contacts: 1 Cont carry at most 0.300 mA, not 0.500 mA
cell: res_input_width_overloaded
kind: rppd_array
kit: ihp-sg13g2
target: 742.852
unit:
  width: 0.5
  length: 2.65
series: 1
parallel: 2
dummies: 1
current: 0.001
