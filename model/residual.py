# ============================================================================
# residual.py : the channel's settling residual under mismatch
# ============================================================================

import argparse
import math
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.values import ValuesError, by_sample, read_values  # noqa: E402

ROW     = "settling_mismatch"
HEADER  = "sample,settle_mv"
SAMPLES = 16


class ResidualError(Exception):
    pass


def write_residual(values_path, run, output):
    """The settle samples of one run, with the run's name on the first line."""
    if not run.strip() or "\n" in run:
        raise ResidualError("the run needs a one-line name")
    samples = by_sample(read_values(values_path), ROW)
    if len(samples) != SAMPLES:
        raise ResidualError(f"{ROW}: {len(samples)} samples, not {SAMPLES}")
    with open(output, "w") as handle:
        handle.write(f"# {ROW} of {run.strip()}, settle_mv at tt, written by model/residual.py\n")
        handle.write(HEADER + "\n")
        for number, value in enumerate(samples, start=1):
            handle.write(f"{number},{value:.6g}\n")
    return samples


def read_residual(path):
    """The recorded residuals in mV, sample by sample; all must be there."""
    if not os.path.isfile(path):
        raise ResidualError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("#") or lines[1] != HEADER:
        raise ResidualError(f"{path}: no run name or header")
    samples = []
    for number, line in enumerate(lines[2:], start=1):
        fields = line.split(",")
        try:
            index, value = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise ResidualError(f"{path}: {line!r} is not a sample") from None
        if len(fields) != 2 or index != number:
            raise ResidualError(f"{path}: {line!r} is out of order")
        if not (math.isfinite(value) and value >= 0):
            raise ResidualError(f"{path}: sample {index} is not a magnitude")
        samples.append(value)
    if len(samples) != SAMPLES:
        raise ResidualError(f"{path}: {len(samples)} samples, not {SAMPLES}")
    return samples


def main(argv):
    parser = argparse.ArgumentParser(description="Record the channel's settle samples.")
    parser.add_argument("values", help="a sign-off run's spec/values.csv")
    parser.add_argument("--run", required=True, help="name of the run, for example its commit")
    parser.add_argument("--out", default="model/channel_residual.csv")
    arguments = parser.parse_args(argv[1:])
    try:
        samples = write_residual(arguments.values, arguments.run, arguments.out)
    except (ResidualError, ValuesError) as error:
        print(f"residual: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.out}: {len(samples)} samples, worst {max(samples):.6g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
