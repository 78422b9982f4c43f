"""Well ties of a tap cell, read from Magic's extraction."""
import re
from pathlib import Path

from . import magic

WELLS = {"VPB": "VDD", "VNB": "VSS"}


class TieError(RuntimeError):
    pass


def joined(ext_text):
    """Groups of port names that Magic found on one net."""
    ports = set(re.findall(r'^port "([^"]+)"', ext_text, re.M))
    if not ports:
        raise TieError("the extraction holds no port")
    groups = {port: {port} for port in ports}
    for first, second in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext_text, re.M):
        merged = groups.get(first, {first}) | groups.get(second, {second})
        for name in merged:
            groups[name] = merged
    return groups


def check(ext_text):
    """Every well port must be joined to its supply, and the two supplies must stay apart."""
    groups = joined(ext_text)
    faults = []
    for well, supply in WELLS.items():
        if well not in groups or supply not in groups:
            faults.append(f"{well} or {supply} is no port")
        elif supply not in groups[well]:
            faults.append(f"{well} is not tied to {supply}")
    if "VDD" in groups and "VSS" in groups["VDD"]:
        faults.append("VDD and VSS are shorted")
    if faults:
        raise TieError("; ".join(faults))


def extract(kit, folder, cell):
    folder = Path(folder)
    if not (folder / f"{cell}.mag").exists():
        raise TieError(f"{folder / cell}.mag does not exist")
    magic.run(kit, f"load {cell}\nselect top cell\nextract do local\nextract all\n", folder, f"{cell}_ties")
    ext = folder / f"{cell}.ext"
    if not ext.exists():
        raise TieError(f"magic wrote no {ext}")
    return ext.read_text()
