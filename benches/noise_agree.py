"""Hold two runs of a noise bench to each other: both of at least the least number of samples, and their sampled
noise within a relative tolerance of the mean of the two."""
import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figure(log, name):
    """The one value that the log prints under name. Missing, repeated or not a finite number raises ValueError."""
    found = [match[1] for match in re.finditer(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)]
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times, not once")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise ValueError(f"{name} reads {found[0]!r}, not a number")
    return float(found[0])


def agree(first, second, tolerance):
    """Whether two figures lie within tolerance of their mean, and their difference relative to it."""
    if first <= 0 or second <= 0:
        raise ValueError(f"noise figures must be positive, found {first:g} and {second:g}")
    difference = abs(first - second) / ((first + second) / 2)
    return difference <= tolerance, difference


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", type=Path, nargs=2, help="run.log of each run")
    parser.add_argument("--figure", default="dveb_noise_uv")
    parser.add_argument("--least-samples", type=int, default=900)
    parser.add_argument("--tolerance", type=float, default=0.10)
    args = parser.parse_args(argv)
    try:
        values = []
        for log in args.logs:
            text = log.read_text()
            samples = figure(text, "noise_samples")
            if samples < args.least_samples:
                raise ValueError(f"{log}: {samples:g} samples, fewer than {args.least_samples}")
            values.append(figure(text, args.figure))
        held, difference = agree(*values, args.tolerance)
    except (OSError, ValueError) as error:
        print(f"noise_agree: error: {error}", file=sys.stderr)
        return 2
    verdict = "agree" if held else "DO NOT AGREE"
    print(f"{args.figure}: {values[0]:.3f} and {values[1]:.3f}, {100 * difference:.1f} % apart "
          f"(tolerance {100 * args.tolerance:g} %): {verdict}")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
