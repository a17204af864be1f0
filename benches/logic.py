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
LONG_WINDOW = re.compile(r"LONG_WINDOW cycle=\d+ case=\w+ edges=\d+")
COVER = re.compile(r"COVER starts=\d+ restarts=\d+ expiries=\d+ resets=\d+"
                   r" recovered=\d+ clamped=\d+ partial_releases=\d+")
CHECK_RESULT = re.compile(r"RESULT checks=(\d+) failures=(\d+)")

# log lines of counter_reset_tb
START = re.compile(r"START speedup=([01xz])")
UNKNOWN = re.compile(r"UNKNOWN cycle=\d+ speedup=[xz]")
RESET_LONG_WINDOW = re.compile(r"LONG_WINDOW cycle=\d+ edges=\d+")
RESET_RESULT = re.compile(r"RESULT samples=(\d+) unknown_outputs=(\d+)"
                          r" long_windows=(\d+)")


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
    """The counts of the closing line, which must come last and once."""
    match = pattern.fullmatch(lines[-1])
    if not match:
        raise LogicError(f"{path}: no closing count line")
    if sum(1 for line in lines if line.startswith("RESULT")) != 1:
        raise LogicError(f"{path}: more than one count line")
    return tuple(int(count) for count in match.groups())


def read_check_log(path):
    """Failed checks of the self-checking bench."""
    lines = _lines(path)
    checks, failures = _result(path, lines, CHECK_RESULT)
    listed = 0
    covers = 0
    for number, line in enumerate(lines[:-1], start=1):
        if MISMATCH.fullmatch(line) or LONG_WINDOW.fullmatch(line):
            listed += 1
        elif COVER.fullmatch(line):
            covers += 1
        else:
            raise LogicError(f"{path}:{number}: unexpected line: {line}")
    if covers != 1:
        raise LogicError(f"{path}: {covers} cover lines, expected one")
    if checks == 0:
        raise LogicError(f"{path}: no checks made")
    if listed != failures:
        raise LogicError(f"{path}: {failures} failures counted, {listed} listed")
    return failures


def read_reset_log(path):
    """Unknown output samples after reset, and windows that stayed on."""
    lines = _lines(path)
    samples, unknown, long_windows = _result(path, lines, RESET_RESULT)
    start = START.fullmatch(lines[0])
    if not start:
        raise LogicError(f"{path}: no state before reset")

    # A known output before reset means the flops were initialised, and the
    # test would then prove nothing about reset.
    if start.group(1) not in "xz":
        raise LogicError(f"{path}: output known before reset ({start.group(1)})")
    listed_unknown = 0
    listed_long = 0
    for number, line in enumerate(lines[1:-1], start=2):
        if UNKNOWN.fullmatch(line):
            listed_unknown += 1
        elif RESET_LONG_WINDOW.fullmatch(line):
            listed_long += 1
        else:
            raise LogicError(f"{path}:{number}: unexpected line: {line}")
    if samples == 0:
        raise LogicError(f"{path}: no samples taken")
    if listed_unknown != unknown:
        raise LogicError(f"{path}: {unknown} unknown samples counted, "
                         f"{listed_unknown} listed")
    if listed_long != long_windows:
        raise LogicError(f"{path}: {long_windows} long windows counted, "
                         f"{listed_long} listed")
    return unknown, long_windows


def figures(check_log, reset_log):
    """The bench's figures from the logs of both benches."""
    failures = read_check_log(check_log)
    unknown, long_windows = read_reset_log(reset_log)

    # A window that the reset test finds locked on is a failed check.
    return {"failures": failures + long_windows, "unknown_outputs": unknown}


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
    for name, value in figures(check_log, reset_log).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        sys.exit(f"logic: {error}")
