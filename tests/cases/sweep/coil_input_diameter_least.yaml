# written by tests/cases/sweep/generate.py from records/coil_input.yaml
# least inner diameter: inner_diameter least
cell: coil_input_diameter_least
kind: spiral_inductor
kit: ihp-sg13g2
pcell: inductor2
turns: 2
width: 10.0
spacing: 2.1
inner_diameter: 91.8
current: 0.005
