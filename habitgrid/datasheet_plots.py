"""The integrating sampler's datasheet plots, from the extracted top cell and a named sign-off run."""

import argparse
import hashlib
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
from matplotlib.figure import Figure

from habitgrid import benches
from habitgrid.datasheet import CONFIG, ROOT, DatasheetError, named_run
from habitgrid.sizing.integrating_sampler import SpecificationError, model_lines, ngspice

COMMAND = "python -m habitgrid.datasheet_plots"
CELL = "integrating_sampler"
LAYOUT = Path("build/gds/integrating_sampler.gds")
NETLIST = Path("build/datasheet/integrating_sampler.spice")
WORK = Path("build/datasheet")
IMAGES = Path("doc/images")

# four bits of both signs at the 6 mV of the pattern bench, at the corners of the plot
PATTERN = "0110"
VID = 0.006
VCM = 0.9
TBIT = 1e-4
CORNERS = ("tt", "ss_hot")
SIMULATIONS = 2

# the kit's sections whose resistor and capacitor files stand in for the typical ones at a corner
RESCAP_SECTIONS = {("high", "high"): "hh", ("low", "low"): "ll"}
RESCAP_FILES = re.compile(r"parameters_(res|cap)_|/rescap/")

WAVES = ["v(xdut.outp)", "v(xdut.outn)", "v(dout)", "v(clk)"]


class PlotError(Exception):
    """A simulation, a log or a figure of the run cannot give a plot."""


# waveforms

def corner_models(corner):
    """The kit's includes of a corner's process, with the resistor and capacitor corner that it names."""
    lines = model_lines(corner["process"])
    section = RESCAP_SECTIONS.get((corner.get("res"), corner.get("cap")))
    if section is None:
        return lines
    replacements = iter(line for line in model_lines(section) if RESCAP_FILES.search(line))
    return [next(replacements) if RESCAP_FILES.search(line) else line for line in lines]


def deck(name, corner, netlist, data):
    """Four bits of the pattern bench's drive on the extracted top cell, every wave written to data."""
    parameters = corner.get("params", {})
    return "\n".join([
        f"* four bits on the extracted {CELL} at {name}, written by {COMMAND}",
        *corner_models(corner),
        f".temp {corner['temp']:g}",
        f".param vid={VID:g}",
        f".param vcm={VCM:g}",
        f".param tbit={TBIT:g}",
        f".param ibias_scale={parameters.get('ibias_scale', 1.0):g}",
        f".param vdd={corner['vdd']:g}",
        f".include {Path(netlist).resolve()}",
        "",
        "vsup vdd 0 {vdd}",
        "ibias vdd ibias {ibias_scale*2e-8}",
        *benches.clock_source(len(PATTERN)),
        "bclock clk 0 v=v(vdd)*v(phase)",
        *benches.sign_source(PATTERN),
        "binp inp 0 v=vcm+v(sign)*vid/2",
        "binn inn 0 v=vcm-v(sign)*vid/2",
        f"xdut vdd 0 inp inn ibias clk dout {CELL}",
        "",
        *benches.transient(PATTERN),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {Path(data).resolve()} {' '.join(WAVES)}",
        ".endc",
        ".end",
        "",
    ])


def simulate(job):
    name, text, data = job
    failed, log = ngspice(text)
    if failed or not Path(data).exists():
        raise PlotError(f"ngspice failed on the waveforms at {name}:\n{log[-2000:]}")
    return numpy.loadtxt(data, skiprows=1)


def read_times():
    """Each bit's read time, late in the bit after the rising edge that decides it, as the pattern bench reads DOUT."""
    # a DOUT lost at the falling edge would still pass a read at that edge
    return [(index + 1 + benches.LATE) * TBIT for index in range(len(PATTERN))]


def check_transient(text):
    """The deck's transient runs past the last time at which DOUT is read."""
    found = re.search(r"(?m)^\.tran\s+\S+\s+\{([0-9.]+)\*tbit\}", text)
    if not found:
        raise PlotError("the waveform deck has no .tran whose stop time is a number of bits")
    stop = float(found[1]) * TBIT
    if stop < read_times()[-1]:
        raise PlotError(f"the waveform deck stops at {stop * 1e6:g} us, before DOUT gives the last bit "
                        f"at {read_times()[-1] * 1e6:g} us")
    return stop


def bits_read(waves, vdd):
    """DOUT at the read time of each bit, the decision of the rising edge before it."""
    time, dout = waves[:, 0], waves[:, 3]
    if time[-1] < read_times()[-1]:
        raise PlotError(f"the waveforms end at {time[-1] * 1e6:g} us, before DOUT gives the last bit "
                        f"at {read_times()[-1] * 1e6:g} us")
    return "".join("1" if numpy.interp(moment, time, dout) > vdd / 2 else "0" for moment in read_times())


def check_bits(waves, vdd, name):
    read = bits_read(waves, vdd)
    if read != PATTERN:
        raise PlotError(f"DOUT read {read} at {name}, where the inputs gave {PATTERN}")


def waveforms(run, netlist, work):
    """Each corner's waves, and the deck that gave them."""
    work.mkdir(parents=True, exist_ok=True)
    jobs, decks = [], {}
    for name in CORNERS:
        decks[name] = work / f"waveforms_{name}.sp"
        data = (work / f"waveforms_{name}.txt").resolve()
        data.unlink(missing_ok=True)
        text = deck(name, run.config.settings[name], netlist, data)
        check_transient(text)
        decks[name].write_text(text)
        jobs.append((name, text, data))
    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        found = dict(zip(CORNERS, pool.map(simulate, jobs)))
    for name, waves in found.items():
        check_bits(waves, run.config.settings[name]["vdd"], name)
    return found, decks


def plot_waveforms(found, decks, run, path):
    figure = Figure(figsize=(11, 6))
    axes = figure.subplots(2, len(found), sharex=True, squeeze=False)
    for column, (name, waves) in enumerate(found.items()):
        time = waves[:, 0] * 1e6
        upper, lower = axes[0][column], axes[1][column]
        upper.plot(time, waves[:, 1], label="OUTP")
        upper.plot(time, waves[:, 2], label="OUTN")
        upper.set_title(f"{name}, deck {decks[name]}", fontsize=9)
        upper.set_ylabel("integrator outputs (V)")
        upper.legend(loc="lower left", fontsize=8)
        lower.plot(time, waves[:, 4], color="0.75", label="CLK")
        lower.plot(time, waves[:, 3], color="black", label="DOUT")
        lower.set_ylabel("V")
        lower.set_xlabel("time (us)")
        lower.legend(loc="center left", fontsize=8)
        for axis in (upper, lower):
            axis.grid(alpha=0.3)
    figure.suptitle(f"Bits {PATTERN} at ±{VID * 1e3:g} mV on the extracted {CELL}, "
                    f"layout of the sign-off run at commit {run.commit[:7]}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


# offsets over the samples

def offset_of(log):
    try:
        found = re.findall(r"(?m)^offset_mv\s*=\s*(\S+)", log.read_text())
    except OSError as error:
        raise PlotError(f"cannot read {log}: {error.strerror}") from None
    if not found:
        raise PlotError(f"{log} prints no offset_mv")
    return float(found[-1])


def samples(folder, bench, group=lambda prefix: None):
    """offset_mv of every sample of a bench, by the group its folder name gives and by sample number."""
    found = {}
    for run_folder in sorted((Path(folder) / "spec" / bench).glob("*_sample_*")):
        matched = re.fullmatch(r"(.+)_sample_(\d+)", run_folder.name)
        if matched:
            found.setdefault(group(matched[1]), {})[int(matched[2])] = offset_of(run_folder / "run.log")
    return {key: dict(sorted(offsets.items())) for key, offsets in found.items()}


def row_named(run, name):
    for row in run.config.rows:
        if row.name == name:
            return row
    raise PlotError(f"the configuration has no row {name}")


def line_value(run, row, condition=()):
    for line in run.lines:
        if line.row.name == row and line.condition == condition:
            return line.row, next(iter(line.values.values()))
    raise PlotError(f"the run has no row {row}")


def agree(values, row, given, where):
    """The sigma of the logs' offsets is the one values.csv gives, over as many samples as the row asks."""
    if len(values) != row.samples:
        raise PlotError(f"{where}: {len(values)} sample logs, where row {row.name} asks for {row.samples}")
    sigma = statistics.stdev(values)
    if not math.isclose(sigma, given, rel_tol=1e-9):
        raise PlotError(f"{where}: the sample logs give a sigma of {sigma:.6g} mV, values.csv {given:.6g} mV")
    return sigma


def plot_offsets(folder, run, path):
    def common_mode(prefix):
        matched = re.search(r"vcm_sampler_([0-9.]+)", prefix)
        return float(matched[1]) if matched else None

    sampler = samples(folder, "offset", common_mode)
    block = samples(folder, "block_offset")
    figure = Figure(figsize=(11, 4))
    left, right = figure.subplots(1, 2, sharex=True)
    for index, level in enumerate(row_named(run, "sampler_offset").swept["vcm_sampler"]):
        row, given = line_value(run, "sampler_offset", (index,))
        offsets = sampler.get(float(level), {})
        sigma = agree(list(offsets.values()), row, given, f"offset samples at {level:g} V")
        left.plot(list(offsets), list(offsets.values()), "o", label=f"{level:g} V, sigma {sigma:.2f} mV")
    left.set_title("latch sampler offset (row sampler_offset)", fontsize=9)
    left.set_ylabel("offset_mv (mV)")

    row, given = line_value(run, "block_offset_sigma")
    offsets = block.get(None, {})
    sigma = agree(list(offsets.values()), row, given, "block offset samples")
    right.plot(list(offsets), list(offsets.values()), "o", color="C2", label=f"sigma {sigma:.2f} mV")
    right.set_title("block offset (row block_offset_sigma)", fontsize=9)
    for axis in (left, right):
        axis.axhline(0, color="0.6", linewidth=0.8)
        axis.set_xlabel("Monte Carlo sample at tt")
        axis.legend(fontsize=8)
        axis.grid(alpha=0.3)
    figure.suptitle(f"Offsets over the samples, sign-off run of {run.config.path} at commit {run.commit[:7]}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


# supply current

def plot_supply(run, path):
    row, _ = line_value(run, "supply_current")
    line = next(line for line in run.lines if line.row is row)
    corners = [corner for corner in run.config.corners if corner in line.values]
    currents = [line.values[corner] * 1e3 for corner in corners]
    figure = Figure(figsize=(7, 3.5))
    axis = figure.subplots()
    bars = axis.bar(corners, currents, color="C0")
    axis.bar_label(bars, labels=[f"{current:.1f}" for current in currents], fontsize=8)
    axis.set_ylabel("supply current (nA)")
    axis.set_title(f"Mean supply current on the 6 mV pattern (row supply_current, at most {row.maximum:g} {row.unit})\n"
                   f"sign-off run of {run.config.path} at commit {run.commit[:7]}", fontsize=9)
    axis.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def check_layout(run, layout):
    """The layout that was extracted is the one that the run signed off."""
    digest = run.report["inputs"].get(str(layout))
    try:
        held = hashlib.sha256((ROOT / layout).read_bytes()).hexdigest()
    except OSError as error:
        raise PlotError(f"cannot read {layout}: {error.strerror}") from None
    if digest != held:
        raise PlotError(f"{layout} is not the layout of the run, which report.json hashes")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of the sign-off run, holding report.json and spec/values.csv")
    parser.add_argument("--commit", required=True, help="the commit that the run was made of")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"{CELL} as signoff extract writes it")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the decks and their waveform data")
    parser.add_argument("--images", type=Path, default=IMAGES)
    args = parser.parse_args(argv)

    try:
        run = named_run(args.run, args.commit, args.config)
        check_layout(run, LAYOUT)
        if not args.netlist.exists():
            raise PlotError(f"no extracted netlist {args.netlist}")
        args.images.mkdir(parents=True, exist_ok=True)
        written = [args.images / f"{CELL}_supply.png", args.images / f"{CELL}_offsets.png",
                   args.images / f"{CELL}_waveforms.png"]
        plot_supply(run, written[0])
        plot_offsets(args.run, run, written[1])
        found, decks = waveforms(run, args.netlist, args.work)
        plot_waveforms(found, decks, run, written[2])
    except (DatasheetError, PlotError, SpecificationError) as error:
        print(f"FAIL datasheet plots: {error}")
        return 1
    for path in written:
        print(f"datasheet plots: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
