#!/usr/bin/env python3
# ============================================================================
# logic_flow.py                wake_seq slack and violations after routing
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from flow import reports  # noqa: E402


def main():
    if len(sys.argv) > 1:
        work = Path(sys.argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        sys.exit("give the flow's folder, or run under signoff")
    work = work.resolve()

    # The flow's own log is long, so it goes to a file beside the run
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run_flow.sh"), str(work)],
                                cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stdout.write("".join(open(log).readlines()[-40:]))
        sys.exit(f"the flow failed with exit code {result.returncode}, see {log}")

    try:
        slack, violations = reports.read_flow(work)
    except reports.ReportError as error:
        sys.exit(f"flow reports: {error}")

    for corner, sides in slack.items():
        print(f"{corner} corner: setup slack {sides['max']:.4f} ns, hold slack {sides['min']:.4f} ns")
    print(f"violations: {violations['route']} detailed route, {violations['antenna']} antenna, "
          f"{violations['drc']} KLayout DRC")

    setup, hold = reports.worst_slack(slack)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {sum(violations.values())}")


if __name__ == "__main__":
    main()
