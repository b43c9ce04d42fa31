# cap_limits with its numbers in SPICE spellings; it reads as cap_limits
cell: cap_spelled
kind: cap_cmim_array
kit: ihp-sg13g2
target: 0.56pF
unit:
  width: 9.6u
  length: 9600nm
rows: 2
columns: 2
dummy_ring: true
current: 2m
