"""HD2 over the mismatch seeds of one corner of a signoff run of the hd testbench."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from .harmonics import MeasurementError

BENCH = "hd"
FIGURE = "hd2_dbc"
ROW = "hd2_mismatch"
CSV_COLUMNS = ["row", "where", "value", "unit", "netlist"]
# values.csv and post.log both print six significant digits
AGREEMENT_DB = 1e-3


def sample_folders(folder, corner, bench=BENCH):
    """{seed: run folder} of every sample of the corner, failed ones too."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise MeasurementError(f"{runs} is not a folder")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {int(match.group(1)): path for path in runs.iterdir()
             if path.is_dir() and (match := pattern.fullmatch(path.name))}
    if not found:
        raise MeasurementError(f"{runs} holds no sample of corner {corner}")
    return dict(sorted(found.items()))


def figure_of(post_log, name=FIGURE):
    """The figure printed under the name in a post log, or None where the run left none."""
    path = Path(post_log)
    if not path.is_file():
        return None
    values = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split("=")
        if len(words) < 2 or words[0].strip() != name:
            continue
        try:
            value = float(words[1].strip()) if len(words) == 2 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: unreadable line '{line.strip()}'")
        values.append(value)
    if len(values) > 1:
        raise MeasurementError(f"{path}: {name} printed {len(values)} times")
    return values[0] if values else None


def csv_values(path, corner, row=ROW):
    """{seed: value or None} of the row's samples at the corner in signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with open(path, newline="", errors="replace") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != CSV_COLUMNS:
        raise MeasurementError(f"{path}: header is not {','.join(CSV_COLUMNS)}")
    where = re.compile(rf"{re.escape(corner)} sample (\d+)")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(CSV_COLUMNS):
            raise MeasurementError(f"{path}, line {number}: {len(line)} fields")
        if line[0] != row or not (match := where.fullmatch(line[1])):
            continue
        try:
            value = float(line[2])
        except ValueError:
            value = math.nan
        found[int(match.group(1))] = value if math.isfinite(value) else None
    return found


def seed_figures(folder, corner, bench=BENCH, figure=FIGURE, row=ROW):
    """{seed: HD2 in dBc or None} from each sample's post log, checked against values.csv."""
    folders = sample_folders(folder, corner, bench)
    figures = {seed: figure_of(path / "post.log", figure) for seed, path in folders.items()}
    recorded = csv_values(Path(folder) / "spec" / "values.csv", corner, row)
    strays = sorted(set(recorded) - set(figures))
    if strays:
        raise MeasurementError(f"values.csv has seeds {strays} of {corner} with no run folder")
    for seed, value in figures.items():
        other = recorded.get(seed)
        if value is None and other is None:
            continue
        if value is None or other is None or abs(value - other) > AGREEMENT_DB:
            raise MeasurementError(f"seed {seed}: post.log gives {value}, values.csv {other}")
    return figures


def rms_dbc(values_dbc):
    """The rms of the amplitudes, in dBc: 20 log10 sqrt(mean(10^(x/10)))."""
    values = np.asarray(values_dbc, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("need one or more finite values")
    return float(10 * np.log10(np.mean(10 ** (values / 10))))


def worst_seeds(figures, count=3):
    """[(seed, value)] of the largest values, the largest first and the lower seed first on a tie."""
    known = [(seed, value) for seed, value in figures.items() if value is not None]
    return sorted(known, key=lambda item: (-item[1], item[0]))[:count]


def summary(figures):
    known = {seed: value for seed, value in figures.items() if value is not None}
    if not known:
        raise MeasurementError("no seed has a figure")
    values = list(known.values())
    worst = worst_seeds(known)
    return {"seeds": len(figures), "failed": sorted(set(figures) - set(known)), "rms_dbc": rms_dbc(values),
            "median_dbc": float(np.median(values)), "worst_dbc": worst[0][1], "worst_seed": worst[0][0],
            "worst": worst}


def report(result, corner):
    failed = " ".join(str(seed) for seed in result["failed"]) or "none"
    worst = ", ".join(f"{seed} ({value:.2f} dBc)" for seed, value in result["worst"])
    return "\n".join([f"corner = {corner}", f"seeds = {result['seeds']}", f"failed = {len(result['failed'])}",
                      f"failed_seeds = {failed}", f"hd2_rms_dbc = {result['rms_dbc']:.2f}",
                      f"hd2_median_dbc = {result['median_dbc']:.2f}", f"hd2_worst_dbc = {result['worst_dbc']:.2f}",
                      f"worst_seed = {result['worst_seed']}", f"worst_seeds = {worst}"])


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m measure.spread",
                                     description="HD2 over the mismatch seeds of a signoff run of the hd testbench")
    parser.add_argument("folder", type=Path, help="the run folder given to signoff sim --out")
    parser.add_argument("--corner", required=True)
    arguments = parser.parse_args(argv)
    try:
        result = summary(seed_figures(arguments.folder, arguments.corner))
    except MeasurementError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(report(result, arguments.corner))
    # a seed without a figure is a failed run, so the figures above stand but the check does not pass
    return 1 if result["failed"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
