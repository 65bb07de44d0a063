"""The figures that a command prints, as name = number lines."""

import math


def figures(text):
    result = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name, value = name.strip(), value.strip()
        if not name or " " in name:
            raise AssertionError(f"unexpected line {line!r}")
        number = float(value)
        if not math.isfinite(number):
            raise AssertionError(f"{name} is not finite")
        if name in result:
            raise AssertionError(f"{name} printed twice")
        result[name] = number
    return result
