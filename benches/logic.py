# ============================================================================
# logic.py : Icarus benches of the speed-up counter
# ============================================================================

import os
import re
import shutil
import subprocess
import sys

RTL = os.path.join("rtl", "speedup_counter.sv")
SOURCES = os.path.join("benches", "logic")

# log lines of counter_tb
MISMATCH = re.compile(r"MISMATCH cycle=\d+ case=\w+ speedup=[01xz] expected=[01]"
                      r" rst_n=[01xz] rx_en=[01xz] su_len=\S+")
COVER = re.compile(r"COVER starts=\d+ restarts=\d+ expiries=\d+ resets=\d+")
CHECK_RESULT = re.compile(r"RESULT checks=(\d+) failures=(\d+)")

# log lines of counter_reset_tb
START = re.compile(r"START speedup=([01xz])")
UNKNOWN = re.compile(r"UNKNOWN cycle=\d+ speedup=[xz]")
RESET_RESULT = re.compile(r"RESULT samples=(\d+) unknown_outputs=(\d+)")


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------

def _lines(path):
    if not os.path.isfile(path):
        raise LogicError(f"{path}: no such log")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle]
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise LogicError(f"{path}: empty log")
    return lines


def _result(path, lines, pattern):
    """Both counts of the closing line, which must come last and once."""
    match = pattern.fullmatch(lines[-1])
    if not match:
        raise LogicError(f"{path}: no closing count line")
    if sum(1 for line in lines if line.startswith("RESULT")) != 1:
        raise LogicError(f"{path}: more than one count line")
    return int(match.group(1)), int(match.group(2))


def read_check_log(path):
    """Failed checks of the self-checking bench."""
    lines = _lines(path)
    checks, failures = _result(path, lines, CHECK_RESULT)
    mismatches = 0
    for number, line in enumerate(lines[:-1], start=1):
        if MISMATCH.fullmatch(line):
            mismatches += 1
        elif not COVER.fullmatch(line):
            raise LogicError(f"{path}:{number}: unexpected line: {line}")
    if checks == 0:
        raise LogicError(f"{path}: no checks made")
    if mismatches != failures:
        raise LogicError(f"{path}: {failures} failures counted, {mismatches} listed")
    return failures


def read_reset_log(path):
    """Unknown output samples after reset."""
    lines = _lines(path)
    samples, unknown = _result(path, lines, RESET_RESULT)
    start = START.fullmatch(lines[0])
    if not start:
        raise LogicError(f"{path}: no state before reset")

    # A known output before reset means the flops were initialised, and the
    # test would then prove nothing about reset.
    if start.group(1) not in "xz":
        raise LogicError(f"{path}: output known before reset ({start.group(1)})")
    listed = 0
    for number, line in enumerate(lines[1:-1], start=2):
        if not UNKNOWN.fullmatch(line):
            raise LogicError(f"{path}:{number}: unexpected line: {line}")
        listed += 1
    if samples == 0:
        raise LogicError(f"{path}: no samples taken")
    if listed != unknown:
        raise LogicError(f"{path}: {unknown} unknown samples counted, {listed} listed")
    return unknown


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def _run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log) as handle:
            sys.stderr.write(handle.read())
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")


def simulate(work, top, sources):
    """Compile and run one bench, giving the path of its log."""
    image = os.path.join(work, f"{top}.vvp")
    _run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + sources,
         os.path.join(work, f"{top}.compile.log"))
    log = os.path.join(work, f"{top}.log")
    _run(["vvp", "-n", image], log)
    return log


def main():
    root = os.getcwd()
    rtl = os.path.join(root, RTL)
    if not os.path.isfile(rtl):
        raise LogicError(f"{rtl}: no RTL, start in the project root")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "logic")
    os.makedirs(work, exist_ok=True)
    sources = os.path.join(root, SOURCES)

    check_log = simulate(work, "counter_tb",
                         [os.path.join(sources, "counter_model.sv"),
                          os.path.join(sources, "counter_tb.sv"), rtl])
    reset_log = simulate(work, "counter_reset_tb",
                         [os.path.join(sources, "counter_reset_tb.sv"), rtl])
    failures = read_check_log(check_log)
    unknown = read_reset_log(reset_log)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        sys.exit(f"logic: {error}")
