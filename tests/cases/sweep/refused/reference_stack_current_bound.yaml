# written by tests/cases/sweep/generate.py from records/reference_stack.yaml
# the reader's greatest current: reference_current 0.01
# refused: stripe carries 5.000 mA, more than Metal1 and Metal2 along it
cell: reference_stack_current_bound
kind: reference_stack
kit: ihp-sg13g2
reference_current: 0.01
reference_units: 1
dummies: 1
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 4
  cascode_fingers: 2
bias_resistor:
  width: 0.5
  length: 2.65
