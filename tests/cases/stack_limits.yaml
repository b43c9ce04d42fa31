# a valid reference stack; the limit tests change one value of it
cell: stack_limits
kind: reference_stack
kit: ihp-sg13g2
reference_current: 0.25e-3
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
