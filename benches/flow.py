"""Flow bench: lunwl_ctrl through the stock OpenROAD flow, then its violations, slack and power."""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
DESIGN = os.path.join("ihp-sg13g2", "lunwl_ctrl", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_METRICS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)


class FlowError(Exception):
    pass


def read(path):
    if not os.path.exists(path):
        raise FlowError(f"no report {path}")
    with open(path) as handle:
        return handle.read()


def route_violations(text):
    """Detailed-route DRC and antenna counts from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    counts = {}
    for name in ROUTE_METRICS:
        value = metrics.get(name)
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"route metrics hold no count {name}")
        counts[name] = value
    return counts


def drc_items(text):
    """Violations in a KLayout report database, each counted by its multiplicity."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report is not XML: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None or len(categories) == 0:
        raise FlowError("DRC report lists no rules, so the deck did not run")
    total = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1")
        if not multiplicity.isdigit():
            raise FlowError(f"DRC item with multiplicity {multiplicity!r}")
        total += int(multiplicity)
    return total


def sections(text):
    """Lines of the timing report under each of its own headings."""
    headings = re.compile(r"^(check_setup|slack (\w+) (\w+)|electrical|power typ)$")
    found = {None: []}
    current = None
    for line in text.splitlines():
        match = headings.match(line.strip())
        if match:
            current = match.group(2, 3) if match.group(2) else match.group(1)
            if current in found:
                raise FlowError(f"timing report repeats {current}")
            found[current] = []
        else:
            found[current].append(line)
    return found


def group_slacks(lines, name):
    """Worst slack of each path group in an OpenSTA slack_only table."""
    rows = [line.strip() for line in lines if line.strip()]
    if len(rows) < 3 or rows[0].split() != ["Group", "Slack"] or set(rows[1]) != {"-"}:
        raise FlowError(f"slack table {name} is missing or cut short")
    slacks = {}
    for row in rows[2:]:
        words = row.split()
        if len(words) != 2:
            raise FlowError(f"unparsed line in slack table {name}: {row}")
        try:
            slacks[words[0]] = float(words[1])
        except ValueError:
            raise FlowError(f"unparsed line in slack table {name}: {row}") from None
    return slacks


def worst_slacks(text):
    """Worst slack at each corner, setup and hold together, recovery and removal included."""
    found = sections(text)
    # a warning while the design, parasitics or SDC were read voids the slack
    for line in found[None]:
        if "WARNING" in line or "ERROR" in line:
            raise FlowError(f"timing session warned before the checks: {line.strip()}")
    if "check_setup" not in found:
        raise FlowError("timing report has no check_setup section")
    warnings = [line.strip() for line in found["check_setup"] if line.strip()]
    if warnings:
        raise FlowError(f"the constraints leave paths unchecked: {warnings[0]}")
    worst = {}
    for corner in CORNERS:
        values = []
        for check in CHECKS:
            if (corner, check) not in found:
                raise FlowError(f"timing report has no {check} slack at {corner}")
            values += group_slacks(found[(corner, check)], f"{corner} {check}").values()
        worst[corner] = min(values)
    return worst


def electrical_violations(text):
    """Slew, capacitance and fanout limit violations, summed."""
    found = sections(text)
    if "electrical" not in found:
        raise FlowError("timing report has no electrical section")
    counts = {}
    for line in found["electrical"]:
        match = re.match(r"^max (slew|capacitance|fanout) violations (\d+)$", line.strip())
        if match:
            counts[match.group(1)] = int(match.group(2))
    missing = {"slew", "capacitance", "fanout"} - set(counts)
    if missing:
        raise FlowError(f"timing report has no count of max {', '.join(sorted(missing))} violations")
    return sum(counts.values())


def power_mw(text):
    """Total power at the typical corner, in mW."""
    found = sections(text)
    if "power typ" not in found:
        raise FlowError("timing report has no power section")
    for line in found["power typ"]:
        words = line.split()
        if words and words[0] == "Total":
            try:
                return 1e3 * float(words[4])
            except (IndexError, ValueError):
                raise FlowError(f"unparsed power line: {line.strip()}") from None
    raise FlowError("power report has no Total line")


def figures(work):
    logs = os.path.join(work, "logs", DESIGN)
    reports = os.path.join(work, "reports", DESIGN)
    route = route_violations(read(os.path.join(logs, "5_2_route.json")))
    layout = drc_items(read(os.path.join(reports, "6_drc_local.lyrdb")))
    every_rule = drc_items(read(os.path.join(reports, "6_drc.lyrdb")))
    timing = read(os.path.join(work, "report.log"))
    electrical = electrical_violations(timing)
    slack = worst_slacks(timing)
    out = {
        "route_drc": route["detailedroute__route__drc_errors"],
        "antenna": route["detailedroute__antenna__violating__nets"] + route["detailedroute__antenna__violating__pins"],
        "layout_drc": layout,
        "electrical": electrical,
    }
    out["violations"] = sum(out.values())
    out["density_violations"] = every_rule - layout
    out["slack_slow_ns"] = slack["slow"]
    out["slack_fast_ns"] = slack["fast"]
    out["power_mw"] = power_mw(timing)
    return out


def main():
    os.makedirs(WORK, exist_ok=True)
    log = os.path.join(WORK, "run.log")
    with open(log, "w") as handle:
        flow = subprocess.run(["sh", os.path.join(ROOT, "flow", "run.sh")], cwd=ROOT,
                              stdout=handle, stderr=subprocess.STDOUT)
    if flow.returncode != 0:
        with open(log) as handle:
            tail = handle.read().strip().splitlines()[-3:]
        raise FlowError(f"flow/run.sh stopped with status {flow.returncode}, see {log}: " + " | ".join(tail))
    out = figures(WORK)
    print("\n".join(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
                    for name, value in out.items()))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
