# written by tests/cases/sweep/generate.py from records/coil_input.yaml
# greatest inner diameter: inner_diameter greatest
cell: coil_input_diameter_greatest
kind: spiral_inductor
kit: ihp-sg13g2
pcell: inductor2
turns: 2
width: 10.0
spacing: 2.1
inner_diameter: 295.75
current: 0.005
