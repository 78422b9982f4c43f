from .kit import Device, Kit

KIT = Kit(
    name="sky130",
    pdk="sky130A",
    build="build/sky130",
    nmos=Device("sky130_fd_pr__nfet_01v8", min_w=0.42, min_l=0.15),
    pmos=Device("sky130_fd_pr__pfet_01v8", min_w=0.42, min_l=0.15),
    grid=0.005,
    vdd_low=1.40,
    vdd_nominal=1.80,
    vdd_high=1.95,
    vdd_max=1.98,
    model_lib="libs.tech/combined/sky130.lib.spice",
    magic_rc="libs.tech/magic/sky130A.magicrc",
    spice_init="libs.tech/ngspice/spinit",
    expand_lib=True,
)
