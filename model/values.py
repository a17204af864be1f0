# ============================================================================
# values.py : rows of a sign-off run's spec/values.csv
# ============================================================================

import csv
import math
import os


class ValuesError(Exception):
    pass


COLUMNS = ("row", "where", "value", "unit", "netlist")


def read_values(path):
    """Every (row, where, value) of a values.csv, in file order."""
    if not os.path.isfile(path):
        raise ValuesError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header[:3]) != COLUMNS[:3]:
            raise ValuesError(f"{path}: not a values.csv of signoff")
        entries = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) < 3:
                raise ValuesError(f"{path}:{number}: too few fields")
            try:
                value = float(fields[2])
            except ValueError:
                raise ValuesError(f"{path}:{number}: {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise ValuesError(f"{path}:{number}: not finite")
            entries.append((fields[0], fields[1], value))
    return entries


def by_corner(entries, row):
    """{corner: value} of a row judged at corners; each corner once."""
    values = {}
    for name, where, value in entries:
        if name != row:
            continue
        if " " in where or where in values:
            raise ValuesError(f"{row}: {where!r} is not a single corner")
        values[where] = value
    if not values:
        raise ValuesError(f"no row {row}")
    return values


def by_sample(entries, row):
    """[value of sample 1, 2, ...] of a samples row; every sample once, in order."""
    samples = {}
    for name, where, value in entries:
        if name != row:
            continue
        fields = where.split()
        if len(fields) != 3 or fields[1] != "sample" or not fields[2].isdigit():
            raise ValuesError(f"{row}: {where!r} is not a sample")
        number = int(fields[2])
        if number in samples:
            raise ValuesError(f"{row}: sample {number} twice")
        samples[number] = value
    if not samples:
        raise ValuesError(f"no row {row}")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise ValuesError(f"{row}: samples are not numbered 1 to {len(samples)}")
    return [samples[number] for number in sorted(samples)]
