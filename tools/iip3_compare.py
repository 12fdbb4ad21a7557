#!/usr/bin/env python3
"""IIP3 of the model beside the transistors', from the logs of the twotone and model benches."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from qbpf.twotone import LEVELS_DBM, SPACINGS_HZ
from tools.offline_runs import RunError, figures_from_log

# a larger difference means the model misses a mechanism
AGREEMENT_DB = 2.0


@dataclass(frozen=True)
class Comparison:
    spacing: str
    level: str
    transistors_dbm: float
    model_dbm: float

    @property
    def difference_db(self):
        """Model less transistors; positive where the model reads optimistic."""
        return self.model_dbm - self.transistors_dbm


def read_log(path, what):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: the {what} log is missing")
    return path.read_text()


def compare(transistor_log, model_log):
    keys = [(spacing, level) for spacing in SPACINGS_HZ for level in LEVELS_DBM]
    transistors = figures_from_log(transistor_log, [f"iip3_dbm_{s}_{l}" for s, l in keys], "twotone")
    model = figures_from_log(model_log, [f"model_iip3_dbm_{s}_{l}" for s, l in keys], "model")
    return [Comparison(s, l, transistors[f"iip3_dbm_{s}_{l}"], model[f"model_iip3_dbm_{s}_{l}"])
            for s, l in keys]


def largest(comparisons):
    """The comparison whose difference is largest in magnitude."""
    if not comparisons:
        raise RunError("nothing to compare")
    return max(comparisons, key=lambda item: abs(item.difference_db))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("twotone_log")
    parser.add_argument("model_log")
    args = parser.parse_args()
    try:
        comparisons = compare(read_log(args.twotone_log, "twotone"), read_log(args.model_log, "model"))
    except RunError as error:
        print(f"iip3_compare: {error}", file=sys.stderr)
        return 1

    print(f"{'spacing':>8} {'level':>6} {'transistors':>12} {'model':>8} {'difference':>11}")
    for item in comparisons:
        print(f"{item.spacing:>8} {LEVELS_DBM[item.level]:>6.0f} {item.transistors_dbm:>12.2f} "
              f"{item.model_dbm:>8.2f} {item.difference_db:>+11.2f}")
    worst = largest(comparisons)
    print(f"iip3_transistors_dbm = {min(item.transistors_dbm for item in comparisons):.4g}")
    print(f"iip3_model_dbm = {min(item.model_dbm for item in comparisons):.4g}")
    print(f"iip3_difference_db = {worst.difference_db:.4g}")
    if abs(worst.difference_db) > AGREEMENT_DB:
        print(f"the model reads {worst.difference_db:+.2f} dB off the transistors at {worst.spacing}, "
              f"more than {AGREEMENT_DB} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
