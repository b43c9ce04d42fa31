# written by tests/cases/sweep/generate.py from records/mirror_1to20.yaml
# just below the via pads' width: unit.finger_width 1.47
# refused: finger width 1.47 um leaves no room for the straps
cell: mirror_1to20_width_short
kind: cascode_mirror
kit: ihp-sg13g2
reference_current: 0.00025
ratio: 20
reference_units: 1
dummies: 1
unit:
  finger_width: 1.47
  length: 0.13
  fingers: 3
  cascode_fingers: 2
bias_resistor:
  width: 0.5
  length: 2.62
