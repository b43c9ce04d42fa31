# written by tests/cases/sweep/generate.py from records/coil_input.yaml
# greatest current: current 0.1
cell: coil_input_current_greatest
kind: spiral_inductor
kit: ihp-sg13g2
pcell: inductor2
turns: 2
width: 10.0
spacing: 2.1
inner_diameter: 146.66
current: 0.1
