"""Slack, power and routing figures read from the reports of the logic's OpenROAD flow."""

import re
from pathlib import Path

CORNERS = ("slow", "fast")

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK_ROW = re.compile(rf"^(\S.*?)\s+({NUMBER})$")
POWER_ROW = re.compile(rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$")
PERCENT_ROW = re.compile(rf"^(?:{NUMBER}%\s*)+$")
HEADING = re.compile(r"^(setup|hold|power) (\S+)$")
ACTIVITY = re.compile(rf"^input activity ({NUMBER})$")
DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")


class FlowReportError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise FlowReportError(f"{path}: {exc.strerror}") from exc


def _slack_section(lines, where):
    slacks = {}
    for line in lines:
        text = line.strip()
        if not text or set(text) == {"-"} or re.fullmatch(r"Group\s+Slack", text):
            continue
        match = SLACK_ROW.match(text)
        if match is None:
            raise FlowReportError(f"{where}: unparsed line {text!r}")
        slacks[match.group(1)] = float(match.group(2))
    if not slacks:
        raise FlowReportError(f"{where}: no path group")
    return slacks


def _power_section(lines, where):
    total = None
    for line in lines:
        text = line.strip()
        if (not text or set(text) == {"-"} or PERCENT_ROW.match(text)
                or re.fullmatch(r"Group\s+Internal\s+Switching\s+Leakage\s+Total", text)
                or re.fullmatch(r"Power\s+Power\s+Power\s+Power \(Watts\)", text)):
            continue
        match = POWER_ROW.match(text)
        if match is None:
            raise FlowReportError(f"{where}: unparsed line {text!r}")
        if match.group(1) == "Total":
            total = float(match.group(5))
    if total is None:
        raise FlowReportError(f"{where}: no total power")
    return total


def parse_corners(text, corners=CORNERS):
    """Worst slack of every path group at setup and hold, and total power in W, for each corner."""
    lines = text.splitlines()
    if not lines:
        raise FlowReportError("corner report is empty")
    match = ACTIVITY.match(lines[0].strip())
    if match is None:
        raise FlowReportError(f"corner report: first line {lines[0]!r} gives no input activity")
    activity = float(match.group(1))
    if lines[-1].strip() != "end":
        raise FlowReportError("corner report is cut short (no end line)")

    sections = {}
    heading = None
    body = []
    for line in lines[1:-1] + ["end"]:
        found = HEADING.match(line.strip())
        if found or line == "end":
            if heading is not None:
                if heading in sections:
                    raise FlowReportError(f"corner report: {heading[0]} {heading[1]} given twice")
                sections[heading] = body
            heading = (found.group(1), found.group(2)) if found else None
            body = []
        elif heading is None:
            raise FlowReportError(f"corner report: line {line!r} before the first section")
        else:
            body.append(line)

    result = {"input_activity": activity, "corners": {}}
    for corner in corners:
        figures = {}
        for kind in ("setup", "hold", "power"):
            if (kind, corner) not in sections:
                raise FlowReportError(f"corner report: no {kind} section at {corner}")
        where = f"corner report, {{}} at {corner}"
        figures["setup"] = _slack_section(sections["setup", corner], where.format("setup"))
        figures["hold"] = _slack_section(sections["hold", corner], where.format("hold"))
        figures["power_w"] = _power_section(sections["power", corner], where.format("power"))
        result["corners"][corner] = figures
    extra = {corner for _, corner in sections} - set(corners)
    if extra:
        raise FlowReportError(f"corner report: unknown corner {sorted(extra)[0]}")
    return result


def parse_route_log(text):
    """Violations left by the detailed router and antenna nets from the last check."""
    drc = None
    antenna = None
    for line in text.splitlines():
        text_line = line.strip()
        if "Number of violations" in text_line:
            match = DRC_COUNT.match(text_line)
            if match is None:
                raise FlowReportError(f"route log: unparsed line {text_line!r}")
            drc = int(match.group(1))
        elif "net violations" in text_line:
            match = ANTENNA_NETS.match(text_line)
            if match is None:
                raise FlowReportError(f"route log: unparsed line {text_line!r}")
            antenna = int(match.group(1))
    if drc is None:
        raise FlowReportError("route log: no violation count from the detailed router")
    if antenna is None:
        raise FlowReportError("route log: no antenna check")
    return {"drc": drc, "antenna": antenna}


def figures(corner_text, route_text, corners=CORNERS):
    """The bench's figures, each slack the worst over the corners and groups."""
    timing = parse_corners(corner_text, corners)
    route = parse_route_log(route_text)
    per_corner = timing["corners"]
    worst_power = max(per_corner, key=lambda corner: per_corner[corner]["power_w"])
    result = {
        "setup_slack_ns": min(min(per_corner[c]["setup"].values()) for c in corners),
        "hold_slack_ns": min(min(per_corner[c]["hold"].values()) for c in corners),
        "drc_violations": route["drc"],
        "antenna_violations": route["antenna"],
        "violations": route["drc"] + route["antenna"],
        "logic_power_mw": per_corner[worst_power]["power_w"] * 1e3,
        "logic_power_corner": worst_power,
        "input_activity": timing["input_activity"],
    }
    for corner in corners:
        result[f"setup_slack_{corner}_ns"] = min(per_corner[corner]["setup"].values())
        result[f"hold_slack_{corner}_ns"] = min(per_corner[corner]["hold"].values())
        result[f"power_{corner}_mw"] = per_corner[corner]["power_w"] * 1e3
    return result


def run_figures(reports, logs, corners=CORNERS):
    """Figures from a run's report and log folders."""
    return figures(read_text(Path(reports) / "simq_corners.rpt"),
                   read_text(Path(logs) / "5_2_route.log"), corners)
