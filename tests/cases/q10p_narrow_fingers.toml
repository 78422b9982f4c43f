# Two narrow access fingers, so that the bitline rows are short beside the node bars.
[sky130]
access = {w = 0.8, l = 0.2, fingers = 2}
cell_ratio = 0.105
drive_ratio = 3.9683
pullup_ratio = 0.21
pulldown_l = 0.5
drive_l = 0.15
pullup_l = 0.25
