import re
from pathlib import Path

# The kit's tt model cards (sky130_fd_pr__nfet_01v8 and __pfet_01v8): oxide thickness toxe, and
# zero-bias junction capacitance per area (cjs) and per perimeter (cjsws).
EPS_OX = 3.9 * 8.854e-12
TOXE = {"nfet": 4.148e-9, "pfet": 4.23e-9}
CJS = {"nfet": 1.339749237e-3, "pfet": 7.380194454e-4}
CJSWS = {"nfet": 3.67354204e-11, "pfet": 9.888892e-11}
DEVICE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__([np]fet)_01v8 (.*)$")


def net_capacitance(extracted, net, gates=True, skip=""):
    """Wiring, gate oxide (if gates) and zero-bias junctions on one net of an extracted netlist, in F.

    Devices with a channel net that contains skip are left out.
    """
    total = 0.0
    for line in Path(extracted).read_text().splitlines():
        words = line.split()
        if line.startswith("C") and net in words[1:3]:
            total += float(words[3])
        match = DEVICE.match(line)
        if not match or (skip and skip in match.group(1) + match.group(3)):
            continue
        drain, gate, source, kind, rest = match.groups()
        size = {key.lower(): float(value) for key, value in re.findall(r"(\w+)=(\S+)", rest)}
        if gates and gate == net:
            total += EPS_OX / TOXE[kind] * size["w"] * size["l"] * 1e-12
        for side, node in (("d", drain), ("s", source)):
            if node == net:
                total += CJS[kind] * size[f"a{side}"] * 1e-12 + CJSWS[kind] * size[f"p{side}"] * 1e-6
    return total
