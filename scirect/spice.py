# SPICE netlist reading
import re

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
UNITS = "ohm|hz|[fhsvam]"
NUMBER = re.compile(rf"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(?:{UNITS})?", re.IGNORECASE)


def number(text):
    """A SPICE number with its scale factor and an optional unit such as F or m after it."""
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"value {text!r} is not a number")
    value = float(match.group(1))
    scale = match.group(2)
    return value * SCALES[scale.lower()] if scale else value


def logical_lines(text):
    """Lines with continuations joined and comments dropped, as (first line number, text)."""
    joined = []
    for count, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"line {count}: continuation with no line before it")
            first, before = joined[-1]
            joined[-1] = (first, before + " " + line[1:].strip())
            continue
        joined.append((count, line))
    return joined
