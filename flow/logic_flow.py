"""Calibration logic through the stock OpenROAD flow, then its routed timing and power."""

import math
import os
import re
import shutil
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
CONFIG = os.path.join(FLOW, "config.mk")
SDC = os.path.join(FLOW, "wacmul_cal.sdc")
REPORT = os.path.join(FLOW, "report.tcl")
STAGE = os.path.join("sky130hd", "wacmul_cal", "base")
FOLDERS = ("logs", "objects", "reports", "results")
CORNERS = ("slow", "fast")
CASES = [("timing", corner) for corner in CORNERS] + [(case, "typical") for case in ("search", "done", "stopped")]
TOOLS = ("make", "yosys", "openroad", "klayout")


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


def single(pattern, text, where, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{where}: expected one {what}, found {len(found)}")
    return found[0]


def worst_slack(text, side, where):
    """Worst slack in ns, as report_worst_slack -max or -min prints it."""
    value = single(rf"^worst slack {side} (\S+)\s*$", text, where, f"'worst slack {side}' line")
    return number(value, where)


def check_setup(text, where):
    """Raises on the first warning of check_setup (missing delays, unconstrained endpoints)."""
    found = re.search(r"^Warning: There (?:is|are) .*$", text, re.M)
    if found:
        raise ReportError(f"{where}: {found.group(0)}")


def power(text, where):
    """Internal, switching, leakage and total power in W, from the Total row of report_power."""
    single(r"^\s*Power\s+Power\s+Power\s+Power \(Watts\)\s*$", text, where, "power header in W")
    row = single(r"^Total((?:\s+\S+){4})\s+\S+%\s*$", text, where, "Total row")
    values = [number(field, where) for field in row.split()]
    return dict(zip(("internal", "switching", "leakage", "total"), values))


def route_violations(log, drc, where):
    """Violations left by detailed routing, the last count in its log, which its DRC report must list as many times."""
    finish = log.find("Complete detail routing")
    if finish < 0:
        raise ReportError(f"{where}: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log[:finish], re.M)
    if not counts:
        raise ReportError(f"{where}: no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc, re.M))
    if listed != count:
        raise ReportError(f"{where}: {count} violations in the log, {listed} in the DRC report")
    return count


def layout_size(text, where):
    cells = single(r"^core cells (\d+)\s*$", text, where, "cell count")
    area = single(r"^core area (\S+) um\^2\s*$", text, where, "core area")
    return int(cells), number(area, where)


def worst(slacks):
    """Worst slack over the corners, which must all be there."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise ReportError(f"no slack at {' '.join(missing)}")
    return min(slacks[corner] for corner in CORNERS)


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def run(command, log, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise ReportError(f"{os.path.basename(command[0])} failed with {result.returncode}, see {log}")


def make_variable(make, name):
    output = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True)
    if output.returncode != 0:
        raise ReportError(f"make print-{name} failed with {output.returncode}")
    value = single(rf"^{name}: (.*)$", output.stdout, "make", name).split()
    if not value:
        raise ReportError(f"make print-{name} gave nothing")
    return value


def report_path(work, case, corner):
    return os.path.join(work, f"report_{case}_{corner}.log")


def run_flow(work):
    make = ["make", "--no-print-directory", "-C", work, "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]

    # stale results would pass for new ones
    for folder in FOLDERS:
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    for case, corner in CASES:
        if os.path.exists(report_path(work, case, corner)):
            os.remove(report_path(work, case, corner))
    run(make, os.path.join(work, "flow.log"))

    # one corner in each session
    libraries = {corner: make_variable(make, f"{corner.upper()}_LIB_FILES") for corner in CORNERS}
    libraries["typical"] = make_variable(make, "LIB_FILES")
    for case, corner in CASES:
        environment = dict(os.environ, REPORT_CASE=case, REPORT_RESULTS=os.path.join(work, "results", STAGE),
                           REPORT_SDC=SDC, REPORT_LIBERTY=" ".join(libraries[corner]))
        run(["openroad", "-exit", "-no_init", "-threads", "2", REPORT], report_path(work, case, corner), environment)


def read_figures(work):
    setup = {}
    hold = {}
    for corner in CORNERS:
        where = report_path(work, "timing", corner)
        text = read(where)
        check_setup(text, where)
        setup[corner] = worst_slack(text, "max", where)
        hold[corner] = worst_slack(text, "min", where)

    where = report_path(work, "search", "typical")
    search = read(where)
    cells, area = layout_size(search, where)
    running = power(search, where)
    where = report_path(work, "done", "typical")
    done = power(read(where), where)
    where = report_path(work, "stopped", "typical")
    stopped = power(read(where), where)
    if stopped["internal"] or stopped["switching"]:
        raise ReportError(f"{where}: dynamic power with the clock stopped")

    logs = os.path.join(work, "logs", STAGE)
    violations = route_violations(read(os.path.join(logs, "5_2_route.log")),
                                  read(os.path.join(work, "reports", STAGE, "5_route_drc.rpt")), logs)

    lines = [("route_violations", f"{violations:d}"),
             ("setup_slack_ns", f"{worst(setup):.3f}"),
             ("hold_slack_ns", f"{worst(hold):.3f}")]
    for corner in CORNERS:
        lines += [(f"setup_slack_{corner}_ns", f"{setup[corner]:.3f}"),
                  (f"hold_slack_{corner}_ns", f"{hold[corner]:.3f}")]
    lines += [("logic_power_uw", f"{running['total'] * 1e6:.3f}"),
              ("logic_leakage_nw", f"{stopped['leakage'] * 1e9:.3f}"),
              ("logic_done_power_uw", f"{done['total'] * 1e6:.3f}"),
              ("cell_count", f"{cells:d}"),
              ("core_area_um2", f"{area:.1f}")]
    return lines


def main():
    work = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not work:
        sys.exit("logic_flow: name a work folder, or set SIGNOFF_DIR")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    missing += [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        sys.exit(f"logic_flow: missing {', '.join(missing)}")
    os.makedirs(work, exist_ok=True)
    try:
        run_flow(os.path.abspath(work))
        lines = read_figures(work)
    except ReportError as error:
        sys.exit(f"logic_flow: {error}")
    for name, value in lines:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
