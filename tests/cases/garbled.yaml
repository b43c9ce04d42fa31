cell: garbled
kind: cascode_mirror
unit: {finger_width: 4.0, length: 0.13
  fingers: [3
