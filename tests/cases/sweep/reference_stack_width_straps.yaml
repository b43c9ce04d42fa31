# written by tests/cases/sweep/generate.py from records/reference_stack.yaml
# least width the via pads take: unit.finger_width 1.48
cell: reference_stack_width_straps
kind: reference_stack
kit: ihp-sg13g2
reference_current: 0.00025
reference_units: 1
dummies: 1
unit:
  finger_width: 1.48
  length: 0.13
  fingers: 4
  cascode_fingers: 2
bias_resistor:
  width: 0.5
  length: 2.65
