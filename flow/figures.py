"""Figures of a sequencer flow run: slack at the slow and fast corners, route violations."""

import json
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^(setup|hold)_slack_ns = (-?\d+\.\d+)$")
VIOLATION = ("violation type: ", "srcs: ", "bbox = ")


def read_slacks(text):
    """Setup and hold slack (ns) from the output of flow/timing.tcl."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK.match(line)
        if match:
            if match[1] in slacks:
                raise ValueError(f"{match[1]} slack printed twice")
            slacks[match[1]] = float(match[2])
    if set(slacks) != {"setup", "hold"}:
        raise ValueError("setup or hold slack missing")
    return slacks["setup"], slacks["hold"]


def count_violations(text):
    """Violations in a detailed route DRC report: three lines each (type, sources, box)."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ValueError("DRC report ends inside a violation")
    for index, line in enumerate(lines):
        if not line.startswith(VIOLATION[index % 3]):
            raise ValueError(f"DRC report line not understood: {line!r}")
    return len(lines) // 3


def main(work):
    work = Path(work)
    design = Path("ihp-sg13g2/sequencer/base")

    # route violations, which the report and the route step's metrics must agree on
    violations = count_violations((work / "reports" / design / "5_route_drc.rpt").read_text())
    metrics = json.loads((work / "logs" / design / "5_2_route.json").read_text())
    if metrics["detailedroute__route__drc_errors"] != violations:
        raise ValueError("DRC report and route metrics disagree")

    slacks = {corner: read_slacks((work / f"timing_{corner}.log").read_text())
              for corner in ("slow", "fast")}
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main(sys.argv[1])
