#!/usr/bin/env python3
"""Figures of a fixed-seed mismatch run of the track bench (make mc400): the mean, sigma and 3 sigma of
sampled dVEB in degrees, and the yield and worst sample of every row that the bench measured at that
point, with a histogram of sampled dVEB about its mean.

signoff's spec/values.csv holds only the statistics of the sampled rows, so each sample's figures are read
from the log of its own run, spec/track/POINT_sample_SEED/run.log beside values.csv. values.csv names the
point, the number of samples and the rows measured there; the limits come from the signoff configuration
and the files it includes."""
import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

BENCH = "track"
COLUMNS = ("row", "where", "value")
SAMPLED = re.compile(r"(?P<point>.+), (?P<statistic>\S+) of (?P<count>\d+) samples")
PRINTED = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
FIRST_SEEDS = 40  # the seeds of the CI rows mismatch and yield


class Mc400Error(Exception):
    pass


# SPECIFICATION
@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    least: float = None
    greatest: float = None
    statistic: str = "worst"
    unit: str = ""

    @property
    def limited(self):
        return self.least is not None or self.greatest is not None

    def limit(self):
        parts = []
        if self.least is not None:
            parts.append(f"at least {self.least:g}")
        if self.greatest is not None:
            parts.append(f"at most {self.greatest:g}")
        return ", ".join(parts) or "no limit"

    def meets(self, value):
        return (self.least is None or value >= self.least) and (self.greatest is None or value <= self.greatest)

    def margin(self, value):
        """How far a value lies inside the limit, relative to it; negative past it. Least is worst."""
        found = []
        if self.greatest is not None:
            found.append((self.greatest - value) / (abs(self.greatest) or 1))
        if self.least is not None:
            found.append((value - self.least) / (abs(self.least) or 1))
        return min(found)


def specification(config, root):
    """Every row of the track bench in the configuration and the files that it includes, by name."""
    entries = []

    def read(path, depth=0):
        try:
            with open(path, "rb") as file:
                data = tomllib.load(file)
        except tomllib.TOMLDecodeError as error:
            raise Mc400Error(f"{path} is not TOML: {error}")
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            if depth > 8:
                raise Mc400Error(f"{path} includes too deeply")
            read(root / name, depth + 1)
        entries.extend(data.get("spec", []))

    read(config)
    rows = {}
    for entry in entries:
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if bench != BENCH:
            continue
        try:
            rows[entry["name"]] = Row(entry["name"], figure.lower(), *(float(entry[key]) if key in entry else None for key in ("min", "max")),
                                      entry.get("statistic", "worst"), entry.get("unit", ""))
        except (KeyError, TypeError, ValueError):
            raise Mc400Error(f"unreadable row {entry.get('name', entry)} in {config}")
    return rows


# VALUES
def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise Mc400Error(f"{what} reads {text!r}, not a number")
    if not math.isfinite(value):
        raise Mc400Error(f"{what} reads {text!r}, not a finite number")
    return value


def summary(path):
    """The sampled point, the number of samples and {row: (where, value)} of a spec/values.csv."""
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise Mc400Error(f"{path} has no column {', '.join(missing)}")
        lines = list(reader)
    found, points = {}, set()
    for line in lines:
        if None in line.values():
            raise Mc400Error(f"{path}: short line for row {line['row']}")
        sampled = SAMPLED.fullmatch(line["where"])
        if sampled:
            points.add((sampled["point"], int(sampled["count"])))
        found.setdefault(line["row"], []).append((line["where"], line["value"]))
    if len(points) != 1:
        raise Mc400Error(f"{path} holds {'no sampled row' if not points else 'samples at more than one point'}: "
                         "a run of one point with --samples is needed")
    (point, count), = points
    at_point = {}
    for row, lines in found.items():
        for where, value in lines:
            if where == point or where.startswith(point + ", "):
                if row in at_point:
                    raise Mc400Error(f"{path} holds row {row} twice at {point}")
                at_point[row] = (where, number(value, f"row {row} of {path}"))
    return point, count, at_point


def folder_of(point, seed):
    """signoff's run folder of one sample, named from the point as its label."""
    return re.sub(r"[^\w.+-]", "_", f"{point} sample {seed}")


def sample(log, figures):
    """{figure: value} of one run's log, each figure printed once (or each time the same)."""
    printed = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and match[1].lower() in figures:
            printed.setdefault(match[1].lower(), []).append(match[2])
    values = {}
    for figure in figures:
        if figure not in printed:
            raise Mc400Error(f"{log} prints no {figure}")
        numbers = {number(text, f"{figure} in {log}") for text in printed[figure]}
        if len(numbers) > 1:
            raise Mc400Error(f"{log} prints {figure} {len(printed[figure])} times with different values")
        values[figure], = numbers
    return values


def samples(values, point, count, figures):
    """The figures of seeds 1 to count, in seed order."""
    runs = values.parent / BENCH
    found = []
    for seed in range(1, count + 1):
        log = runs / folder_of(point, seed) / "run.log"
        if not log.is_file():
            raise Mc400Error(f"fewer samples than asked for: no run of seed {seed} ({log})")
        found.append(sample(log, figures))
    return found


# FIGURES
@dataclass
class Judged:
    row: Row
    met: int = None
    worst: float = None
    worst_seed: int = None
    value: float = None
    least: float = None
    greatest: float = None


def analyse(rows, found, at_point):
    """Each measured row judged over the samples: per sample for a plain row, by its statistic otherwise."""
    judged = []
    for name in sorted(at_point, key=list(rows).index):
        row = rows[name]
        numbers = [values[row.figure] for values in found]
        if row.statistic == "worst":
            one = Judged(row)
            one.least, one.greatest = min(numbers), max(numbers)
            if row.limited:
                one.met = sum(map(row.meets, numbers))
                index = min(range(len(numbers)), key=lambda index: (row.margin(numbers[index]), index))
                one.worst, one.worst_seed = numbers[index], index + 1
            judged.append(one)
            continue
        mean, sigma = statistics.fmean(numbers), statistics.stdev(numbers)
        value = {"mean": mean, "sigma": sigma, "sigma/mean": sigma / abs(mean) if mean else math.inf}.get(row.statistic)
        if value is None:
            raise Mc400Error(f"row {name} takes statistic {row.statistic}, which this script does not compute")
        recorded = at_point[name][1]
        if not math.isclose(value, recorded, rel_tol=1e-6, abs_tol=1e-12):
            raise Mc400Error(f"row {name} reads {recorded:.6g} in values.csv but the samples give {value:.6g}")
        judged.append(Judged(row, value=value))
    return judged


def figures(values, config, root, asked):
    """Everything that the table and the histogram show."""
    rows = specification(config, root)
    point, count, at_point = summary(values)
    if count < asked:
        raise Mc400Error(f"fewer samples than asked for: {values} holds {count}, {asked} asked for")
    if count > asked:
        raise Mc400Error(f"{values} holds {count} samples, {asked} asked for")
    measured = {name: value for name, value in at_point.items() if name in rows}
    sigma_rows = [name for name in measured if rows[name].statistic == "sigma"]
    if len(sigma_rows) != 1:
        raise Mc400Error(f"{values} holds {len(sigma_rows)} sigma rows of the {BENCH} bench, not one")
    spread = rows[sigma_rows[0]]
    needed = sorted({rows[name].figure for name in measured} | {spread.figure})
    found = samples(values, point, count, needed)
    judged = analyse(rows, found, measured)
    dveb = [values_of[spread.figure] for values_of in found]
    plain = [one.row for one in judged if one.row.statistic == "worst" and one.row.limited]
    every = sum(all(row.meets(values_of[row.figure]) for row in plain) for values_of in found)
    mean, sigma = statistics.fmean(dveb), statistics.stdev(dveb)
    first = statistics.stdev(dveb[:FIRST_SEEDS]) if count > FIRST_SEEDS else None
    return dict(point=point, count=count, spread=spread, dveb=dveb, mean=mean, sigma=sigma, first=first,
                judged=judged, every=every, plain=[row.name for row in plain])


def table(found):
    """The short table that make mc400 prints."""
    unit = found["spread"].unit
    count = found["count"]
    lines = [f"{BENCH} at {found['point']}, {count} samples (seeds 1 to {count})",
             f"sampled dVEB ({found['spread'].figure}): mean {found['mean']:.4f} {unit}, sigma {found['sigma']:.4f} {unit}, "
             f"3 sigma {3 * found['sigma']:.4f} {unit}, about the mean {min(found['dveb']) - found['mean']:+.4f} to "
             f"{max(found['dveb']) - found['mean']:+.4f} {unit}",
             f"scatter of a sigma from {count} samples: 1/sqrt(2*{count - 1}) = {100 / math.sqrt(2 * (count - 1)):.1f} %"]
    if found["first"] is not None:
        lines.append(f"sigma of seeds 1 to {FIRST_SEEDS}: {found['first']:.4f} {unit}")
    lines += ["", f"{'row':<26} {'limit':<28} {'met':>9} {'yield':>7}  {'worst':>12}  {'seed':>5}"]
    for one in found["judged"]:
        row = one.row
        limit = f"{row.limit()} {row.unit}".strip() if row.limited else "no limit"
        if row.statistic != "worst":
            verdict = "met" if row.meets(one.value) else "NOT MET"
            lines.append(f"{row.name + ' (' + row.statistic + ')':<26} {limit:<28} {verdict:>9} {'':>7}  {one.value:>12.5g}")
        elif row.limited:
            lines.append(f"{row.name:<26} {limit:<28} {f'{one.met}/{count}':>9} {one.met / count:>7.4f}  {one.worst:>12.5g}  {one.worst_seed:>5}")
        else:
            lines.append(f"{row.name:<26} {limit:<28} {'':>9} {'':>7}  {one.least:.5g} to {one.greatest:.5g}")
    every = found["every"]
    lines.append(f"{'every row with a limit':<26} {'':<28} {f'{every}/{count}':>9} {every / count:>7.4f}")
    lines.append("worst: the sample nearest its row's limit or furthest past it, the first seed of equal ones; "
                 "a row without a limit shows its range")
    return "\n".join(lines)


# DRAWING
def readable(point):
    """tt temp=27.0 vdd=2.5 as tt, 27 °C, 2.5 V."""
    words = point.split()
    units = {"temp": "°C", "vdd": "V"}
    parts = [words[0]]
    for word in words[1:]:
        name, _, value = word.partition("=")
        if name not in units:
            return point
        parts.append(f"{float(value):g} {units[name]}")
    return ", ".join(parts)


def draw(found, run, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    mean, sigma, unit = found["mean"], found["sigma"], "°C"
    offsets = [value - mean for value in found["dveb"]]
    spread = found["spread"]
    figure, axes = pyplot.subplots(figsize=(7, 3.8), dpi=100)
    reach = max(3.5 * sigma, max(map(abs, offsets)) * 1.05, 3.15 * spread.greatest if spread.greatest else 0)
    width = sigma / 5
    edges = [width * (index - 0.5) for index in range(-math.ceil(reach / width), math.ceil(reach / width) + 2)]
    axes.hist(offsets, bins=edges, color="#9db4d8", edgecolor="#1f4fb4", linewidth=0.5, label=f"{found['count']} samples")
    curve = [edges[0] + (edges[-1] - edges[0]) * index / 400 for index in range(401)]
    scale = found["count"] * width / (sigma * math.sqrt(2 * math.pi))
    axes.plot(curve, [scale * math.exp(-0.5 * (x / sigma) ** 2) for x in curve], color="#1f4fb4", linewidth=1,
              label="normal of the same σ")
    for side in (-1, 1):
        axes.axvline(side * sigma, color="#000000", linestyle="--", linewidth=1, label=f"±σ = ±{sigma:.3f} {unit}" if side > 0 else None)
        axes.axvline(side * 3 * sigma, color="#000000", linestyle=":", linewidth=1, label=f"±3σ = ±{3 * sigma:.3f} {unit}" if side > 0 else None)
        if spread.greatest:
            axes.axvline(side * 3 * spread.greatest, color="#c0392b", linestyle="-", linewidth=1,
                         label=f"±3 × {spread.greatest:g} {unit}, the {spread.name} limit" if side > 0 else None)
    axes.set(xlabel=f"Sampled ΔVEB about its mean of {mean:.2f} {unit}, in degrees (°C)", ylabel="Samples",
             title=f"Sampled ΔVEB of the extracted front end, {readable(found['point'])}", xlim=(-reach, reach))
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(color="#dddddd", linewidth=0.5)
    figure.tight_layout()
    partial = output.with_name(output.name + ".partial")
    figure.savefig(partial, format="png", metadata={"Comment": f"Generated by doc/mc400.py from the samples of {run}"})
    pyplot.close(figure)
    partial.replace(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of the signoff sim run")
    parser.add_argument("output", type=Path, help="the PNG file to write")
    parser.add_argument("--samples", type=int, required=True, help="the number of samples asked for")
    parser.add_argument("--config", type=Path, default=Path("signoff/magpie.toml"), help="the signoff configuration, from the project's root")
    parser.add_argument("--run", required=True, help="the run that made the values, named in the output")
    arguments = parser.parse_args()
    try:
        if arguments.samples < 2:
            raise Mc400Error("--samples must be 2 or more")
        found = figures(arguments.values, arguments.config, Path("."), arguments.samples)
    except (OSError, Mc400Error) as error:
        print(f"mc400: error: {error}", file=sys.stderr)
        return 2
    print(f"{arguments.run}: " + table(found))
    draw(found, arguments.run, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
