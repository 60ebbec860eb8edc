"""Flow bench: the trim engine through ORFS on sky130hd, with the final slack and the router's violations."""

import os
import re
import subprocess
import sys
from pathlib import Path

STAGE_PATH = Path("sky130hd") / "redramp_trim" / "base"
CORNERS = ("slow", "fast")

# the finish report prints two decimals
ROUNDING_NS = 0.006

# OpenSTA gives an unconstrained design a slack of 1e30
UNTIMED_NS = 1000.0


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text()


def corner_slacks(report):
    """Worst setup and hold slack over the corners, from flow/corner_slack.tcl's report."""
    found = {}
    for corner, check, slack in re.findall(r"^(\w+) (setup|hold) (\S+)$", report, re.M):
        try:
            found[corner, check] = float(slack)
        except ValueError:
            fail(f"unreadable {check} slack '{slack}' at corner {corner}")
    worst = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (corner, check) not in found:
                fail(f"no {check} slack for corner {corner} in the corner slack report")
            if abs(found[corner, check]) >= UNTIMED_NS:
                fail(f"{check} slack {found[corner, check]} at corner {corner}: no path was timed")
        worst[check] = min(found[corner, check] for corner in CORNERS)
    return worst


def finish_slacks(report):
    """The same two figures as the finish report prints them, over both corners."""
    blocks = {}
    for block in re.split(r"^=+\n", report, flags=re.M)[1:]:
        title, _, body = block.partition("\n")
        blocks[title.strip()] = body

    setup = re.search(r"^worst slack max (-?\d+\.\d+)$", blocks.get("finish report_worst_slack", ""), re.M)
    if not setup:
        fail("no 'worst slack max' line in the finish report")

    # the worst path of each group (clk, asynchronous)
    hold = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$",
                      blocks.get("finish report_checks -path_delay min", ""), re.M)
    if not hold:
        fail("no slack line under 'report_checks -path_delay min' in the finish report")

    return {"setup": float(setup.group(1)), "hold": min(float(slack) for slack in hold)}


def router_violations(drc_report, route_log):
    # An empty report is the router's way of saying none, so we hold it to the log's last count.
    entries = len(re.findall(r"^violation type:", read(drc_report), re.M))
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", read(route_log))
    if not counts:
        fail(f"no DRT-0199 violation count in {route_log}")
    if entries != int(counts[-1]):
        fail(f"{drc_report} lists {entries} violations, the route log's last count is {counts[-1]}")
    return entries


def main():
    if len(sys.argv) > 1:
        out = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        fail("give an output folder or set SIGNOFF_DIR")
    out.mkdir(parents=True, exist_ok=True)

    log = out / "flow.log"
    with open(log, "w") as stream:
        result = subprocess.run(["flow/run.sh", str(out)], stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stderr.write("".join(log.read_text().splitlines(keepends=True)[-40:]))
        fail(f"flow/run.sh exited with {result.returncode}, see {log}")

    reports = out / "reports" / STAGE_PATH
    logs = out / "logs" / STAGE_PATH

    # slack: the finish stage's 6_corner_slack.rpt, held to its 6_finish.rpt
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    rounded = finish_slacks(read(reports / "6_finish.rpt"))
    for check in slacks:
        if abs(slacks[check] - rounded[check]) > ROUNDING_NS:
            fail(f"{check} slack is {slacks[check]} by corner and {rounded[check]} in the finish report")

    # violations: the detailed router's final 5_route_drc.rpt, held to 5_2_route.log
    violations = router_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")

    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
