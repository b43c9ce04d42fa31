cell: list_key
kind: cascode_mirror
kit: ihp-sg13g2
reference_current: 0.25e-3
ratio: 20
reference_units: 1
dummies: 1
unit:
  ? [finger_width, length]
  : 4.0
  fingers: 3
  cascode_fingers: 2
bias_resistor:
  width: 0.5
  length: 1.5
