"""Per-block area replay: one mismatch seed's npn13G2 areas on one block at a time, every other npn at area 1."""

import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import harmonics, netlist, post, rawfile, spread
from .harmonics import MeasurementError

TOP_INSTANCE = "xdut"
KIT_DEVICE = "npn13g2"
REPLAY_DEVICE = "npn13G2_area"
KIT_LIBRARY = "sg13g2_hbt_mod.lib"
# top-level instance of the chain that holds each block's devices
BLOCKS = {"xin": "ef_in", "xcore": "core", "xstack": "output_stack", "xout": "ef_out"}
REPLAYED = ["ef_in", "gm", "gain_fixed", "vga", "cascode", "ef_out", "all"]
# every npn at its area with the seed's own MOS, resistor and capacitor draws, which must give the seed's HD2
OWN_DRAWS = "all_own_draws"
# every npn at area 1 with those draws, the share of the MOS, resistors and capacitors
PASSIVES = "mos_passives"
EXACT_DB = 0.05
# collector, base and emitter nets of each array in the extracted output stack, where the vga's OUTP
# is loadn and its OUTN is loadp
STACK_ARRAYS = [
    ("qdp", {"vcc"}, {"vcc"}, {"inp"}),
    ("qdn", {"vcc"}, {"vcc"}, {"inn"}),
    ("qpp", {"loadn"}, {"inn"}, {"xvga_tail"}),
    ("qpn", {"loadp"}, {"inp"}, {"xvga_tail"}),
    ("qx", {"loadp", "loadn"}, {"inp", "inn"}, {"xvga_dump"}),
    ("cascode", {"outp", "outn"}, {"xcascode_cascode_base"}, {"loadp", "loadn"}),
    ("dummy", {"gnd"}, {"gnd"}, {"gnd"}),
]
# the vga's schematic arrays and the part of the vga that each belongs to
VGA_ARRAYS = {"qdp": "vga_diodes", "qdn": "vga_diodes", "qpp": "vga_pair", "qpn": "vga_pair", "qx": "vga_dump"}
VGA_PARTS = list(dict.fromkeys(VGA_ARRAYS.values()))
# the six significant digits of show and post.log
AREA_DIGITS = 1e-5
REPRODUCED_DB = 0.5
JOBS_MAX = 3

ERRORS = re.compile(r"^\s*(error|fatal)\b|interrupted due to error|timestep too small|no such command|is not a valid|"
                    r"undefined parameter|unable to open|too (few|many) parameters|no matching instances", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


# instances and blocks

def npn_instances(texts, top=TOP_INSTANCE):
    """[(device path, subcircuit, instance, nets)] of every npn13G2 under the top instance, in netlist order.

    The nets are the collector, base, emitter and substrate as named on the device's own line, in its
    subcircuit. The areas are set line by line, so a subcircuit with npn devices that is instantiated twice fails.
    """
    circuits, tops = netlist.read_subcircuits(texts)
    count = [entry[0] for entry in tops].count(top)
    if count != 1:
        raise MeasurementError(f"{count} top-level instances named {top}")
    found, seen = [], set()
    for path, _, _, parent, name in netlist.device_instances(texts, top, [KIT_DEVICE]):
        if (parent, name) in seen:
            raise MeasurementError(f"{name} of {parent} is instantiated more than once")
        seen.add((parent, name))
        nets = next(nodes for instance, nodes, _ in circuits[parent][1] if instance == name)
        found.append((path, parent, name, ["gnd" if net in netlist.GROUND else net for net in nets]))
    return found


def core_block(nets):
    """gm, gain_fixed or dummy for a device of the extracted core, from its collector, base and emitter nets.

    The layout's instances carry only numbers, so the block is read from the nets: the gm pair collects
    on the MID nets, the gain_fixed pair takes its bases from them, and its diodes have base and collector on VCC.
    """
    collector, base, emitter = nets[:3]
    middle = {"midp", "midn"}
    if collector == base == emitter == "gnd":
        return "dummy"
    if collector in middle:
        return "gm"
    if base in middle or collector == base == "vcc":
        return "gain_fixed"
    raise MeasurementError(f"a core device on {collector}, {base}, {emitter} fits no block")


def stack_array(nets):
    """The schematic array (qdp, qdn, qpp, qpn or qx of the vga), cascode or dummy for a device of the
    extracted output stack, from its collector, base and emitter nets.

    The vga's diodes are told apart by their emitter and its pair devices by their base, so qpp is the
    pair device on the base INN and qdn the diode on INN.
    """
    collector, base, emitter = nets[:3]
    for array, collectors, bases, emitters in STACK_ARRAYS:
        if collector in collectors and base in bases and emitter in emitters:
            return array
    raise MeasurementError(f"an output stack device on {collector}, {base}, {emitter} fits no block or part of the vga")


def block_of(path, nets):
    words = path.split(".")
    if len(words) < 3 or words[1] not in BLOCKS:
        raise MeasurementError(f"{path} is in no block")
    block = BLOCKS[words[1]]
    if block == "core":
        return core_block(nets)
    if block == "output_stack":
        array = stack_array(nets)
        return "vga" if array in VGA_ARRAYS else array
    return block


def vga_arrays(instances):
    """{device path: schematic array} of the vga's devices."""
    arrays = {}
    for path, _, _, nets in instances:
        if block_of(path, nets) == "vga":
            arrays[path] = stack_array(nets)
    return arrays


def vga_ratio_error(areas, arrays):
    """eps = (m - 1) / (m + 1) of the vga, m = (A_pp A_dn) / (A_pn A_dp) from the summed areas of each array.

    The pair device on the base INN (qpp) mirrors the diode on INN (qdn), so m is the error of the
    cell's current ratio, and the cell's HD2 is about eps x / 2 at a modulation x.
    """
    ratioed, sums = ("qdp", "qdn", "qpp", "qpn"), {}
    for path, area in areas.items():
        array = arrays.get(path)
        if array in ratioed:
            sums[array] = sums.get(array, 0.0) + area
    missing = [array for array in ratioed if array not in sums]
    if missing:
        raise MeasurementError(f"the vga's diodes and pair are not all there (no {', '.join(missing)})")
    ratio = sums["qpp"] * sums["qdn"] / (sums["qpn"] * sums["qdp"])
    return (ratio - 1) / (ratio + 1)


def device_name(path):
    return f"q.{path}.qnpn13g2"


# area probe

def control_before_transient(deck_text):
    """The deck up to its control block's first tran, and the rest from .endc on."""
    lines = deck_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".control")]
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".endc")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MeasurementError("the deck needs exactly one control block")
    inside = lines[starts[0]:ends[0]]
    transients = [index for index, line in enumerate(inside) if line.strip().lower().startswith("tran")]
    if not transients:
        raise MeasurementError("the deck's control block has no tran")
    return lines[:starts[0]] + inside[:transients[0]], inside[transients[0]:], lines[ends[0]:]


def show_lines(paths):
    # show takes a bracket as an index, so it is escaped
    return [f"show {device_name(path).replace('[', chr(92) + '[').replace(']', chr(92) + ']')} : area" for path in paths]


def area_deck(deck_text, paths):
    """The seed's own deck, stopped before its transient, showing the area of every device."""
    before, _, after = control_before_transient(deck_text)
    return "\n".join(before + show_lines(paths) + after) + "\n"


def shown_areas(log_text, paths):
    """{device path: area} from the show lines' output, which truncates the device names."""
    shown = re.findall(r"^\s*device\s+(\S+)\s*\n\s*model\s+\S+\s*\n\s*area\s+(\S+)\s*$", log_text, re.MULTILINE)
    if len(shown) != len(paths):
        raise MeasurementError(f"{len(shown)} areas shown, {len(paths)} devices asked for")
    areas = {}
    for path, (name, value) in zip(paths, shown):
        if not device_name(path).startswith(name):
            raise MeasurementError(f"device {name} shown where {device_name(path)} was asked for")
        try:
            areas[path] = float(value)
        except ValueError:
            raise MeasurementError(f"area '{value}' of {path} is not a number") from None
        if not 0.2 < areas[path] < 5:
            raise MeasurementError(f"area {value} of {path} is out of range")
    return areas


# replay deck

def nominal_deck(deck_text, libraries=r"\S+"):
    """The seed's deck on the kit's nominal libraries (no mismatch of MOS, resistors, capacitors or npn)."""
    lines, changed = [], 0
    for line in deck_text.splitlines():
        match = re.match(rf"(\s*\.lib\s+\S+/(?:{libraries})\s+)(\S+)_mismatch\s*$", line, re.IGNORECASE)
        if match:
            line, changed = match.group(1) + match.group(2), changed + 1
        lines.append(line)
    if not changed:
        raise MeasurementError("the deck loads no mismatch library")
    return "\n".join(lines) + "\n"


def hbt_library(deck_text):
    match = re.search(r"^\s*\.lib\s+(\S+)/cornerHBT\.lib\s", deck_text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MeasurementError("the deck loads no cornerHBT.lib")
    return Path(match.group(1)) / KIT_LIBRARY


def replay_subcircuit(library_text, draw=False):
    """The kit's nominal npn13G2 under a new name, its area an instance parameter.

    With draw, each instance takes one unused draw where the kit's draws its area, so that the MOS,
    resistors and capacitors after it get the same draws as in the seed's own run.
    """
    match = re.search(r"^\.subckt\s+npn13G2\s+c\s+b\s+e\s+bn\s*\n(.*?)^\.ends\s+npn13G2\s*$", library_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"{KIT_LIBRARY} has no subcircuit npn13G2 c b e bn")
    body = match.group(1)
    if re.search(r"agauss|gauss\(|qarea", body, re.IGNORECASE):
        raise MeasurementError(f"the npn13G2 of {KIT_LIBRARY} is not the nominal one")
    body, count = re.subn(r"^(Qnpn13G2\s.*\bnpn13G2_NX_vbic\b.*?)\s*$", r"\1 area=qarea", body,
                          flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"{count} Qnpn13G2 lines in the npn13G2 of {KIT_LIBRARY}")
    if draw:
        # a parameter that nothing uses may never be evaluated, so the draw enters the area times zero
        body = ".param qdraw='agauss(1, 0.1, 1)'\n" + body.replace("area=qarea", "area='qarea + 0 * qdraw'")
    return f".subckt {REPLAY_DEVICE} c b e bn qarea=1\n{body}.ends {REPLAY_DEVICE}\n"


def replay_cells(cells_text, instances, areas):
    """The cells with every npn13G2 on the replay device, at the given area or at 1."""
    wanted = {(parent, name): areas.get(path, 1.0) for path, parent, name, _ in instances}
    lines, inside, done = [], None, set()
    for line in cells_text.splitlines():
        words = line.split()
        low = [word.lower() for word in words]
        if low[:1] == [".subckt"]:
            inside = low[1]
        elif low[:1] == [".ends"]:
            inside = None
        elif words and (inside, low[0]) in wanted:
            models = [index for index, word in enumerate(low) if word == KIT_DEVICE]
            if len(models) != 1:
                raise MeasurementError(f"{words[0]} of {inside} does not name {KIT_DEVICE} once on its line")
            words[models[0]] = REPLAY_DEVICE
            line = " ".join(words + [f"qarea={wanted[(inside, low[0])]:.6g}"])
            done.add((inside, low[0]))
        lines.append(line)
    missing = sorted(f"{name} of {parent}" for parent, name in set(wanted) - done)
    if missing:
        raise MeasurementError(f"no line for {', '.join(missing[:3])}")
    return "\n".join(lines) + "\n"


def replay_deck(deck_text, paths, own_draws=False):
    """The nominal deck, showing every device's area before its transient so that the replay can be checked.

    With own_draws, only the npn library goes nominal.
    """
    deck = nominal_deck(deck_text, r"cornerHBT\.lib" if own_draws else r"\S+")
    before, transient, after = control_before_transient(deck)
    return "\n".join(before + show_lines(paths) + transient + after) + "\n"


def block_areas(areas, blocks, arrays, block):
    if block == "all":
        return dict(areas)
    if block in VGA_PARTS:
        chosen = {path: area for path, area in areas.items() if VGA_ARRAYS.get(arrays.get(path)) == block}
    else:
        chosen = {path: area for path, area in areas.items() if blocks[path] == block}
    if not chosen:
        raise MeasurementError(f"no device in block {block}")
    return chosen


# runs

def simulate(folder):
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as errors:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=errors)
    text = (folder / "run.log").read_text(errors="replace") + (folder / "run.err").read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice {'exit ' + str(done.returncode) if done.returncode else repr(found.group(0))}, see {folder / 'run.log'}")
    return (folder / "run.log").read_text(errors="replace")


def prepare(folder, spiceinit, deck, cells):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)


def hd2_of(folder):
    """HD2 in dBc of the replay's hd.raw, over the deck's window and at the level check of the hd testbench's post step."""
    cycles = post.window_cycles(netlist.read_texts(folder / "run.sp")[0])
    plot = rawfile.read_plot(folder / "hd.raw", "Transient")
    amplitudes = post.tone_amplitudes(plot, post.differential(plot), cycles=cycles)
    if abs(abs(amplitudes[0]) / post.OUTPUT_PEAK - 1) > 0.02:
        raise MeasurementError(f"{folder}: output fundamental {2e3 * abs(amplitudes[0]):.1f} mVpp is not within 2 % of 400 mVpp")
    (folder / "hd.raw").unlink()
    return float(harmonics.distortion_dbc(amplitudes, 2))


def seed_areas(sample, folder):
    """Every device's area from the seed's own deck and cells, shown before its transient."""
    deck, cells = (sample / "run.sp").read_text(), (sample / "cells.spice").read_text()
    instances = npn_instances([deck, cells])
    paths = [path for path, _, _, _ in instances]
    prepare(folder, sample.parent.parent.parent / "spice" / ".spiceinit", area_deck(deck, paths), cells)
    return instances, shown_areas(simulate(folder), paths)


def replay_one(sample, folder, instances, areas, own_draws=False):
    deck, cells = (sample / "run.sp").read_text(), (sample / "cells.spice").read_text()
    paths = [path for path, _, _, _ in instances]
    library = hbt_library(deck).read_text(errors="replace")
    netlist_text = replay_cells(cells, instances, areas) + replay_subcircuit(library, own_draws)
    prepare(folder, sample.parent.parent.parent / "spice" / ".spiceinit", replay_deck(deck, paths, own_draws), netlist_text)
    applied = shown_areas(simulate(folder), paths)
    for path in paths:
        if abs(applied[path] - areas.get(path, 1.0)) > AREA_DIGITS * 10:
            raise MeasurementError(f"{folder}: {path} ran at area {applied[path]}, not {areas.get(path, 1.0)}")
    return hd2_of(folder)


def replay_seeds(run, corner, seeds, out, jobs, replayed=REPLAYED):
    """[{seed, own, hd2: {block: dBc or None}, counts}] for each seed, the runs spread over the jobs."""
    samples, results, futures = {}, [], {}
    for seed in seeds:
        samples[seed] = Path(run) / "spec" / spread.BENCH / f"{corner}_sample_{seed}"
        if not samples[seed].is_dir():
            raise MeasurementError(f"{samples[seed]} is not a folder")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        probes = {seed: pool.submit(seed_areas, sample, out / f"seed_{seed}" / "areas") for seed, sample in samples.items()}
        for seed, sample in samples.items():
            instances, areas = probes[seed].result()
            blocks = {path: block_of(path, nets) for path, _, _, nets in instances}
            arrays = vga_arrays(instances)
            counts = {block: list(blocks.values()).count(block) for block in sorted(set(blocks.values()))}
            try:
                eps = vga_ratio_error(areas, arrays)
            except MeasurementError as error:
                print(f"replay: seed {seed}: {error}", file=sys.stderr)
                eps = None
            results.append({"seed": seed, "own": spread.figure_of(sample / "post.log"), "hd2": {}, "counts": counts,
                            "vga_eps": eps})
            for block in replayed:
                own_draws = block in (OWN_DRAWS, PASSIVES)
                chosen = {} if block == PASSIVES else block_areas(areas, blocks, arrays, "all" if own_draws else block)
                futures[(seed, block)] = pool.submit(replay_one, sample, out / f"seed_{seed}" / block, instances,
                                                     chosen, own_draws)
        for result in results:
            for block in replayed:
                try:
                    result["hd2"][block] = futures[(result["seed"], block)].result()
                except (MeasurementError, SimulationError, rawfile.RawFileError, OSError) as error:
                    print(f"replay: seed {result['seed']}, {block}: {error}", file=sys.stderr)
                    result["hd2"][block] = None
    return results


# figures

def reproduced(result, tolerance=REPRODUCED_DB, block="all"):
    """Whether all blocks together give the seed's own HD2; a missing figure on either side never does."""
    together, own = result["hd2"].get(block), result["own"]
    return together is not None and own is not None and abs(together - own) <= tolerance


def difference(result, block):
    together, own = result["hd2"].get(block), result["own"]
    return "n/a" if together is None or own is None else f"{together - own:+.2f} dB"


def leading_block(result):
    """The replayed block alone that gives the largest HD2, and that HD2 (the vga's parts are not blocks)."""
    alone = [(value, block) for block, value in result["hd2"].items() if block in REPLAYED[:-1] and value is not None]
    if not alone:
        raise MeasurementError(f"seed {result['seed']}: no block has a figure")
    value, block = max(alone)
    return block, value


def table(results):
    def cell(value):
        return "failed" if value is None else f"{value:.1f}"
    lines = ["| areas of | " + " | ".join(f"seed {result['seed']}" for result in results) + " |",
             "|---|" + "---|" * len(results)]
    for block in results[0]["hd2"]:
        lines.append(f"| {block} | " + " | ".join(cell(result["hd2"].get(block)) for result in results) + " |")
    lines.append("| seed's own run | " + " | ".join(cell(result["own"]) for result in results) + " |")
    if all(result.get("vga_eps") is not None for result in results):
        lines.append("| vga eps from the areas, % | " + " | ".join(f"{100 * result['vga_eps']:+.2f}" for result in results) + " |")
    return "\n".join(lines)


def write_csv(path, results):
    """HD2 of each row in dBc, the seed's own HD2 and the vga's eps as a fraction."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["seed", "row", "value"])
        for result in results:
            for block in result["hd2"]:
                value = result["hd2"].get(block)
                writer.writerow([result["seed"], block, "" if value is None else f"{value:.3f}"])
            writer.writerow([result["seed"], "own", "" if result["own"] is None else f"{result['own']:.3f}"])
            eps = result.get("vga_eps")
            writer.writerow([result["seed"], "vga_eps", "" if eps is None else f"{eps:.5f}"])


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m measure.replay", description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder of the hd testbench with samples")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seeds", default="", help="seeds to replay, the three worst of the run if none, or all")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--vga-parts", action="store_true", help="replay the vga's diodes, pair and dump quad apart too")
    parser.add_argument("--blocks", default="", help="replay only these rows, for example all_own_draws, or none for the areas alone")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= JOBS_MAX:
        parser.error(f"--jobs must be 1 to {JOBS_MAX}")
    try:
        if arguments.seeds == "all":
            seeds = list(spread.sample_folders(arguments.run, arguments.corner))
        elif arguments.seeds.split():
            seeds = [int(seed) for seed in arguments.seeds.split()]
        else:
            figures = spread.seed_figures(arguments.run, arguments.corner)
            seeds = [seed for seed, _ in spread.worst_seeds(figures)]
        arguments.out.mkdir(parents=True, exist_ok=True)
        replayed = REPLAYED[:-1] + (VGA_PARTS if arguments.vga_parts else []) + REPLAYED[-1:] + [OWN_DRAWS, PASSIVES]
        if arguments.blocks == "none":
            replayed = []
        elif arguments.blocks.split():
            unknown = sorted(set(arguments.blocks.split()) - set(REPLAYED) - set(VGA_PARTS) - {OWN_DRAWS, PASSIVES})
            if unknown:
                raise MeasurementError(f"no block {', '.join(unknown)}")
            replayed = arguments.blocks.split()
        results = replay_seeds(arguments.run, arguments.corner, seeds, arguments.out, arguments.jobs, replayed)
    except (MeasurementError, SimulationError, OSError, ValueError) as error:
        print(f"replay: {error}", file=sys.stderr)
        return 1

    write_csv(arguments.out / "replay.csv", results)
    text = table(results)
    (arguments.out / "replay.md").write_text(text + "\n")
    print(f"HD2 in dBc, {arguments.run} at {arguments.corner}, every other npn at area 1")
    # a wide table stays in replay.md
    print(text if len(results) <= 12 else f"{len(results)} seeds, see {arguments.out / 'replay.md'}")
    if all(result.get("vga_eps") is not None for result in results):
        eps = np.array([result["vga_eps"] for result in results])
        print(f"vga eps over {len(eps)} seed{'' if len(eps) == 1 else 's'}: rms {100 * np.sqrt(np.mean(eps ** 2)):.2f} %, largest {100 * np.max(np.abs(eps)):.2f} %")
    print("devices per block: " + ", ".join(f"{block} {count}" for block, count in sorted(results[0]["counts"].items())))
    status = 0
    for result in results:
        status |= 0 if all(value is not None for value in result["hd2"].values()) and result["vga_eps"] is not None else 1
        if "all" in result["hd2"]:
            ok = reproduced(result)
            status |= 0 if ok else 1
            try:
                block, value = leading_block(result)
                largest = f", largest alone {block} at {value:.1f} dBc"
            except MeasurementError:
                largest = ", no block alone has a figure"
            print(f"seed {result['seed']}: all blocks {difference(result, 'all')} from its own run, "
                  f"{'reproduced' if ok else 'NOT reproduced'}{largest}")
        if OWN_DRAWS in result["hd2"]:
            exact = reproduced(result, EXACT_DB, OWN_DRAWS)
            status |= 0 if exact else 1
            print(f"seed {result['seed']}: with its own MOS, resistor and capacitor draws {difference(result, OWN_DRAWS)}, "
                  f"{'exact' if exact else 'NOT exact'}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
