# written by tests/cases/sweep/generate.py from records/reference_stack.yaml
# just past the two-finger cascode stripes: reference_current 0.00037, bias_resistor.width 1.0
# refused: reference common-gate stripes carry 0.370 mA, over the 0.16 um Metal1 limit
cell: reference_stack_current_stripes_over
kind: reference_stack
kit: ihp-sg13g2
reference_current: 0.00037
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
