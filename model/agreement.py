# ============================================================================
# agreement.py : model against the iq bench at the receiver's pins
# ============================================================================
# Benches share no results inside one run, so the model's gain at the
# receiver's pins meets the iq bench's gains afterwards, in values.csv.

import argparse
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.values import ValuesError, by_corner, read_values  # noqa: E402

MODEL_ROW = "model_receiver_gain"
IQ_ROWS   = {"i": "receive_iq_i", "q": "receive_iq_q"}

# the model_agreement row's limit on the channel alone
LIMIT_DB = 1.0


def differences(entries):
    """Per corner: the model's gain, each path's iq gain and iq minus model, in dB."""
    model = by_corner(entries, MODEL_ROW)
    paths = {path: by_corner(entries, row) for path, row in IQ_ROWS.items()}
    table = {}
    for corner, gain in model.items():
        missing = [IQ_ROWS[path] for path, values in paths.items() if corner not in values]
        if missing:
            raise ValuesError(f"{corner}: no {', '.join(missing)}")
        table[corner] = {"model": gain}
        for path, values in paths.items():
            table[corner][path] = values[corner]
            table[corner][f"{path}_difference"] = values[corner] - gain
    extra = sorted(set().union(*paths.values()) - set(model))
    if extra:
        raise ValuesError(f"no {MODEL_ROW} at {', '.join(extra)}")
    return table


def main(argv):
    parser = argparse.ArgumentParser(description="Model against iq gain at the receiver's pins.")
    parser.add_argument("values", help="a sign-off run's spec/values.csv")
    parser.add_argument("--limit", type=float, default=LIMIT_DB,
                        help="largest difference in dB (default %(default)s)")
    arguments = parser.parse_args(argv[1:])
    try:
        table = differences(read_values(arguments.values))
    except ValuesError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 2

    print(f"{'corner':<10}{'model dB':>10}{'i dB':>10}{'q dB':>10}{'i - model':>11}{'q - model':>11}")
    worst = 0.0
    for corner, row in table.items():
        print(f"{corner:<10}{row['model']:>10.3f}{row['i']:>10.3f}{row['q']:>10.3f}"
              f"{row['i_difference']:>11.3f}{row['q_difference']:>11.3f}")
        worst = max(worst, abs(row["i_difference"]), abs(row["q_difference"]))
    print(f"worst difference {worst:.3f} dB against {arguments.limit:g} dB")
    return 0 if worst <= arguments.limit else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
