"""Rows of signoff/pending, and the random-draw survivors among them."""
from dataclasses import dataclass
import re

KEY = re.compile(r"^([\w*-]+):([\w-]+)(?::([\w*./-]+))?$")
SEED = re.compile(r"\bseed (\d+)\b")
# signoff takes NAME:CHECK rows under a configuration's own name as its checks, so a fault that a
# random draw planted stands under a project key, random_draw:<configuration>:<fault>.
RANDOM = "random_draw"


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    check: str
    item: str  # empty for a NAME:CHECK row
    reason: str
    line: int

    @property
    def key(self):
        return f"{self.name}:{self.check}" + (f":{self.item}" if self.item else "")


def rows(text):
    """Every row of the list; a row without a reason or with a key that does not read raises PendingError."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        match = KEY.match(words[0])
        if not match:
            raise PendingError(f"line {number}: {words[0]!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        if len(words) < 2 or not words[1].strip():
            raise PendingError(f"line {number}: {words[0]} has no reason")
        name, check, item = match.groups()
        found.append(Row(name, check, item or "", words[1].strip(), number))
    keys = [row.key for row in found]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise PendingError(f"rows listed twice: {', '.join(repeated)}")
    return found


def survivors(found):
    """{key: seed} of the random-draw rows; one that names no single seed raises PendingError."""
    seeds = {}
    for row in found:
        if row.name != RANDOM:
            continue
        if not row.item:
            raise PendingError(f"line {row.line}: a random-draw row names its fault, {row.key} does not")
        named = SEED.findall(row.reason)
        if len(named) != 1:
            raise PendingError(f"line {row.line}: {row.key} names {len(named)} draw seeds, not one")
        seeds[row.key] = int(named[0])
    return seeds

