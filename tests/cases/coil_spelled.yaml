# coil_limits with its numbers in SPICE spellings; it reads as coil_limits
cell: coil_spelled
kind: spiral_inductor
kit: ihp-sg13g2
pcell: inductor2
turns: 2
width: 10u
spacing: 2100n
inner_diameter: 0.2mm
current: 10MA
