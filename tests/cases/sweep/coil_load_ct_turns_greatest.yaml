# written by tests/cases/sweep/generate.py from records/coil_load_ct.yaml
# inductor3 of the most turns: turns greatest, inner_diameter least
cell: coil_load_ct_turns_greatest
kind: spiral_inductor
kit: ihp-sg13g2
pcell: inductor3
turns: 10
width: 7.5
spacing: 2.1
inner_diameter: 117.43
current: 0.015
