# written by tests/cases/sweep/generate.py from records/reference_stack.yaml
# eight reference units: reference_units 8
cell: reference_stack_reference_greatest
kind: reference_stack
kit: ihp-sg13g2
reference_current: 0.00025
reference_units: 8
dummies: 1
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 4
  cascode_fingers: 2
bias_resistor:
  width: 0.5
  length: 2.65
