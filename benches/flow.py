# ============================================================================
# flow.py : speed-up counter through the stock OpenROAD flow
# ============================================================================

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
CHECKS = os.path.join(ROOT, "flow", "final_checks.tcl")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_report(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no such report")
    with open(path) as handle:
        return handle.read()


def count_once(text, pattern, what):
    """The number on the one line that matches pattern."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} report lines, expected one")
    return int(found[0])


def drc_count(text):
    """Markers in a detailed router DRC report, three lines each."""
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("violation type:"):
            count += 1
        elif not re.match(r"\s+(srcs:|bbox = )", line) and line.strip():
            raise FlowError(f"DRC report line {number}: not a marker line")
    return count


def antenna_count(text):
    return count_once(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.$",
                      "antenna nets")


def placement_count(text):
    failed = re.findall(r"\[WARNING DPL-\d+\] .* check failed \((\d+)\)\.?$",
                        text, re.MULTILINE)
    count = sum(int(value) for value in failed)
    if count == 0 and re.search(r"^check_placement: ", text, re.MULTILINE):
        raise FlowError("check_placement stopped without a failed check")
    return count


def unrouted_count(text):
    return count_once(text, r"^unrouted nets: (\d+)$", "unrouted nets")


def layout_violations(log, drc_report):
    """Violations left in the final database, by kind."""
    require_done(log)
    return {
        "drc": drc_count(drc_report),
        "antenna": antenna_count(log),
        "placement": placement_count(log),
        "unrouted": unrouted_count(log),
    }


def electrical_violations(log):
    return (count_once(log, r"^max slew violations: (\d+)$", "slew")
            + count_once(log, r"^max capacitance violations: (\d+)$", "capacitance"))


def require_done(log):
    if not re.search(r"^final checks done$", log, re.MULTILINE):
        raise FlowError("the check session did not finish")


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

GROUP = re.compile(r"^(max|min)_delay/(setup|hold) group (\S+)$")
ENDPOINT = re.compile(r"^\S+ \([^)]*\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+"
                      r"(-?\d+\.\d+) \((MET|VIOLATED)\)$")
WORST = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$")


def endpoint_slacks(text):
    """Slack of every endpoint row in 'report_checks -format end' tables."""
    slacks = {"max": [], "min": []}
    delay = None
    for number, line in enumerate(text.splitlines(), start=1):
        group = GROUP.match(line)
        if group:
            delay = group.group(1)
            continue
        if not re.search(r"\((MET|VIOLATED)\)", line):
            continue
        row = ENDPOINT.match(line)
        if not row or delay is None:
            raise FlowError(f"timing report line {number}: not an endpoint row")
        slack = float(row.group(3))
        if (slack < 0) != (row.group(4) == "VIOLATED"):
            raise FlowError(f"timing report line {number}: slack and state disagree")
        slacks[delay].append(slack)
    return slacks


def worst_slacks(text):
    """Worst setup and hold slack, checked against report_worst_slack."""
    slacks = endpoint_slacks(text)
    worst = {}
    for match in map(WORST.match, text.splitlines()):
        if match:
            if match.group(1) in worst:
                raise FlowError(f"worst {match.group(1)} slack reported twice")
            worst[match.group(1)] = float(match.group(2))
    result = {}
    for delay, check in (("max", "setup"), ("min", "hold")):
        if not slacks[delay]:
            raise FlowError(f"no {check} paths in the timing report")
        if delay not in worst:
            raise FlowError(f"no worst {delay} slack line")
        result[check] = min(slacks[delay])
        if abs(result[check] - worst[delay]) > 0.0015:
            raise FlowError(f"worst {check} slack {worst[delay]} is not the "
                            f"tables' {result[check]}")
    return result


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run(command, cwd, env, log_path):
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        with open(log_path) as log:
            tail = log.readlines()[-20:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{command[0]} exited with {status}, see {log_path}")


def make_command(flow_home, out, *targets):
    return ["make", "-f", os.path.join(flow_home, "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}", *targets]


def make_variables(flow_home, out, env, names):
    command = make_command(flow_home, out, *(f"print-{name}" for name in names))
    output = subprocess.run(command, cwd=out, env=env, capture_output=True,
                            text=True)
    if output.returncode != 0:
        raise FlowError(f"make could not print the flow variables: {output.stderr}")
    values = {}
    for line in output.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow variables not set: {' '.join(missing)}")
    return values


def openroad(variables, out, env, log_name, **settings):
    """One check session, with the flow's own binary and thread count."""
    session = dict(env, **settings)
    log_path = os.path.join(out, log_name)
    command = [variables["OPENROAD_EXE"], "-no_init",
               "-threads", variables["NUM_CORES"], "-exit", CHECKS]
    run(command, out, session, log_path)
    return read_report(log_path)


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = os.environ["FLOW_HOME"]
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR")
                          or os.path.join(ROOT, "build", "flow"))
    os.makedirs(out, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(os.path.join(out, folder), ignore_errors=True)

    # Yosys's abc can hang under a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp")

    # Verilog to GDS
    sys.stderr.write(f"flow: running into {out}\n")
    run(make_command(flow_home, out), out, env, os.path.join(out, "flow.log"))

    names = ["RESULTS_DIR", "OPENROAD_EXE", "NUM_CORES"]
    names += [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = make_variables(flow_home, out, env, names)
    results = variables["RESULTS_DIR"]
    final = {kind: os.path.join(results, f"6_final.{kind}")
             for kind in ("odb", "spef", "gds")}
    for path in final.values():
        if not os.path.isfile(path):
            raise FlowError(f"{path}: the flow left no such file")

    # Layout checks
    drc_path = os.path.join(out, "final_drc.rpt")
    if os.path.exists(drc_path):
        os.remove(drc_path)
    log = openroad(variables, out, env, "final_layout.log", CHECK_MODE="layout",
                   FINAL_ODB=final["odb"], DRC_REPORT=drc_path)
    kinds = layout_violations(log, read_report(drc_path))

    # Timing, one corner at a time
    figures = {}
    for corner in CORNERS:
        log = openroad(variables, out, env, f"final_{corner}.log",
                       CHECK_MODE="timing", FINAL_ODB=final["odb"],
                       FINAL_SPEF=final["spef"], FINAL_SDC=SDC,
                       CORNER_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"])
        require_done(log)
        kinds[f"electrical_{corner}"] = electrical_violations(log)
        for check, slack in worst_slacks(log).items():
            figures[f"{check}_slack_{corner}_ns"] = slack

    sys.stderr.write("flow: violations by kind: "
                     + ", ".join(f"{kind} {count}" for kind, count in kinds.items())
                     + "\n")
    print(f"violations = {sum(kinds.values())}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)
