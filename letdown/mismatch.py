"""Mean and sigma of one figure over the fixed-seed mismatch samples of a block bench."""

import math
import re
import sys
from pathlib import Path


class MismatchError(Exception):
    pass


def figures(log):
    """Every 'name = value' figure printed in one run log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figure(log, name):
    """The value printed as 'name = value' in one run log."""
    log = Path(log)
    if not log.is_file():
        raise MismatchError(f"{log} is missing")
    found = figures(log)
    if name not in found:
        raise MismatchError(f"{log}: no figure {name}")
    return found[name]


def statistics(values):
    """(mean, sample sigma) of at least two values."""
    if len(values) < 2:
        raise MismatchError(f"{len(values)} samples, at least 2 needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma


def samples(folder, name):
    """Values of one figure from every seed folder (NAME_seedN) below a bench's folder."""
    logs = sorted(Path(folder).glob("*_seed*/run.log"))
    if not logs:
        raise MismatchError(f"no mismatch samples under {folder}")
    return [figure(log, name) for log in logs]


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m letdown.mismatch FOLDER FIGURE", file=sys.stderr)
        return 2
    try:
        values = samples(argv[1], argv[2])
        mean, sigma = statistics(values)
    except MismatchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{argv[2]}_samples = {len(values)}")
    print(f"{argv[2]}_mean = {mean:.6g}")
    print(f"{argv[2]}_sigma = {sigma:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
