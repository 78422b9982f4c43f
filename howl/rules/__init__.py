from . import latchup, spacing
from .drawing import Drawing, RuleError, Violation

RULES = (latchup.RULE, *(rule.name for rule in spacing.RULES))


def check(path, top=None):
    drawing = Drawing(path, top)
    return latchup.check(drawing) + spacing.check(drawing)
