"""Helpers of the block benches: decks taken from benches/, and the worst of several figures."""

import math
import re
from pathlib import Path

from .measure import MeasurementError

ROOT = Path(__file__).resolve().parents[2]


def deck_body(name, params=None):
    """A deck of benches/ without its title line and .end, with some of its .param values replaced."""
    text = (ROOT / "benches" / name).read_text()
    body = text.split("\n", 1)[1]
    body = re.sub(r"^\.end\s*\Z", "", body.rstrip(), flags=re.MULTILINE | re.IGNORECASE)
    for key, value in (params or {}).items():
        pattern = re.compile(rf"(^\.param\b.*?\b{re.escape(key)}\s*=\s*)(\{{[^}}]*\}}|\S+)", re.MULTILINE)
        body, count = pattern.subn(lambda match: f"{match.group(1)}{value}", body)
        if count != 1:
            raise MeasurementError(f"{name} sets {key} {count} times, not once")
    return body + "\n"


def _checked(named):
    if not named:
        raise MeasurementError("no figures to compare")
    for key, value in named.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasurementError(f"figure {key} is not a number")
    return named


def lowest(named):
    """Key and value of the smallest figure."""
    key = min(_checked(named), key=lambda name: named[name])
    return key, named[key]


def largest_magnitude(named):
    """Key and signed value of the figure farthest from zero."""
    key = max(_checked(named), key=lambda name: abs(named[name]))
    return key, named[key]
