# ----------------------------------------------------------------------
# flow.py    slack and violations of the controller's routed flow
# ----------------------------------------------------------------------

import json
import math
import re


class FlowError(ValueError):
    pass


SECTION = re.compile(r"^=== (.+?)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
ARRIVAL = re.compile(r"^\s*(\d\S*)\s+data arrival time\s*$")
STARTPOINT = re.compile(r"^Startpoint: (.*?)^Endpoint:", re.MULTILINE | re.DOTALL)
LAUNCH = re.compile(r"clocked by (\w+)")
ENDPOINT = re.compile(r"^Endpoint: (\S+) \(output port\)")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations")
DRC_KEY = "detailedroute__route__drc_errors"

CORNERS = ("slow", "fast")

# report_worst_slack and the path reports print three decimals
AGREEMENT_NS = 0.0015


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not a number: {text}")
    return value


# ----------------------------------------------------------------------
# Timing report
# ----------------------------------------------------------------------

def sections(text):
    """The report split at its '=== name' lines."""
    found = {}
    name = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            name = match.group(1)
            if name in found:
                raise FlowError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(parts, name):
    if name not in parts:
        raise FlowError(f"no section {name} in the timing report")
    return parts[name]


def path_slacks(body, what):
    """Every path slack of a section; a section with no path fails."""
    if "No paths found" in body:
        raise FlowError(f"{what}: no paths found")
    slacks = []
    for line in body.splitlines():
        if "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"{what}: unread slack line: {line.strip()}")
            slacks.append(number(match.group(1), f"{what} slack"))
    if not slacks:
        raise FlowError(f"{what}: no slack in the report")
    return slacks


def worst_slacks(body):
    values = {}
    for line in body.splitlines():
        if not line.strip():
            continue
        match = WORST.match(line)
        if not match:
            raise FlowError(f"worst slack: unread line: {line.strip()}")
        kind, value = match.groups()
        if kind in values:
            raise FlowError(f"worst slack {kind} given twice")
        values[kind] = number(value, f"worst slack {kind}")
    for kind in ("max", "min"):
        if kind not in values:
            raise FlowError(f"no worst slack {kind}")
    return values["max"], values["min"]


def ready_path(body):
    """The worst path from CMP_READY to a DAC_EN output: its launching
    clock must be cmp_ready and its clock path must start at the port."""
    if "No paths found" in body:
        raise FlowError("no path from CMP_READY to DAC_EN")
    starts = STARTPOINT.findall(body)
    clocks = [clock for start in starts for clock in LAUNCH.findall(start)]
    ends = [m.group(1) for m in map(ENDPOINT.match, body.splitlines()) if m]
    arrivals = [m.group(1) for m in map(ARRIVAL.match, body.splitlines()) if m]
    if len(ends) != 1 or not ends[0].startswith("DAC_EN["):
        raise FlowError(f"the ready path ends at {ends or 'nothing'}, not at one DAC_EN")
    if clocks != ["cmp_ready"]:
        raise FlowError(f"the path to {ends[0]} is launched by {clocks or 'no clock'}, not cmp_ready")
    if not re.search(r"\sCMP_READY \(in\)", body):
        raise FlowError(f"the path to {ends[0]} does not pass CMP_READY")
    if len(arrivals) != 1:
        raise FlowError(f"the path to {ends[0]} has {len(arrivals)} arrival times")
    slack = path_slacks(body, "ready path")
    if len(slack) != 1:
        raise FlowError(f"the ready path has {len(slack)} slacks")
    return {"endpoint": ends[0],
            "arrival_ns": number(arrivals[0], "ready path arrival"),
            "slack_ns": slack[0]}


def check_clean(body):
    lines = [line.strip() for line in body.splitlines() if line.strip()]
    if lines:
        raise FlowError("check_setup: " + "; ".join(lines[:4]))


def summary(text):
    """Worst setup and hold slack over the slow and fast corners, the
    ready path included, checked against report_worst_slack."""
    parts = sections(text)
    check_clean(section(parts, "check_setup"))
    worst_setup, worst_hold = worst_slacks(section(parts, "worst"))
    ready = ready_path(section(parts, "ready to dac slow"))

    setup = {corner: min(path_slacks(section(parts, f"setup {corner}"), f"setup {corner}"))
             for corner in CORNERS}
    hold = {corner: min(path_slacks(section(parts, f"hold {corner}"), f"hold {corner}"))
            for corner in CORNERS}
    setup_ns = min(min(setup.values()), ready["slack_ns"])
    hold_ns = min(hold.values())

    for kind, own, reported in (("setup", setup_ns, worst_setup), ("hold", hold_ns, worst_hold)):
        if abs(own - reported) > AGREEMENT_NS:
            raise FlowError(f"worst {kind} slack {own} of the paths against {reported} reported")

    return {"setup_slack_ns": setup_ns, "hold_slack_ns": hold_ns,
            "setup_corner": min(setup, key=setup.get), "hold_corner": min(hold, key=hold.get),
            "ready_to_dac_ns": ready["arrival_ns"], "ready_endpoint": ready["endpoint"]}


# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

def route_violations(metrics_text, route_log):
    """Detailed-route DRC errors from the stage metrics, and antenna nets
    from the last antenna check of the route log."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or DRC_KEY not in metrics:
        raise FlowError(f"route metrics hold no {DRC_KEY}")
    drc = metrics[DRC_KEY]
    if isinstance(drc, bool) or not isinstance(drc, int) or drc < 0:
        raise FlowError(f"{DRC_KEY} is not a count: {drc}")

    antenna = ANTENNA.findall(route_log)
    if not antenna:
        raise FlowError("the route log has no antenna check")
    nets = antenna[-1]
    if not nets.isdigit():
        raise FlowError(f"antenna count is not a number: {nets}")
    return drc + int(nets)
