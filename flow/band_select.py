import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = "sky130hd/band_select/base"


class ReportError(Exception):
    pass


# REPORT READING
def section(report, title):
    """Lines of the 6_finish.rpt section whose heading is exactly 'finish TITLE'."""
    lines = report.splitlines()
    heading = f"finish {title}"
    if heading not in lines:
        raise ReportError(f"no section '{title}' in the final report")
    body = []
    for line in lines[lines.index(heading) + 2:]:
        if line.startswith("====="):
            break
        body.append(line)
    return "\n".join(body)


def route_violations(drc_report, route_log):
    entries = sum(1 for line in drc_report.splitlines() if line.strip().startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the route log gives no count of violations")
    if int(counts[-1]) != entries:
        raise ReportError(f"the route log counts {counts[-1]} violations, the DRC report lists {entries}")
    return entries


def setup_slack(final_report):
    found = re.findall(r"^worst slack max (\S+)$", section(final_report, "report_worst_slack"), re.M)
    if len(found) != 1:
        raise ReportError("no single worst setup slack in the final report")
    try:
        return float(found[0])
    except ValueError:
        raise ReportError(f"worst setup slack '{found[0]}' is not a number") from None


def hold_slack(final_report):
    """Worst of the paths that the final report's min-delay section lists, over every path group and corner."""
    text = section(final_report, "report_checks -path_delay min")
    found = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)", text, re.M)
    if not found:
        raise ReportError("no hold path in the final report")
    try:
        return min(float(value) for value in found)
    except ValueError:
        raise ReportError(f"a hold slack in {found} is not a number") from None


# FLOW
def run_flow(cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={WORK}",
               f"PROJECT_ROOT={ROOT}", f"NUM_CORES={cores}"]
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (WORK / "flow.log").read_text().splitlines()[-30:]
        raise ReportError("the flow failed:\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path.relative_to(ROOT)}")
    return path.read_text()


def main():
    start = time.monotonic()
    try:
        run_flow(os.environ.get("NUM_CORES", "2"))
        reports = WORK / "reports" / DESIGN
        logs = WORK / "logs" / DESIGN
        violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
        final = read(reports / "6_finish.rpt")
        setup = setup_slack(final)
        hold = hold_slack(final)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"flow run time: {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
