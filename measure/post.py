"""Post steps of the testbenches: read what a deck wrote in its run folder and print its figures."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import harmonics, netlist, picks, rawfile, settling
from .harmonics import MeasurementError

TONE = 1.6e9
BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 200.0
OUTPUT_PEAK = 0.2


def differential(plot, plus="v(outp)", minus="v(outn)"):
    return plot[plus] - plot[minus]


def at_frequency(frequency, values, wanted=TONE):
    frequency = np.real(frequency)
    if not frequency[0] <= wanted <= frequency[-1]:
        raise MeasurementError(f"{wanted:g} Hz is outside the sweep {frequency[0]:g} to {frequency[-1]:g}")
    return np.interp(wanted, frequency, np.real(values)) + 1j * np.interp(wanted, frequency, np.imag(values))


def group_delay(frequency, response, wanted=TONE):
    """-d(phase)/d(omega) at the wanted frequency, from the unwrapped phase."""
    frequency = np.real(frequency)
    phase = np.unwrap(np.angle(response))
    delay = -np.gradient(phase, 2 * np.pi * frequency)
    return float(np.interp(wanted, frequency, delay))


def plots_named(path, name, count):
    plots = [plot for plot in rawfile.read(path) if plot.name.lower().startswith(name.lower())]
    if len(plots) != count:
        raise MeasurementError(f"{path}: {len(plots)} {name} plots, {count} expected")
    return plots


def codes(folder):
    gains, delays = [], []
    for plot in plots_named(folder / "codes.raw", "AC", 8):
        response = differential(plot)
        gains.append(20 * np.log10(abs(at_frequency(plot.scale, response))))
        delays.append(group_delay(plot.scale, response) * 1e12)
    worst_delay, _ = picks.largest(delays)
    figures = {"span_db": picks.span_db(gains), "min_step_db": picks.min_step_db(gains), "gd_max_ps": worst_delay}
    return figures | {f"gain_code{code}_db": gain for code, gain in enumerate(gains)}


def noise_figure_db(input_noise):
    """NF from the input-referred density (V/sqrt(Hz)) at one side of the source, whose EMF is twice it.

    The source resistors are noiseless in the deck, so the whole density is added noise. Referred to the
    differential EMF it is 4 times as large, against 4 k T0 200 ohm of source noise.
    """
    added = 4 * abs(input_noise) ** 2
    return 10 * np.log10(1 + added / (4 * BOLTZMANN * T0 * SOURCE_OHMS))


def noise(folder):
    figures = []
    for plot in plots_named(folder / "noise.raw", "Noise Spectral", 8):
        figures.append(noise_figure_db(at_frequency(plot.scale, plot["inoise_spectrum"]).real))
    worst, code = picks.largest(figures)
    return {"nf_db": worst, "nf_worst_code": code} | {f"nf_code{index}_db": value for index, value in enumerate(figures)}


STACK = "xdut.xstack"


def _terminals(folder):
    texts = netlist.read_texts(folder / "run.sp", folder / "cells.spice")
    return netlist.npn_terminals(texts, "xdut")


def _junctions(folder):
    texts = netlist.read_texts(folder / "run.sp", folder / "cells.spice")
    return netlist.npn_junctions(texts, "xdut")


def _lv_mos(folder):
    texts = netlist.read_texts(folder / "run.sp", folder / "cells.spice")
    return netlist.lv_mos_terminals(texts, "xdut")


def largest_vce(plots, terminals):
    """Largest collector-emitter voltage over every device and every point of every plot."""
    worst = -np.inf
    for plot in plots:
        for _, collector, emitter in terminals:
            worst = max(worst, float(np.max(_node(plot, collector) - _node(plot, emitter))))
    return worst


def smallest_vcb(plots, junctions):
    """Smallest collector-base voltage over every device and every point; negative is forward bias."""
    worst = np.inf
    for plot in plots:
        for _, collector, base, _ in junctions:
            worst = min(worst, float(np.min(_node(plot, collector) - _node(plot, base))))
    return worst


def largest_mos_voltages(plots, terminals):
    """Largest abs(Vds) and abs(Vgs) over every device and every point, for NMOS and PMOS alike."""
    drain_source, gate_source = -np.inf, -np.inf
    for plot in plots:
        for _, drain, gate, source in terminals:
            source_voltage = _node(plot, source)
            drain_source = max(drain_source, float(np.max(np.abs(_node(plot, drain) - source_voltage))))
            gate_source = max(gate_source, float(np.max(np.abs(_node(plot, gate) - source_voltage))))
    return drain_source, gate_source


def _node(plot, name):
    if name in ("0", "gnd"):
        return np.zeros(len(plot.data))
    for key in (name, f"v({name})"):
        if key in plot:
            return np.real(plot[key])
    raise MeasurementError(f"node {name} is not in plot '{plot.name}'")


def _stack_node(plot, name):
    """A net inside the output stack, by its schematic path or by the extracted cell's flat name."""
    for path in (f"{STACK}.{name}", f"{STACK}.{name.replace('.', '_')}"):
        if path in plot or f"v({path})" in plot:
            return _node(plot, path)
    raise MeasurementError(f"net {name} of the output stack is not in plot '{plot.name}'")


def tone_amplitudes(plot, signal, end=None, cycles=16):
    return harmonics.harmonics(np.real(plot.scale), np.real(signal), TONE, cycles, end=end)


def window_cycles(deck_text):
    """The hd deck's window in whole cycles, from its let line, which also sets where its run starts and stops."""
    found = re.findall(r"^\s*let\s+cycles\s*=\s*(\S+)\s*$", deck_text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1 or not found[0].isdigit() or int(found[0]) < 1:
        raise MeasurementError("the deck gives no single whole count of cycles (let cycles = N)")
    return int(found[0])


def hd(folder):
    cycles = window_cycles(netlist.read_texts(folder / "run.sp")[0])
    plot = rawfile.read_plot(folder / "hd.raw", "Transient")
    saved = (plot.scale[-1].real - plot.scale[0].real) * TONE
    if not cycles - 1e-6 <= saved < cycles + 1:
        raise MeasurementError(f"the run holds {saved:.2f} cycles, where the deck's window is {cycles}")
    amplitudes = tone_amplitudes(plot, differential(plot), cycles=cycles)
    level = abs(amplitudes[0])
    if abs(level / OUTPUT_PEAK - 1) > 0.02:
        raise MeasurementError(f"output fundamental {2 * level * 1e3:.1f} mVpp is not within 2 % of 400 mVpp")
    figures = {"hd3_dbc": harmonics.distortion_dbc(amplitudes, 3), "hd2_dbc": harmonics.distortion_dbc(amplitudes, 2),
               "output_mvpp": 2 * level * 1e3}
    figures["vce_max_v"] = largest_vce([plot], _terminals(folder))
    figures["vcb_min_v"] = smallest_vcb([plot], _junctions(folder))
    figures["bleed_vsd_min_v"] = float(min(np.min(_stack_node(plot, f"xcascode.bleed_source_{side}") - _stack_node(plot, f"load{side}"))
                                           for side in ("p", "n")))
    # every node voltage is saved, several MB a run, so the file goes once it is read
    (folder / "hd.raw").unlink()
    return figures


CORE_PROBES = ("i(vprobe_corep)", "i(vprobe_coren)")
HALF_POWER_DB = 10 * np.log10(0.5)


def bandwidth(frequency, response):
    """Frequency where the gain first falls 3 dB below the sweep's first point, interpolated in log f and dB."""
    frequency = np.real(np.asarray(frequency))
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise MeasurementError("frequency and response must be equal one-dimensional arrays")
    if not np.all(frequency > 0) or not np.all(np.diff(frequency) > 0):
        raise MeasurementError("frequency must be positive and rise strictly")
    magnitude = np.abs(response)
    if not np.all(np.isfinite(magnitude)) or magnitude[0] == 0:
        raise MeasurementError("the response is not finite or starts at zero")
    gain = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    below = np.flatnonzero(gain < HALF_POWER_DB)
    if not len(below):
        raise MeasurementError(f"the gain does not fall 3 dB below its value at {frequency[0]:g} Hz within the sweep")
    index = below[0]
    share = (gain[index - 1] - HALF_POWER_DB) / (gain[index - 1] - gain[index])
    return float(10 ** (np.log10(frequency[index - 1]) + share * np.log10(frequency[index] / frequency[index - 1])))


def core(folder):
    sweep, tone = plots_named(folder / "core_ac.raw", "AC", 2)
    transfer = differential(sweep, *CORE_PROBES)
    figures = {"bandwidth_ghz": bandwidth(sweep.scale, transfer) / 1e9,
               "delay_ps": group_delay(sweep.scale, transfer) * 1e12}

    # the tone and its harmonics: gain from the 1 V EMF, and the rest of the chain's transfer from the core current
    if len(tone.scale) != 3 or not np.allclose(np.real(tone.scale), TONE * np.arange(1, 4)):
        raise MeasurementError("the tone plot is not at 1.6, 3.2 and 4.8 GHz")
    current, output = differential(tone, *CORE_PROBES), differential(tone)
    rest = output / current
    figures |= {"gain_dbms": 20 * np.log10(abs(current[0]) * 1e3), "chain_gain_db": 20 * np.log10(abs(output[0])),
                "carry_db": 20 * np.log10(abs(rest[2] / rest[0]))}

    plot = rawfile.read_plot(folder / "core_tran.raw", "Transient")
    current_tones = tone_amplitudes(plot, differential(plot, *CORE_PROBES))
    output_tones = tone_amplitudes(plot, differential(plot))
    level = abs(output_tones[0])
    if abs(level / OUTPUT_PEAK - 1) > 0.02:
        raise MeasurementError(f"output fundamental {2 * level * 1e3:.1f} mVpp is not within 2 % of 400 mVpp")

    # what is left of the output's third harmonic once the core's own, carried by the rest, is taken out
    rest_third = output_tones[2] - current_tones[2] * rest[2]
    figures |= {"hd3_dbc": harmonics.distortion_dbc(current_tones, 3),
                "chain_hd3_dbc": harmonics.distortion_dbc(output_tones, 3),
                "rest_hd3_dbc": 20 * np.log10(max(abs(rest_third), 1e-30) / level),
                "current_ma": abs(current_tones[0]) * 1e3, "output_mvpp": 2 * level * 1e3}
    return figures


STACK_INPUTS = ("i(vprobe_inp)", "i(vprobe_inn)")
STACK_OUTPUTS = ("i(vprobe_outp)", "i(vprobe_outn)")


def stack_parts(plot):
    """The chain split at the stack's probes: the front (source EMF to the stack's input current, in S), the
    stack (output current over input current) and the back (OUTP - OUTN over the output current, in ohm)."""
    current_in, current_out = differential(plot, *STACK_INPUTS), differential(plot, *STACK_OUTPUTS)
    if not np.all(np.abs(current_in) > 0) or not np.all(np.abs(current_out) > 0):
        raise MeasurementError(f"a probe current is zero in plot '{plot.name}'")
    return current_in, current_out / current_in, differential(plot) / current_out


def output_stack(folder):
    # the eight codes: the stack's own gain and delay, and the front and back together
    gains, delays, rest_gains, rest_delays = [], [], [], []
    for plot in plots_named(folder / "stack_codes.raw", "AC", 8):
        front, stack, back = stack_parts(plot)
        gains.append(20 * np.log10(abs(at_frequency(plot.scale, stack))))
        delays.append(group_delay(plot.scale, stack) * 1e12)
        rest_gains.append(20 * np.log10(abs(at_frequency(plot.scale, front * back))))
        rest_delays.append(group_delay(plot.scale, front * back) * 1e12)
    worst_delay, worst_code = picks.largest(delays)
    figures = {"min_step_db": picks.min_step_db(gains), "span_db": picks.span_db(gains), "delay_ps": worst_delay,
               "delay_worst_code": worst_code, "rest_step_db": picks.largest_change_db(rest_gains),
               "rest_delay_max_ps": picks.largest(rest_delays)[0],
               "chain_min_step_db": picks.min_step_db(np.add(gains, rest_gains)),
               "chain_delay_max_ps": picks.largest(np.add(delays, rest_delays))[0]}
    figures |= {f"gain_code{code}_db": gain for code, gain in enumerate(gains)}
    figures |= {f"delay_code{code}_ps": delay for code, delay in enumerate(delays)}

    # top code: the sweep, then the tone and its harmonics
    sweep, tone = plots_named(folder / "stack_ac.raw", "AC", 2)
    figures["bandwidth_ghz"] = bandwidth(sweep.scale, stack_parts(sweep)[1]) / 1e9
    if len(tone.scale) != 3 or not np.allclose(np.real(tone.scale), TONE * np.arange(1, 4)):
        raise MeasurementError("the tone plot is not at 1.6, 3.2 and 4.8 GHz")
    front, stack, back = stack_parts(tone)
    figures |= {"gain_db": 20 * np.log10(abs(stack[0])), "front_gain_dbms": 20 * np.log10(abs(front[0]) * 1e3),
                "back_gain_dbkohm": 20 * np.log10(abs(back[0]) / 1e3), "chain_gain_db": 20 * np.log10(abs(differential(tone)[0])),
                "carry_db": 20 * np.log10(abs(back[2] / back[0]))}

    plot = rawfile.read_plot(folder / "stack_tran.raw", "Transient")
    input_tones = tone_amplitudes(plot, differential(plot, *STACK_INPUTS))
    output_tones = tone_amplitudes(plot, differential(plot, *STACK_OUTPUTS))
    chain_tones = tone_amplitudes(plot, differential(plot))
    level = abs(chain_tones[0])
    if abs(level / OUTPUT_PEAK - 1) > 0.02:
        raise MeasurementError(f"output fundamental {2 * level * 1e3:.1f} mVpp is not within 2 % of 400 mVpp")

    # third harmonics made inside the stack and inside the back, with what each is handed taken out
    own_third = output_tones[2] - input_tones[2] * stack[2]
    back_third = chain_tones[2] - output_tones[2] * back[2]
    figures |= {"hd3_dbc": harmonics.distortion_dbc(output_tones, 3),
                "own_hd3_dbc": 20 * np.log10(max(abs(own_third), 1e-30) / abs(output_tones[0])),
                "front_hd3_dbc": harmonics.distortion_dbc(input_tones, 3),
                "back_hd3_dbc": 20 * np.log10(max(abs(back_third), 1e-30) / level),
                "chain_hd3_dbc": harmonics.distortion_dbc(chain_tones, 3),
                "current_ma": abs(output_tones[0]) * 1e3, "output_mvpp": 2 * level * 1e3}
    return figures


def vce(folder):
    terminals = _terminals(folder)
    plots = plots_named(folder / "vce_op.raw", "Operating", 8) + [rawfile.read_plot(folder / "vce_tran.raw", "Transient")]
    drain_source, gate_source = largest_mos_voltages(plots, _lv_mos(folder))
    return {"vce_max_v": largest_vce(plots, terminals), "npn_count": len(terminals),
            "vcb_min_v": smallest_vcb(plots, _junctions(folder)),
            "lv_mos_vds_max_v": drain_source, "lv_mos_vgs_max_v": gate_source}


SUPPLY_SHARE = 0.9


def supply_settled_from(time, supply, share=SUPPLY_SHARE):
    """Index of the first point where the supply has passed the given share of its final value."""
    final = supply[-1]
    tail = supply[time >= 0.9 * time[-1]]
    if final <= 0 or np.max(np.abs(tail - final)) > 0.01 * final:
        raise MeasurementError("the supply has not settled by the end of the run")
    return int(np.argmax(supply >= share * final))


def startup(folder):
    plot = rawfile.read_plot(folder / "startup.raw", "Transient")
    time = np.real(plot.scale)
    start = supply_settled_from(time, _node(plot, "vcc"))
    worst, when = -np.inf, None
    for _, collector, emitter in _terminals(folder):
        vce_after = (_node(plot, collector) - _node(plot, emitter))[start:]
        index = int(np.argmax(vce_after))
        if vce_after[index] > worst:
            worst, when = float(vce_after[index]), time[start + index]
    return {"vce_max_v": worst, "vce_max_time_us": when * 1e6, "supply_90_time_us": time[start] * 1e6}


FUNCTION_CYCLES = 4
# 16 points a cycle, as the deck steps while the tone is on
FUNCTION_STEP = 1 / (16 * TONE)


def code_timing(deck):
    """The deck's settle and dwell times in seconds, from its .param line."""
    found = {name: float(value) * 1e-9 for name, value in re.findall(r"\b(settle|dwell)=([\d.]+)n\b", deck)}
    if set(found) != {"settle", "dwell"}:
        raise MeasurementError("the deck gives no settle and dwell times in ns")
    return found["settle"], found["dwell"]


def function(folder):
    settle, dwell = code_timing(netlist.read_texts(folder / "run.sp")[0])
    plot = rawfile.read_plot(folder / "function.raw", "Transient")
    time = np.real(plot.scale)
    output, source = np.real(differential(plot)), np.real(differential(plot, "v(srcp)", "v(srcn)"))
    step = settling.longest_step(time, settle, settle + 8 * dwell)
    if step > FUNCTION_STEP * 1.001:
        raise MeasurementError(f"the run steps up to {step * 1e12:.1f} ps while the codes are read, "
                               f"longer than {FUNCTION_STEP * 1e12:.1f} ps")

    # settled gain of each code over the last cycles of its dwell
    window = FUNCTION_CYCLES / TONE
    levels, gains = [], []
    for code in range(8):
        end = settle + (code + 1) * dwell
        out = abs(tone_amplitudes(plot, output, end, FUNCTION_CYCLES)[0])
        emf = abs(tone_amplitudes(plot, source, end, FUNCTION_CYCLES)[0])
        levels.append(out)
        gains.append(20 * np.log10(out / emf))

    # each step read one cycle at a time, from its edge to the end of its dwell
    settle_times, dips = [], []
    for code in range(1, 8):
        edge = settle + code * dwell
        ends, cycle_gains = settling.cycle_gains_db(time, output, source, TONE, edge, edge + dwell)
        settled = settling.settled_at(ends, cycle_gains, gains[code])
        if settled > edge + dwell - window:
            raise MeasurementError(f"code {code} settles {(settled - edge) * 1e9:.2f} ns after its edge, "
                                   f"inside its read window")
        settle_times.append((settled - edge) * 1e9)
        dips.append(settling.dip_db(cycle_gains, gains[code - 1], gains[code]))
    settle_worst, settle_step = settling.worst(settle_times)
    dip_worst, dip_step = settling.worst(dips)

    figures = {"gain_db": gains[-1], "code_steps_up": picks.steps_up(levels),
               "settle_worst_ns": settle_worst, "settle_worst_code": settle_step + 1,
               "dip_worst_db": dip_worst, "dip_worst_code": dip_step + 1}
    figures |= {f"gain_code{code}_db": gain for code, gain in enumerate(gains)}
    figures |= {f"settle_code{code}_ns": time for code, time in enumerate(settle_times, 1)}
    return figures | {f"dip_code{code}_db": dip for code, dip in enumerate(dips, 1)}


PROBES = [("in_p", "in_n"), ("gm_p", "gm_n"), ("gf_p", "gf_n"), ("vga_p", "vga_n"), ("casc_p", "casc_n"), ("out_p", "out_n"),
          ("outp", "outn")]


def probe_impedances(plot, index):
    """DM and CM impedance looking into the + side of series probe index (1 to 7)."""
    plus, minus = PROBES[index - 1]
    voltage_p, voltage_n = plot[f"v({plus})"], plot[f"v({minus})"]
    current_p, current_n = -plot[f"i(vprobe{index}p)"], -plot[f"i(vprobe{index}n)"]
    return voltage_p, voltage_n, current_p, current_n


def dm_impedance(voltage_p, voltage_n, current_p, current_n):
    return (voltage_p - voltage_n) / ((current_p - current_n) / 2)


def cm_impedance(voltage_p, voltage_n, current_p, current_n):
    return ((voltage_p + voltage_n) / 2) / (current_p + current_n)


def peaking_db(response):
    """Highest gain over the sweep above the gain at its first point."""
    gain = 20 * np.log10(np.abs(response))
    return float(np.max(gain) - gain[0])


def stability(folder):
    per_setting = 2 + 2 * len(PROBES)
    plots = plots_named(folder / "stability.raw", "AC", 2 * per_setting)
    dm_peak, cm_peak, dm_rin, cm_rin = -np.inf, -np.inf, np.inf, np.inf
    for setting in range(2):
        group = plots[per_setting * setting:per_setting * (setting + 1)]
        dm_peak = max(dm_peak, peaking_db(differential(group[0])))
        cm_in = (group[1]["v(in_p)"] + group[1]["v(in_n)"]) / 2
        cm_out = (group[1]["v(outp)"] + group[1]["v(outn)"]) / 2
        cm_peak = max(cm_peak, float(np.max(20 * np.log10(np.abs(cm_out / cm_in)))))
        for index in range(1, len(PROBES) + 1):
            dm_rin = min(dm_rin, float(np.min(dm_impedance(*probe_impedances(group[2 * index], index)).real)))
            cm_rin = min(cm_rin, float(np.min(cm_impedance(*probe_impedances(group[2 * index + 1], index)).real)))
    return {"dm_peak_db": dm_peak, "cm_peak_db": cm_peak, "dm_rin_min_ohm": dm_rin, "cm_rin_min_ohm": cm_rin}


LEVEL_TOLERANCE = 0.02


def deck_levels(deck):
    """The output levels in V peak-to-peak that the deck's compose line asks for."""
    found = re.findall(r"^\s*compose\s+levels\s+values\s+(.+)$", deck, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError("the deck gives no single compose line of levels")
    try:
        levels = [float(word) for word in found[0].split()]
    except ValueError:
        raise MeasurementError(f"garbled levels {found[0].strip()!r}") from None
    if not levels or min(levels) <= 0 or len({round(level * 1e3) for level in levels}) != len(levels):
        raise MeasurementError(f"levels must be positive and differ by 1 mV or more, got {levels}")
    return levels


def hd_levels(folder):
    levels = deck_levels(netlist.read_texts(folder / "run.sp")[0])
    figures = {}
    for target, plot in zip(levels, plots_named(folder / "hd_levels.raw", "Transient", len(levels))):
        amplitudes = tone_amplitudes(plot, differential(plot))
        level = 2 * abs(amplitudes[0])
        name = f"{target * 1e3:.0f}mvpp"
        if abs(level / target - 1) > LEVEL_TOLERANCE:
            raise MeasurementError(f"output fundamental {level * 1e3:.1f} mVpp is not within 2 % of {name}")
        figures |= {f"hd3_{name}_dbc": harmonics.distortion_dbc(amplitudes, 3), f"output_{name}_mvpp": level * 1e3}
    return figures


BENCHES = {"codes": codes, "noise": noise, "hd": hd, "core": core, "vce": vce, "function": function, "stability": stability,
           "startup": startup, "hd_levels": hd_levels, "output_stack": output_stack}


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python -m measure.post {{{'|'.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except (MeasurementError, rawfile.RawFileError, KeyError) as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
