# written by tests/cases/sweep/generate.py from records/reference_stack.yaml
# two-finger cascode stripes at their Metal1 limit: reference_current 0.00036, bias_resistor.width 1.0
cell: reference_stack_current_stripes
kind: reference_stack
kit: ihp-sg13g2
reference_current: 0.00036
reference_units: 1
dummies: 1
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 4
  cascode_fingers: 2
bias_resistor:
  width: 1.0
  length: 2.65
