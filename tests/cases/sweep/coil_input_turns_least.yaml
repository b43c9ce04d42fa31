# written by tests/cases/sweep/generate.py from records/coil_input.yaml
# one turn, least diameter: turns 1, inner_diameter least
cell: coil_input_turns_least
kind: spiral_inductor
kit: ihp-sg13g2
pcell: inductor2
turns: 1
width: 10.0
spacing: 2.1
inner_diameter: 53.39
current: 0.005
