# written by tests/cases/sweep/generate.py from records/reference_stack.yaml
# just past the bias rppd's one contact: reference_current 0.00031
# refused: bias rppd contacts: 1 Cont carry at most 0.300 mA, not 0.310 mA
cell: reference_stack_current_contact_over
kind: reference_stack
kit: ihp-sg13g2
reference_current: 0.00031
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
