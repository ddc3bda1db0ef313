"""emblin model testbench: stage fits from the probed chain, their cascade, and the transistor chain beside them."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import harmonics, noise, post, rawfile  # noqa: E402
from measure.harmonics import MeasurementError  # noqa: E402
from model import cascade, fit  # noqa: E402
from model.stage import ModelError  # noqa: E402

TONE = 1.6e9
# cycles of the tone in the fit deck's transients
FIT_CYCLES = 4
OUTPUT_PEAK = 0.2
BAND = (1.5e9, 1.7e9)
IM3_STEP = 20e6
# tone pairs of the transistor two-tone run, 100 MHz apart so that 10 ns holds whole cycles of every product
PAIRS = [(1.5e9, 1.6e9), (1.6e9, 1.7e9)]
SOURCE_OHMS = 200.0
CODES = 8
TOP = CODES - 1

# stage, input and output unit, top-level instances that hold its devices
STAGES = [("ef_in", "V", "V", ["xin"]), ("gm", "V", "A", ["xgm"]), ("gain_fixed", "A", "A", ["xgf"]),
          ("vga", "A", "A", ["xvga"]), ("ef_out", "A", "V", ["xcascode", "xout"])]
# the other noisy instances of the deck, whose noise no stage carries
OTHERS = {"bias": ["xbias"], "quantiser": ["xload"]}


class SimulationError(RuntimeError):
    pass


def ports(plot):
    """The differential signal at the six ports: source EMF, ef_in out, gm out, core out, vga out, chain out."""
    def pair(plus, minus):
        return plot[plus] - plot[minus]
    return [pair("v(srcp)", "v(srcn)"), pair("v(buf_p)", "v(buf_n)"), pair("i(vprobe3p)", "i(vprobe3n)"),
            pair("i(vprobe4p)", "i(vprobe4n)"), pair("i(vprobe5p)", "i(vprobe5n)"), pair("v(outp)", "v(outn)")]


# decks

def inline(path):
    """The deck's lines with every relative .include put in its place."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            lines += inline((path.parent / match.group(1)).resolve())
        else:
            lines.append(line)
    return lines


# A singular matrix that gmin stepping recovers from is only a warning, so it is not among these.
ERRORS = re.compile(r"^\s*(error|fatal)\b|interrupted due to error|timestep too small|no such command|is not a valid|"
                    r"undefined parameter|unable to open|too (few|many) parameters", re.IGNORECASE | re.MULTILINE)


def simulate(deck, folder, header, netlist):
    """Runs one of the project's decks in its own folder, with the corner's header and cells.

    signoff's own .spiceinit (one thread, the kit's OSDI models) reaches ngspice through SPICE_USERINIT_DIR.
    """
    folder.mkdir(parents=True, exist_ok=True)
    lines = inline(ROOT / "benches" / deck)
    (folder / "run.sp").write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n")
    cells = folder / "cells.spice"
    if not cells.exists():
        cells.symlink_to(netlist)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{deck}: ngspice {'exit ' + str(done.returncode) if done.returncode else found.group(0)}, see {folder / 'run.log'}")
    return folder


# stage fits

def fit_stages(folder):
    """The five stages at every code: responses and noise per code, cubics from the top code's transient
    and in-band cubics from its compression at twice the amplitude, and the harmonics at every port of
    that second transient."""
    sweeps = post.plots_named(folder / "model_ac.raw", "AC", CODES)
    noises = post.plots_named(folder / "model_noise.raw", "Noise Spectral", CODES)
    transients = post.plots_named(folder / "model_tran.raw", "Transient", 2)
    devices = noise.listed_devices(folder / "model_devices.txt")
    tones, high_tones = ([post.tone_amplitudes(plot, signal, cycles=FIT_CYCLES) for signal in ports(plot)] for plot in transients)
    level_ratio = abs(high_tones[-1][0] / tones[-1][0])
    band_cubics = [fit.band_cubic(tones[index][0], tones[index + 1][0], high_tones[index][0], high_tones[index + 1][0])
                   for index in range(len(STAGES))]
    if not check_levels(tones[-1][0], high_tones[-1][0]):
        high_tones = None

    chains, shares = [], []
    for code, (sweep, noise_plot) in enumerate(zip(sweeps, noises)):
        frequency = np.real(sweep.scale)
        signals = ports(sweep)
        output = signals[-1]
        totals = noise.device_totals(noise_plot, devices)
        groups = noise.by_instance(totals, {name: instances for name, _, _, instances in STAGES} | OTHERS)
        noise_frequency = np.real(noise_plot.scale)
        stages = []
        for index, (name, input_unit, output_unit, _) in enumerate(STAGES):
            to_output = post.at_frequency(frequency, output / signals[index])
            density = np.interp(TONE, noise_frequency, groups[name])
            stages.append(fit.stage(name, frequency, signals[index], signals[index + 1],
                                    tones[index] if code == TOP else None, tones[index + 1], TONE,
                                    fit.input_noise(density, to_output), input_unit, output_unit))
        chains.append(stages)
        whole = np.interp(TONE, noise_frequency, np.abs(np.real(noise_plot["onoise_spectrum"])))
        shares.append({group: float((np.interp(TONE, noise_frequency, density) / whole) ** 2) for group, density in groups.items()})

    # the cubics come from the top code alone
    for stage, band in zip(chains[TOP], band_cubics):
        stage.band_cubic = band
    for stages in chains[:TOP]:
        for stage, top in zip(stages, chains[TOP]):
            stage.cubic, stage.band_cubic = top.cubic, top.band_cubic
    return chains, shares, high_tones, level_ratio


def check_levels(output, high_output):
    """The fitting run must give 400 mVpp within 2 %; True when the second run gives twice that within 2 %.

    A chain that compresses at twice the level (a faulty cell) is a result, not a failed run, so a second
    run off its level only leaves the sign check out, and the testbench prints that it did. The in-band
    cubics still come from that run, and then carry the chain's higher orders as well.
    """
    if abs(abs(output) / OUTPUT_PEAK - 1) > 0.02:
        raise MeasurementError(f"the fitting run's output is {2e3 * abs(output):.1f} mVpp, not 400 mVpp")
    return bool(abs(abs(high_output / output) / 2 - 1) <= 0.02)


def sign_checks(stages, high_tones):
    """How many fitted cubics the third harmonic at twice the amplitude agrees with, of those above -100 dBc.

    Agreement is a positive projection of the cubic fitted at twice the amplitude on the one fitted at
    400 mVpp (their phases less than 90 degrees apart).
    """
    # The compression of the fundamental is not compared. It follows the in-band kernel, which a filter
    # ahead of a stage's nonlinearity turns by 3 arg G(f) - arg G(3f) from the third-harmonic kernel, so
    # a right cubic can fail it (notes "model: the sign check of ef_out").
    terms = cascade.hd3_terms(stages, TONE, OUTPUT_PEAK)
    agreeing, checked = 0, 0
    for index, (stage, term) in enumerate(zip(stages, terms)):
        if abs(term) < 1e-5:
            continue
        high = fit.cubic(high_tones[index], high_tones[index + 1], stage.at(3 * TONE))
        checked += 1
        agreeing += int((high * np.conj(stage.cubic)).real > 0)
    return agreeing, checked


# figures

def model_figures(chains):
    top = chains[TOP]
    im3, pair = cascade.im3_band(top, *BAND, IM3_STEP, OUTPUT_PEAK)
    gains = [20 * np.log10(abs(cascade.gain(stages, TONE))) for stages in chains]
    figures = {"hd3_dbc": cascade.hd3_dbc(top, TONE, OUTPUT_PEAK), "im3_dbc": im3,
               "im3_f1_ghz": pair[0] / 1e9, "im3_f2_ghz": pair[1] / 1e9,
               "gain_db": gains[TOP], "span_db": gains[TOP] - gains[0],
               "nf_db": max(cascade.noise_figure_db(stages, TONE, SOURCE_OHMS) for stages in chains),
               "gd_ps": float(np.interp(TONE, *_delay(top))) * 1e12,
               "gd_ripple_ps": cascade.group_delay_ripple(top, *BAND) * 1e12}
    for stage, term in zip(top, cascade.hd3_terms(top, TONE, OUTPUT_PEAK)):
        figures[f"hd3_{stage.name}_dbc"] = 20 * np.log10(max(abs(term), 1e-30))
    return figures


def _delay(stages):
    grid = stages[0].frequency
    band = grid[(grid >= BAND[0]) & (grid <= BAND[1])]
    return band, cascade.group_delay(stages, band)


def delay_of(frequency, response):
    """Group delay at every point of a sweep, from the unwrapped phase."""
    return -np.gradient(np.unwrap(np.angle(response)), 2 * np.pi * frequency)


def transistor_figures(run, header, netlist):
    """The chain with the drawn core: HD3 as the hd testbench, gain and group delay as codes, noise figure as noise."""
    figures = {}
    hd = post.hd(simulate("hd.sp", run / "hd", header, netlist))
    figures |= {"chain_hd3_dbc": hd["hd3_dbc"], "chain_output_mvpp": hd["output_mvpp"]}

    folder = simulate("codes.sp", run / "codes", header, netlist)
    codes = post.codes(folder)
    top = post.plots_named(folder / "codes.raw", "AC", CODES)[TOP]
    band, delay = np.real(top.scale), delay_of(np.real(top.scale), post.differential(top))
    figures |= {"chain_gain_db": codes["gain_code7_db"], "chain_span_db": codes["span_db"], "chain_gd_ps": float(np.interp(TONE, band, delay)) * 1e12,
                "chain_gd_ripple_ps": float(np.max(delay) - np.min(delay)) * 1e12}

    figures["chain_nf_db"] = post.noise(simulate("noise.sp", run / "noise", header, netlist))["nf_db"]
    return figures, codes


def chain_im3(folder):
    """IM3 of the transistor chain at every pair of the two-tone deck, each tone within 2 % of 100 mV peak."""
    levels = []
    for (first, second), plot in zip(PAIRS, post.plots_named(folder / "twotone.raw", "Transient", len(PAIRS))):
        amplitudes = harmonics.two_tone(np.real(plot.scale), np.real(post.differential(plot)), first, second)
        for frequency, tone in zip((first, second), amplitudes[:2]):
            if abs(abs(tone) / (OUTPUT_PEAK / 2) - 1) > 0.02:
                raise MeasurementError(f"the tone at {frequency / 1e9:g} GHz is {1e3 * abs(tone):.1f} mV peak, not 100 mV")
        levels.append(harmonics.im3_dbc(amplitudes))
    return levels


def im3_comparison(top, chain_levels):
    """The model's IM3 beside the chain's at every pair, the model's less the chain's, and the largest magnitude of that."""
    if len(chain_levels) != len(PAIRS):
        raise MeasurementError(f"{len(chain_levels)} two-tone levels for {len(PAIRS)} pairs")
    figures, differences = {}, []
    for (first, second), chain in zip(PAIRS, chain_levels):
        model = cascade.im3_dbc(top, first, second, OUTPUT_PEAK)
        name = f"im3_{first / 1e6:.0f}_{second / 1e6:.0f}"
        figures |= {f"chain_{name}_dbc": chain, f"{name}_dbc": model, f"{name}_difference_db": model - chain}
        differences.append(model - chain)
    figures["im3_error_db"] = max(abs(difference) for difference in differences)
    return figures


def save(path, chains, shares, figures, codes):
    """Everything the datasheet draws: every stage at every code, the noise shares and the figures."""
    def stage(fitted):
        return {"name": fitted.name, "input_unit": fitted.input_unit, "output_unit": fitted.output_unit,
                "frequency": fitted.frequency.tolist(), "response_re": fitted.response.real.tolist(),
                "response_im": fitted.response.imag.tolist(), "cubic": [fitted.cubic.real, fitted.cubic.imag],
                "band_cubic": [fitted.in_band.real, fitted.in_band.imag],
                "noise": fitted.noise}
    path.write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""), "tone": TONE, "output_peak": OUTPUT_PEAK,
                                "source_ohms": SOURCE_OHMS, "chains": [[stage(fitted) for fitted in stages] for stages in chains],
                                "noise_shares": shares, "figures": figures,
                                "chain_gain_code_db": [codes[f"gain_code{code}_db"] for code in range(CODES)]}))


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR") if name not in os.environ]
    if missing:
        print(f"model: {', '.join(missing)} not set; the testbench runs under signoff", file=sys.stderr)
        return 2
    run = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        chains, shares, high_tones, level_ratio = fit_stages(simulate("model.sp", run / "fit", header, netlist))
        figures = model_figures(chains)
        # no sign check when the second run missed twice the level: 0 checked, and its level printed
        figures["second_run_level_ratio"] = level_ratio
        figures["cubic_signs_agreeing"], figures["cubic_signs_checked"] = (0, 0) if high_tones is None else sign_checks(chains[TOP], high_tones)
        chain, codes = transistor_figures(run, header, netlist)
        # The two-tone run is at tt only, where the model's IM3 is held to the transistors within 1 dB, a
        # target of our own. It costs about 100 s of CPU time, which the other three corners are spared.
        if os.environ.get("SIGNOFF_CORNER") == "tt":
            chain |= im3_comparison(chains[TOP], chain_im3(simulate("twotone.sp", run / "twotone", header, netlist)))
    except (SimulationError, MeasurementError, ModelError, rawfile.RawFileError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures["hd3_error_db"] = abs(figures["hd3_dbc"] - chain["chain_hd3_dbc"])
    figures |= chain
    save(run / "model.json", chains, shares, figures, codes)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
