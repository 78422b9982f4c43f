# A sizing with a wide access device and long pull-downs, to show that the layout reflows.
[sky130]
access = {w = 2.5, l = 0.25}
cell_ratio = 0.06
drive_ratio = 6.0
pullup_ratio = 0.11
pulldown_l = 0.8
drive_l = 0.15
pullup_l = 0.4
