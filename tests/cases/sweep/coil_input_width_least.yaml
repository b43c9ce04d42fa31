# written by tests/cases/sweep/generate.py from records/coil_input.yaml
# least width: width 2.0
cell: coil_input_width_least
kind: spiral_inductor
kit: ihp-sg13g2
pcell: inductor2
turns: 2
width: 2.0
spacing: 2.1
inner_diameter: 146.66
current: 0.005
