# written by tests/cases/sweep/generate.py from records/reference_stack.yaml
# just past the riser vias: reference_current 0.00041, unit.cascode_fingers 4, bias_resistor.width 1.0
# refused: riser vias: 1 Via1 carry at most 0.400 mA, not 0.410 mA
cell: reference_stack_current_vias_over
kind: reference_stack
kit: ihp-sg13g2
reference_current: 0.00041
reference_units: 1
dummies: 1
unit:
  finger_width: 4.0
  length: 0.13
  fingers: 4
  cascode_fingers: 4
bias_resistor:
  width: 1.0
  length: 2.65
