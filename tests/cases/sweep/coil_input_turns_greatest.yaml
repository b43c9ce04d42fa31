# written by tests/cases/sweep/generate.py from records/coil_input.yaml
# greatest turns at the least width: width 2.0, turns greatest, inner_diameter least
cell: coil_input_turns_greatest
kind: spiral_inductor
kit: ihp-sg13g2
pcell: inductor2
turns: 36
width: 2.0
spacing: 2.1
inner_diameter: 45.53
current: 0.005
