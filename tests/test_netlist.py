import re

import pytest

from howl import cells, sizing

# The bitcell as the architecture tables it: device, type, drain, gate, source.
ARCHITECTURE = {
    "MN1": ("n", "A", "B", "VSS"), "MN2": ("n", "C", "A", "VSS"), "MN3": ("n", "B", "A", "VSS"),
    "MN4": ("n", "D", "B", "VSS"), "MP1": ("p", "A", "C", "VDD"), "MP2": ("p", "C", "D", "VDD"),
    "MP3": ("p", "B", "D", "VDD"), "MP4": ("p", "D", "C", "VDD"), "MP5": ("p", "A", "WL", "BL"),
    "MP6": ("p", "B", "WL", "BLB"),
}
MODELS = {"sky130": {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"},
          "ihp-sg13g2": {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}}


def parse(text):
    subckt = re.search(r"^\.subckt (\S+) (.*)$", text, re.M)
    devices = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, *params = line.split()
            devices[name[1:]] = (model, drain, gate, source, body, dict(p.split("=") for p in params))
    return subckt.group(1), subckt.group(2).split(), devices


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_ten_devices_as_tabled(kit):
    name, ports, devices = parse(cells.netlist(kit))
    assert name == "howl_q10p"
    assert ports == ["BL", "BLB", "WL", "VDD", "VSS", "VPB", "VNB"]
    assert set(devices) == set(ARCHITECTURE)
    sizes = sizing.load(kit)
    for device, (kind, drain, gate, source) in ARCHITECTURE.items():
        model, *nets, body, params = devices[device]
        assert model == MODELS[kit][kind]
        assert nets == [drain, gate, source]
        assert body == ("VNB" if kind == "n" else "VPB")
        assert set(params) == {"W", "L"}
        assert float(params["W"]) == pytest.approx(sizes.device(device).w)
        assert float(params["L"]) == pytest.approx(sizes.device(device).l)


def test_no_multiplier():
    assert not re.search(r"\bm\s*=", cells.netlist("sky130"), re.I)


def test_parser_sees_a_rewired_device():
    text = cells.netlist("sky130").replace("XMP2 C D VDD", "XMP2 C A VDD")
    _, _, devices = parse(text)
    assert devices["MP2"][1:4] != ["C", "D", "VDD"]
    assert list(devices["MP2"][1:4]) != list(ARCHITECTURE["MP2"][1:])
