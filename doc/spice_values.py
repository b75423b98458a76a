# SPICE numbers and printed figures, for the plot scripts

import math
import re

SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def figures_in_log(path, names, problems):
    """Each value printed once as `name = value` in a log, or None with the problems noted."""
    try:
        text = path.read_text()
    except OSError as error:
        problems.append(f"{path}: cannot be read ({error.strerror})")
        return None
    figures = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            problems.append(f"{path}: {len(values)} lines '{name} = ...', expected exactly one")
            continue
        try:
            value = float(values[0])
        except ValueError:
            problems.append(f"{path}: '{name} = {values[0]}' is not a number")
            continue
        if not math.isfinite(value):
            problems.append(f"{path}: '{name} = {values[0]}' is not finite")
            continue
        figures[name] = value
    return figures if len(figures) == len(names) else None
