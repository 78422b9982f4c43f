# A sizing with weak main pull-downs and strong pull-ups, in which A=B=VDD, C=D=0 holds itself.
[sky130]
access = {w = 1.26, l = 0.25}
cell_ratio = 0.0208
drive_ratio = 53.3
pullup_ratio = 1.32
pulldown_l = 4.0
drive_l = 0.15
pullup_l = 0.15
