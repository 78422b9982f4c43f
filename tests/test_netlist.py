import re

import pytest

from howl import cells, kits, sizing

SKY130 = kits.get("sky130")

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
    name, ports, devices = parse(cells.netlist(kits.get(kit)))
    assert name == "howl_q10p"
    assert ports == ["BL", "BLB", "WL", "VDD", "VSS", "VPB", "VNB"]
    sizes = sizing.load(kits.get(kit))
    # A device of several fingers is one instance a finger, DEVICE_1, DEVICE_2 and so on.
    expected = {device if sizes.instances(device) == 1 else f"{device}_{index + 1}": device
                for device in ARCHITECTURE for index in range(sizes.instances(device))}
    assert set(devices) == set(expected)
    for instance, device in expected.items():
        kind, drain, gate, source = ARCHITECTURE[device]
        model, *nets, body, params = devices[instance]
        assert model == MODELS[kit][kind]
        assert nets == [drain, gate, source]
        assert body == ("VNB" if kind == "n" else "VPB")
        assert set(params) == {"W", "L", "AD", "AS", "PD", "PS"}
        # SG13G2's models take metres, so its sizes carry the u suffix and its areas the p suffix
        unit, area_unit = kits.get(kit).size_unit, kits.get(kit).area_unit
        assert all(params[key].endswith(unit) for key in ("W", "L", "PD", "PS"))
        assert all(params[key].endswith(area_unit) for key in ("AD", "AS"))
        assert float(params["W"].removesuffix(unit) if unit else params["W"]) == pytest.approx(sizes.device(device).w)
        assert float(params["L"].removesuffix(unit) if unit else params["L"]) == pytest.approx(sizes.device(device).l)


def test_access_fingers_are_instances():
    sizes = sizing.load(SKY130)
    assert sizes.fingers == 2
    _, _, devices = parse(cells.netlist(SKY130))
    assert sorted(name for name in devices if name.startswith("MP5")) == ["MP5_1", "MP5_2"]
    assert sizes.ratios()["cell_ratio"] == pytest.approx(sizes.pulldown.ratio / (2 * sizes.access.ratio))


@pytest.mark.parametrize("fingers", [0, 1.5, True, "2"])
def test_garbled_finger_count_fails(fingers):
    data = sizing.tomllib.loads(sizing.SIZES.joinpath("q10p.toml").read_text())["sky130"]
    data = dict(data, access=dict(data["access"], fingers=fingers))
    with pytest.raises(sizing.SizingError):
        sizing.from_ratios(SKY130, data)


def test_unknown_access_key_fails():
    data = sizing.tomllib.loads(sizing.SIZES.joinpath("q10p.toml").read_text())["sky130"]
    with pytest.raises(sizing.SizingError):
        sizing.from_ratios(SKY130, dict(data, access=dict(data["access"], m=2)))


def test_no_multiplier():
    assert not re.search(r"\bm\s*=", cells.netlist(SKY130), re.I)


def test_parser_sees_a_rewired_device():
    text = cells.netlist(SKY130).replace("XMP2 C D VDD", "XMP2 C A VDD")
    _, _, devices = parse(text)
    assert devices["MP2"][1:4] != ["C", "D", "VDD"]
    assert list(devices["MP2"][1:4]) != list(ARCHITECTURE["MP2"][1:])
