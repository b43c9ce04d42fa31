# written by tests/cases/sweep/generate.py from records/coil_input.yaml
# greatest width, one turn: width 29.99, turns 1, inner_diameter least
cell: coil_input_width_greatest
kind: spiral_inductor
kit: ihp-sg13g2
pcell: inductor2
turns: 1
width: 29.99
spacing: 2.1
inner_diameter: 149.91
current: 0.005
