# written by tests/cases/sweep/generate.py from records/coil_load_ct.yaml
# inductor3 of two turns: turns 2
cell: coil_load_ct_turns_least
kind: spiral_inductor
kit: ihp-sg13g2
pcell: inductor3
turns: 2
width: 7.5
spacing: 2.1
inner_diameter: 122.7
current: 0.015
