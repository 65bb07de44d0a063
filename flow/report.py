"""Figures of the encoder's routed design, read from the flow's logs and the corner reports."""

import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not finite")
    return value


def one_match(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} in the report")
    if len(found) > 1:
        raise ReportError(f"{what} appears {len(found)} times")
    return found[0]


def check_units(text):
    """The reports must be in ns, pF and um, as every reader here assumes."""
    for quantity, unit in (("time", "1ns"), ("capacitance", "1pF"), ("distance", "1um")):
        found = one_match(rf"^\s*{quantity} (\S+)\s*$", text, f"{quantity} unit")
        if found != unit:
            raise ReportError(f"{quantity} unit is {found}, not {unit}")


def worst_slack(text, side):
    """Worst slack in ns of the max (setup, recovery, path delay) or min (hold) checks."""
    if side not in ("max", "min"):
        raise ValueError(side)
    value = one_match(rf"^worst slack {side} (\S+)\s*$", text, f"worst {side} slack")
    return number(value, f"worst {side} slack")


def failing_paths(text, side):
    """Every max or min path of a report_checks listing that ends in a violated slack."""
    paths = re.split(r"(?m)^(?=Startpoint:)", text)[1:]
    return [path.strip() for path in paths
            if re.search(rf"^Path Type: {side}\s*$", path, flags=re.MULTILINE) and "slack (VIOLATED)" in path]


def clock_latency(text, clock, edge):
    """Largest insertion delay in ns from the clock port's edge (rise or fall) to a register."""
    block = re.search(rf"^Clock {re.escape(clock)}\n(.*?)(?=^Clock |\Z)", text, flags=re.MULTILINE | re.DOTALL)
    if not block:
        raise ReportError(f"no latency report of clock {clock}")
    sections = re.findall(r"^(rise|fall) -> (rise|fall)\n(.*?)(?=^(?:rise|fall) -> |\Z)", block.group(1),
                          flags=re.MULTILINE | re.DOTALL)
    latest = []
    for source, _, body in sections:
        if source != edge:
            continue
        row = re.search(r"^\s*(\S+)\s+(\S+)\s+latency\s*$", body, flags=re.MULTILINE)
        if not row:
            raise ReportError(f"latency from the {edge} edge of {clock} has no total row")
        low = number(row.group(1), "least latency")
        high = number(row.group(2), "largest latency")
        if low > high:
            raise ReportError(f"least latency {low} is above the largest {high}")
        latest.append(high)
    if not latest:
        raise ReportError(f"no latency from the {edge} edge of {clock}")
    return max(latest)


def clock_period(text, clock):
    row = one_match(rf"^{re.escape(clock)}\s+(\S+)\s+\S+\s+\S+\s*$", text, f"period of clock {clock}")
    period = number(row, "clock period")
    if period <= 0:
        raise ReportError(f"clock period {period} is not positive")
    return period


def design_area(text):
    """Standard-cell area in um2."""
    area, _ = one_match(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$", text, "design area")
    return number(area, "design area")


def die_area(text):
    corners = one_match(r"^die area (\S+) (\S+) (\S+) (\S+)\s*$", text, "die area")
    x0, y0, x1, y1 = (number(value, "die corner") for value in corners)
    if x1 <= x0 or y1 <= y0:
        raise ReportError("die area is empty")
    return (x1 - x0) * (y1 - y0)


def total_power(text):
    """Total power in W of report_power, checked against the sum of its parts."""
    if not re.search(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", text, flags=re.MULTILINE):
        raise ReportError("no power report in watts")
    row = one_match(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text, "total power")
    internal, switching, leakage, total = (number(value, "power") for value in row)
    if total <= 0:
        raise ReportError(f"total power {total} W is not positive")
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise ReportError("total power is not the sum of its parts")
    return total


def nominal_voltage(liberty):
    value = one_match(r"^\s*nom_voltage\s*:\s*(\S+?)\s*;", liberty, "nominal voltage")
    volts = number(value, "nominal voltage")
    if volts <= 0:
        raise ReportError(f"nominal voltage {volts} V is not positive")
    return volts


def route_violations(log, drc_report):
    """The detailed router's count after its last iteration, checked against its DRC report."""
    if "Complete detail routing" not in log:
        raise ReportError("detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log, flags=re.MULTILINE)
    if not counts:
        raise ReportError("no violation count in the routing log")
    count = number(counts[-1], "violation count")
    if count != int(count) or count < 0:
        raise ReportError(f"violation count {counts[-1]} is not a count")
    if (count == 0) != (drc_report.strip() == ""):
        raise ReportError(f"{int(count)} violations against a DRC report of {len(drc_report)} characters")
    return int(count)


def switched_charge(power, volts, period_ns):
    """Charge in pC drawn from the supply in one clock cycle."""
    return power / volts * period_ns * 1e-9 * 1e12


def figures(slow, fast, typical, liberty, log, drc_report):
    for text in (slow, fast, typical):
        check_units(text)
    power = total_power(typical)
    period = clock_period(typical, "ckd")
    volts = nominal_voltage(liberty)
    return {
        "setup_slack_ns": worst_slack(slow, "max"),
        "hold_slack_ns": worst_slack(fast, "min"),
        "violations": route_violations(log, drc_report),
        "dvdd_power_mw": power * 1e3,
        "switched_charge_pc": switched_charge(power, volts, period),
        "cell_area_um2": design_area(slow),
        "die_area_um2": die_area(slow),
        "clock_latency_ns": clock_latency(slow, "ckd", "fall"),
    }


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="report at the slow library")
    parser.add_argument("--fast", required=True, help="report at the fast library")
    parser.add_argument("--typical", required=True, help="report at the typical library")
    parser.add_argument("--liberty", required=True, help="typical library, for its supply voltage")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    args = parser.parse_args(argv)

    try:
        slow, fast = read(args.slow), read(args.fast)
        result = figures(slow, fast, read(args.typical), read(args.liberty), read(args.route_log),
                         read(args.drc_report))
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    # failing paths
    for label, text, side in (("setup at the slow library", slow, "max"), ("hold at the fast library", fast, "min")):
        if worst_slack(text, side) < 0:
            for path in failing_paths(text, side):
                print(f"failing path, {label}:\n{path}\n", file=sys.stderr)

    for name, value in result.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
