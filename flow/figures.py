"""Figures of the ullscf_cal flow run: worst setup and hold slack over the slow and fast
corners (from flow/report.tcl's log) and the violations left after detailed routing (the
router's last 'Number of violations' in 5_2_route.log). Exits non-zero when a section or
figure is missing or unparsed."""
import re
import sys

CORNERS = ("slow", "fast")
SLACK = re.compile(r"^clk\s+(-?\d+(?:\.\d+)?)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")


def slacks(text):
    """{(check, corner): slack} from report.tcl's log; every section must give one number."""
    sections, key = {}, None
    for line in text.splitlines():
        head = re.match(r"^== (setup|hold) (\w+)$", line.strip())
        if head:
            key = (head.group(1), head.group(2))
            if key in sections:
                raise ValueError(f"section {key} twice")
            sections[key] = []
            continue
        found = SLACK.match(line.strip())
        if found and key:
            sections[key].append(float(found.group(1)))
    out = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            values = sections.get((check, corner))
            if not values or len(values) != 1:
                raise ValueError(f"no single slack for {check} at {corner}")
            out[(check, corner)] = values[0]
    return out


def worst(values):
    """The smallest slack of a list (the worst)."""
    if not values:
        raise ValueError("no slack")
    return min(values)


def violations(text):
    """Violations left after detailed routing: the router's last count."""
    counts = VIOLATIONS.findall(text)
    if not counts or "DRT-0198" not in text:
        raise ValueError("no final violation count in the router's log")
    return int(counts[-1])


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py TIMING_LOG ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            s = slacks(f.read())
        with open(argv[2]) as f:
            n = violations(f.read())
    except (OSError, ValueError) as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    for (check, corner), value in sorted(s.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    setup = worst([s[("setup", c)] for c in CORNERS])
    hold = worst([s[("hold", c)] for c in CORNERS])
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {n}")
    return 0 if setup >= 0 and hold >= 0 and n == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
