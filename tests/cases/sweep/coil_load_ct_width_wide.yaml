# written by tests/cases/sweep/generate.py from records/coil_load_ct.yaml
# inductor3 of two wide turns: width 20.0, turns 2, inner_diameter least
cell: coil_load_ct_width_wide
kind: spiral_inductor
kit: ihp-sg13g2
pcell: inductor3
turns: 2
width: 20.0
spacing: 2.1
inner_diameter: 174.22
current: 0.015
