# written by tests/cases/sweep/generate.py from records/reference_stack.yaml
# a wide bias resistor: bias_resistor.width 10.0, bias_resistor.length 50.0
cell: reference_stack_resistor_wide
kind: reference_stack
kit: ihp-sg13g2
reference_current: 0.00025
reference_units: 1
dummies: 1
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 4
  cascode_fingers: 2
bias_resistor:
  width: 10.0
  length: 50.0
