"""The 'name = number' lines that benches print."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)\s*$")


class FigureError(ValueError):
    pass


def _pairs(text):
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            yield match.groups()


def _number(name, token):
    try:
        value = float(token)
    except ValueError:
        raise FigureError(f"{name} is not a number ({token!r})") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} is printed as {token!r}")
    return value


def printed(text, strict=True):
    """(name, value) of every such line, in order; a value that is no finite number fails, or is passed
    over when strict is off."""
    figures = []
    for name, token in _pairs(text):
        try:
            figures.append((name, _number(name, token)))
        except FigureError:
            if strict:
                raise
    return figures


def named(text, names):
    """{name: value} of the names asked for; each must be printed exactly once, as a finite number."""
    found = {}
    for name, token in _pairs(text):
        if name not in names:
            continue
        if name in found:
            raise FigureError(f"{name} is printed twice")
        found[name] = _number(name, token)
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"no {', '.join(missing)}")
    return {name: found[name] for name in names}
