from .kit import Device, Kit

KIT = Kit(
    name="ihp-sg13g2",
    pdk="ihp-sg13g2",
    build="build/sg13g2",
    nmos=Device("sg13_lv_nmos", min_w=0.15, min_l=0.13),
    pmos=Device("sg13_lv_pmos", min_w=0.15, min_l=0.13),
    grid=0.005,
    vdd_low=1.00,
    vdd_nominal=1.20,
    vdd_high=1.32,
    vdd_max=1.32,
    model_lib="libs.tech/ngspice/models/cornerMOSlv.lib",
    magic_rc="libs.tech/magic/ihp-sg13g2.magicrc",
    spice_init="libs.tech/ngspice/.spiceinit",
    size_unit="u",
    area_unit="p",
    lib_section="mos_{corner}",
)
