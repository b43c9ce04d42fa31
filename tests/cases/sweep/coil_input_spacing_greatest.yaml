# written by tests/cases/sweep/generate.py from records/coil_input.yaml
# greatest spacing: spacing greatest, inner_diameter least
cell: coil_input_spacing_greatest
kind: spiral_inductor
kit: ihp-sg13g2
pcell: inductor2
turns: 2
width: 10.0
spacing: 33.9
inner_diameter: 232.16
current: 0.005
