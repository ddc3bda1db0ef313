"""Generates the datasheet's plots in doc/ from the run folders of `make datasheet`."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import rawfile  # noqa: E402
from model import cascade  # noqa: E402
from model.stage import ModelError, Stage  # noqa: E402

CORNERS = ["tt", "slow", "fast", "cold_high"]
CODES = 8
STAGES = 5
BAND = (1.5e9, 1.7e9)
LEVEL_RANGE_MVPP = (50, 1000)
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red", "cold_high": "tab:purple"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DatasheetError(RuntimeError):
    pass


# run folders

def run_folder(folders, bench, corner):
    """The first spec/BENCH/CORNER folder among the run folders."""
    for folder in folders:
        found = folder / "spec" / bench / corner
        if found.is_dir():
            return found
    raise DatasheetError(f"no run of {bench} at {corner} in {', '.join(map(str, folders))}")


def read_figures(path):
    """The `name = value` lines of a testbench log."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def figure(figures, name, where):
    """One figure, which must be there and finite, because a missing figure must never be drawn as zero."""
    if name not in figures:
        raise DatasheetError(f"{where} has no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise DatasheetError(f"{where} gives {name} = {value}")
    return value


def bench_figures(folders, bench, corner, log="post.log"):
    path = run_folder(folders, bench, corner) / log
    return read_figures(path), path


def per_code(folders, bench, corner, pattern):
    figures, path = bench_figures(folders, bench, corner)
    return [figure(figures, pattern.format(code=code), path) for code in range(CODES)]


def level_points(folders, corner="tt"):
    """Measured output level and HD3 of every level that hd_levels ran, in rising level."""
    figures, path = bench_figures(folders, "hd_levels", corner)
    names = sorted(int(match.group(1)) for match in map(re.compile(r"hd3_(\d+)mvpp_dbc$").match, figures) if match)
    if not names:
        raise DatasheetError(f"{path} has no hd3_*mvpp_dbc figures")
    return [(figure(figures, f"output_{name}mvpp_mvpp", path), figure(figures, f"hd3_{name}mvpp_dbc", path)) for name in names]


# the model

class Model:
    def __init__(self, path, corner):
        try:
            data = json.loads(path.read_text())
        except OSError as error:
            raise DatasheetError(f"{path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: not JSON ({error})") from None
        try:
            if data["corner"] != corner:
                raise DatasheetError(f"{path} is for corner {data['corner']!r}, not {corner}")
            self.tone, self.output_peak, self.source_ohms = float(data["tone"]), float(data["output_peak"]), float(data["source_ohms"])
            if len(data["chains"]) != CODES or any(len(stages) != STAGES for stages in data["chains"]):
                raise DatasheetError(f"{path}: the model needs {CODES} codes of {STAGES} stages")
            self.chains = [[Stage(stage["name"], stage["frequency"], np.asarray(stage["response_re"]) + 1j * np.asarray(stage["response_im"]),
                                  complex(*stage["cubic"]), stage["noise"], stage["input_unit"], stage["output_unit"])
                            for stage in stages] for stages in data["chains"]]
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: garbled model ({type(error).__name__}: {error})") from None
        self.top = self.chains[-1]

    @classmethod
    def of_run(cls, folders, corner="tt"):
        return cls(run_folder(folders, "model", corner) / "model.json", corner)

    def gains_db(self):
        return [20 * math.log10(abs(cascade.gain(stages, self.tone))) for stages in self.chains]

    def noise_figures_db(self):
        return [cascade.noise_figure_db(stages, self.tone, self.source_ohms) for stages in self.chains]

    def hd3_dbc(self, output_mvpp):
        return [cascade.hd3_dbc(self.top, self.tone, level / 2e3) for level in output_mvpp]

    def group_delay_ps(self):
        grid = self.top[0].frequency
        band = grid[(grid >= BAND[0]) & (grid <= BAND[1])]
        return band, cascade.group_delay(self.top, band) * 1e12


def chain_group_delay_ps(folders, corner="tt"):
    """Group delay at the top code from the codes testbench's own sweep."""
    path = run_folder(folders, "codes", corner) / "codes.raw"
    plots = [plot for plot in rawfile.read(path) if plot.name.lower().startswith("ac")]
    if len(plots) != CODES:
        raise DatasheetError(f"{path}: {len(plots)} AC plots, {CODES} expected")
    top = plots[-1]
    frequency = np.real(top.scale)
    response = top["v(outp)"] - top["v(outn)"]
    return frequency, -np.gradient(np.unwrap(np.angle(response)), 2 * np.pi * frequency) * 1e12


# plots

def new_plot(ylabel, xlabel):
    figure_, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return figure_, axes


def finish(figure_, axes):
    axes.legend(fontsize=8)
    figure_.tight_layout()
    return figure_


def code_plot(folders, bench, figure, model_values, ylabel):
    """A figure against code at every corner, with the model's at tt."""
    figure_, axes = new_plot(ylabel, "gain code")
    codes = np.arange(CODES)
    for corner in CORNERS:
        axes.plot(codes, per_code(folders, bench, corner, figure), "o-", color=COLOURS[corner], label=f"{corner}, extracted")
    axes.plot(codes, model_values, "x", color="black", markersize=9, label="tt, model")
    return finish(figure_, axes)


def gain_plot(folders, model):
    return code_plot(folders, "codes", "gain_code{code}_db", model.gains_db(), "gain at 1.6 GHz (dB)")


def hd3_plot(folders, model):
    figure_, axes = new_plot("HD3 (dBc)", "differential output level (mVpp)")
    levels = np.geomspace(*LEVEL_RANGE_MVPP, 200)
    axes.semilogx(levels, model.hd3_dbc(levels), "-", color="black", label="tt, model")
    measured = np.array(level_points(folders))
    axes.semilogx(measured[:, 0], measured[:, 1], "o", color=COLOURS["tt"], label="tt, extracted")
    axes.set_xticks([50, 100, 200, 400, 1000], ["50", "100", "200", "400", "1000"])
    return finish(figure_, axes)


def noise_plot(folders, model):
    return code_plot(folders, "noise", "nf_code{code}_db", model.noise_figures_db(), "noise figure at 1.6 GHz (dB)")


def delay_plot(folders, model):
    figure_, axes = new_plot("group delay, top code (ps)", "frequency (GHz)")
    frequency, delay = model.group_delay_ps()
    axes.plot(frequency / 1e9, delay, "-", color="black", label="tt, model")
    frequency, delay = chain_group_delay_ps(folders)
    axes.plot(frequency / 1e9, delay, "o-", color=COLOURS["tt"], markersize=4, label="tt, extracted")
    return finish(figure_, axes)


PLOTS = {"gain_codes": gain_plot, "hd3_level": hd3_plot, "noise_figure": noise_plot, "group_delay": delay_plot}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="run folders of signoff sim")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    arguments = parser.parse_args(argv)
    try:
        for folder in arguments.runs:
            if not (folder / "spec").is_dir():
                raise DatasheetError(f"{folder} is not a run folder of signoff sim (it has no spec/)")
        model = Model.of_run(arguments.runs)
        # every figure is read before any PNG is written, so a failed run leaves the old set whole
        drawn = {name: plot(arguments.runs, model) for name, plot in PLOTS.items()}
    except (DatasheetError, ModelError, rawfile.RawFileError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, figure_ in drawn.items():
        figure_.savefig(arguments.out / f"{name}.png")
        print(f"wrote {arguments.out / name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
