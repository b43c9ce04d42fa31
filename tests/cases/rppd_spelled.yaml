# rppd_limits with its numbers in SPICE spellings; it reads as rppd_limits
cell: rppd_spelled
kind: rppd_array
kit: ihp-sg13g2
target: 0.189kohm
unit:
  width: 2um
  length: 2.65u
series: 1
parallel: 2
dummies: 1
current: 1mA
