import re


def meas_params(deck_text):
    """Map of .meas param name to its expression, from a generated deck."""
    found = {}
    for match in re.finditer(r"^\.meas tran (\w+) param='([^']*)'", deck_text, re.M):
        found[match.group(1)] = match.group(2)
    return found


def evaluate(expression, values):
    """Evaluate an ngspice .meas param expression with Python semantics for + - * / and comparisons."""
    names = set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", expression)) - {"abs", "max", "min"}
    missing = names - set(values)
    if missing:
        raise KeyError(f"unknown names {sorted(missing)}")
    return float(eval(expression, {"__builtins__": {}, "abs": abs, "max": max, "min": min}, dict(values)))
