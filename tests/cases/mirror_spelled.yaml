# mirror_limits with its numbers in SPICE spellings; it reads as mirror_limits
cell: mirror_spelled
kind: cascode_mirror
kit: ihp-sg13g2
reference_current: 0.25mA
ratio: 20
reference_units: "1"
dummies: 1
unit:
  finger_width: 4um
  length: 130n
  fingers: 3
  cascode_fingers: 2
bias_resistor:
  width: 500nm
  length: 1.5u
