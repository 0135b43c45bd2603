# ------------------------------------------------------------------------------------------------
# reports.py  Figures of the routed logic from its reports
# ------------------------------------------------------------------------------------------------
"""Reads report.tcl's log and the detailed router's DRC report into the bench's figures."""

import math
import re

CORNERS = ("slow", "fast")
LINE = re.compile(r"^flow: (\w+) (?:(\w+) )?(\S+)\s*$")


class ReportError(Exception):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


def read_log(text):
    """{(name, corner): value} of every 'flow:' line; each once, every corner there."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("flow:"):
            continue
        match = LINE.match(line)
        if not match:
            raise ReportError(f"unreadable line {line!r}")
        key = (match.group(1), match.group(2))
        if key in found:
            raise ReportError(f"{' '.join(filter(None, key))} given twice")
        found[key] = _number(match.group(3), line)
    wanted = [(name, corner) for name in ("setup_slack_ns", "hold_slack_ns") for corner in CORNERS]
    wanted += [("antenna_nets", None), ("power_w", "typ")]
    missing = [" ".join(filter(None, key)) for key in wanted if key not in found]
    if missing:
        raise ReportError(f"the log has no {', '.join(missing)}")
    return found


def drc_count(text):
    """Violations in a detailed-routing DRC report (empty when clean)."""
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        raise ReportError("the DRC report holds text but no violation")
    return count


def figures(log_text, drc_text):
    """The bench's figures: worst setup and hold slack over both corners (ns), violations, power (mW)."""
    found = read_log(log_text)
    antennas = found[("antenna_nets", None)]
    if antennas < 0 or antennas != int(antennas):
        raise ReportError(f"antenna count {antennas} is not a count")
    power = found[("power_w", "typ")]
    if power <= 0:
        raise ReportError(f"power {power} W is not positive")
    return {
        "setup_slack_ns": min(found[("setup_slack_ns", c)] for c in CORNERS),
        "hold_slack_ns": min(found[("hold_slack_ns", c)] for c in CORNERS),
        "route_violations": drc_count(drc_text) + int(antennas),
        "power_mw": power * 1e3,
    }
