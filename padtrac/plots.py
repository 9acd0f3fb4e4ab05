"""Datasheet plots from testbench runs of signoff sim."""

import argparse
import io
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from PIL import Image

from padtrac import datasheet, measure, revision, stimulus
from padtrac.measure import MeasureError

CONFIG = datasheet.CONFIG
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
VOUTS = (0.45, 0.8, 1.15)
SAMPLES = 30
NEAR_PHASE = 0.2e-9
RUNS = Path("build/plots")
DOC = Path("doc")

SIZE = (8, 5)
DPI = 100
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
           "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}


def output(name):
    return DOC / f"plot_{name}.png"


# simulations

def simulate(bench, corner, folder, samples=None, at=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if at is not None:
        command += ["--at", at]
    try:
        result = subprocess.run(command)
    except OSError as error:
        raise MeasureError(f"{command[0]} cannot run ({error})") from None
    if result.returncode != 0:
        raise MeasureError(f"{shlex.join(command)} exited with {result.returncode}")


def run_folders(folder, bench, pattern):
    """Run folders of one bench under a signoff sim output folder, each with its log."""
    found = sorted((Path(folder) / "spec" / bench).glob(pattern))
    for run in found:
        if not (run / "run.log").is_file():
            raise MeasureError(f"{run}: no run.log, the run did not finish")
    return found


# data

def printed_figure(log, name):
    """The one value that a run printed as "name = value"."""
    try:
        text = Path(log).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{log}: cannot read ({error})") from None
    return measure.printed_figures(text, [name], log)[name]


def mean_3sigma(values):
    """Mean less and plus three sample sigma."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples, a spread needs two")
    mean, sigma = values.mean(), values.std(ddof=1)
    return float(mean - 3 * sigma), float(mean + 3 * sigma)


def lock_errors(path):
    time, ref, div = measure.read_wrdata(path, count=3).values()
    # the REF swing is rail to rail, so its middle is VDD/2 as in the lock row
    level = (ref.max() + ref.min()) / 2
    return measure.cycle_errors(measure.rising_edges(time, ref, level),
                                measure.rising_edges(time, div, level), time[-1])


def charge_curve(path):
    """Phase error and net charge of the last cycle of every step of the charge bench."""
    time, current = measure.read_wrdata(path, count=2).values()
    cycles = stimulus.schedule().last_cycles()
    charges = measure.window_charges(time, current, [(cycle.start, cycle.stop) for cycle in cycles])
    return np.array([cycle.phase for cycle in cycles]), charges


# pictures

def new_figure(note, rows=1, columns=1, **options):
    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, columns, squeeze=False, **options).ravel()
    figure.text(0.005, 0.01, note, fontsize=7, color="dimgray")
    return figure, axes


def save(figure, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # shrink a long footnote until it fits on its one line, measured after a draw
    # because a text's extent lags a change of its size
    note = figure.texts[0]
    room = 0.98 * SIZE[0] * DPI
    for _ in range(10):
        figure.canvas.draw()
        width = note.get_window_extent().width
        if width <= room:
            break
        note.set_fontsize(note.get_fontsize() * 0.99 * room / width)

    # a 256-colour palette keeps a line plot well under 100 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=256).save(path, optimize=True)


def currents_figure(curves, note):
    figure, (up_axes, down_axes) = new_figure(note, 1, 2, sharey=True)
    for corner, (vout, up, down) in curves.items():
        colour = COLOURS.get(corner)
        up_axes.plot(vout, up * 1e6, "-o", color=colour, markersize=3, label=corner)
        down_axes.plot(vout, down * 1e6, "-o", color=colour, markersize=3, label=corner)
    for axes, source in ((up_axes, "UP"), (down_axes, "DN")):
        axes.set_xlabel("OUT voltage (V)")
        axes.set_title(f"{source} current, output held, no mismatch")
        axes.grid(True, alpha=0.3)
    up_axes.set_ylabel("pump current (uA)")
    down_axes.legend(fontsize=8)
    return figure


def mismatch_figure(samples, limit, note):
    """Histogram of the signed mismatch at each output voltage, samples[vout] in %."""
    figure, (axes,) = new_figure(note)
    spreads = {vout: mean_3sigma(values) for vout, values in samples.items()}
    reach = max([limit] + [abs(end) for spread in spreads.values() for end in spread])
    bins = np.arange(-np.ceil(reach) - 0.5, np.ceil(reach) + 0.75, 0.25)
    for vout, values in samples.items():
        low, high = spreads[vout]
        axes.hist(values, bins=bins, histtype="step", linewidth=1.2,
                  label=f"OUT at {vout:g} V, mean - 3 sigma {low:.2f} %, mean + 3 sigma {high:.2f} %")
    for end in (-limit, limit):
        axes.axvline(end, color="tab:red")
    axes.set_xlabel("UP/DN mismatch, 200 (I_UP - I_DN)/(I_UP + I_DN) (%)")
    axes.set_ylabel("samples")
    count = len(next(iter(samples.values())))
    axes.set_title(f"UP/DN current mismatch of {count} fixed-seed mismatch samples, limits at -{limit:g} and {limit:g} %")
    axes.legend(fontsize=8)
    return figure


def lock_figure(times, errors, limit, note, count=measure.LOCK_EDGES):
    figure, (whole, near) = new_figure(note, 2, 1, sharex=True)
    last = float(np.mean(np.abs(errors[-count:])))
    whole.plot(times * 1e6, errors * 1e9, ".-", color="black", markersize=2, linewidth=0.6)
    whole.set_ylabel("phase error (ns)")
    whole.set_title("Closed-loop lock with the VCO model, t_DIV - t_REF of each reference cycle")

    near.axhspan(-limit * 1e12, limit * 1e12, color="tab:green", alpha=0.2,
                 label=f"lock row limit, {limit * 1e12:g} ps")
    near.plot(times * 1e6, errors * 1e12, ".-", color="black", markersize=2, linewidth=0.6)
    near.plot(times[-count:] * 1e6, errors[-count:] * 1e12, ".", color="tab:red", markersize=4,
              label=f"last {count} cycles, mean magnitude {last * 1e12:.1f} ps")
    near.set_ylim(-2 * limit * 1e12, 2 * limit * 1e12)
    near.set_xlabel("time (us)")
    near.set_ylabel("phase error (ps)")
    near.legend(fontsize=8, loc="lower right")
    for axes in (whole, near):
        axes.grid(True, alpha=0.3)
    return figure


def charge_figure(curves, note, extra=()):
    """Net charge per cycle against phase error, one curve for each output voltage.

    extra holds (label, phases, charges) series drawn over the measured ones on both
    panels, such as a model's prediction.
    """
    figure, (near, full) = new_figure(note, 1, 2)
    series = [(label, phases, charges, {"marker": "o", "markersize": 3})
              for label, (phases, charges) in curves.items()]
    series += [(label, phases, charges, {"linestyle": "--", "color": "black", "linewidth": 1})
               for label, phases, charges in extra]

    for label, phases, charges, style in series:
        phases = np.asarray(phases, dtype=float)
        charges = np.asarray(charges, dtype=float)
        order = np.argsort(phases)
        close = np.abs(phases[order]) <= NEAR_PHASE
        near.plot(phases[order][close] * 1e12, charges[order][close] * 1e15, label=label, **style)
        full.plot(phases[order] * 1e9, charges[order] * 1e15, label=label, **style)

    near.set_xlabel("phase error t_DIV - t_REF (ps)")
    near.set_ylabel("net charge per cycle (fC)")
    near.set_title(f"Steps within {NEAR_PHASE * 1e12:g} ps")
    full.set_xlabel("phase error t_DIV - t_REF (ns)")
    full.set_title("Whole sweep")
    for axes in (near, full):
        axes.axhline(0, color="gray", linewidth=0.5)
        axes.axvline(0, color="gray", linewidth=0.5)
        axes.grid(True, alpha=0.3)
    near.legend(fontsize=8, loc="upper left")
    return figure


# plots

def row_limit(rows, name):
    row = next((row for row in rows if row.name == name), None)
    if row is None or row.high is None:
        raise MeasureError(f"{CONFIG}: no row {name} with a max")
    return row.high


def footnote(command, stamp, corners=None):
    return f"make plots: {command}, {stamp}" + (f", {corners}" if corners else "")


def one_run(folder, bench, pattern):
    runs = run_folders(folder, bench, pattern)
    if len(runs) != 1:
        raise MeasureError(f"{folder}: {len(runs)} {bench} runs named {pattern}, one expected")
    return runs[0]


def held_currents(folder, corner):
    """Output voltages and the UP and DN currents in A of the mismatch bench's runs at VOUTS."""
    up, down = [], []
    for vout in VOUTS:
        log = one_run(folder, "mismatch", f"{corner}_vout_{vout:g}") / "run.log"
        up.append(printed_figure(log, "iup_ua") * 1e-6)
        down.append(printed_figure(log, "idn_ua") * 1e-6)
    return np.array(VOUTS), np.array(up), np.array(down)


def plot_currents(simulate_first, rows, stamp):
    at = "vout=" + ",".join(f"{vout:g}" for vout in VOUTS)
    curves = {}
    for corner in CORNERS:
        folder = RUNS / f"currents_{corner}"
        if simulate_first:
            simulate("mismatch", corner, folder, samples=0, at=at)
        curves[corner] = held_currents(folder, corner)
    command = f"signoff sim {CONFIG} mismatch --corner C --samples 0 --at {at} (C each corner)"
    return currents_figure(curves, footnote(command, stamp)), curves


def plot_mismatch(simulate_first, rows, stamp):
    folder = RUNS / "mismatch"
    if simulate_first:
        simulate("mismatch", "tt", folder, samples=SAMPLES)
    samples = {}
    for vout in VOUTS:
        runs = run_folders(folder, "mismatch", f"tt_vout_{vout:g}_sample_*")
        if len(runs) != SAMPLES:
            raise MeasureError(f"{folder}: {len(runs)} samples at {vout:g} V, {SAMPLES} expected")
        samples[vout] = np.array([printed_figure(run / "run.log", "mismatch_pct") for run in runs])
    command = f"signoff sim {CONFIG} mismatch --corner tt --samples {SAMPLES}"
    note = footnote(command, stamp, "tt")
    return mismatch_figure(samples, row_limit(rows, "mismatch"), note), samples


def plot_lock(simulate_first, rows, stamp):
    folder = RUNS / "lock"
    if simulate_first:
        simulate("lock", "tt", folder)
    times, errors = lock_errors(one_run(folder, "lock", "tt") / "lock.dat")
    command = f"signoff sim {CONFIG} lock --corner tt"
    limit = row_limit(rows, "lock_tt") * 1e-12
    return lock_figure(times, errors, limit, footnote(command, stamp, "tt")), (times, errors)


def plot_charge(simulate_first, rows, stamp, extra=()):
    folder = RUNS / "charge"
    if simulate_first:
        simulate("charge", "tt", folder)
    curves = {}
    for vout in VOUTS:
        run = one_run(folder, "charge", f"tt_vout_{vout:g}")
        curves[f"OUT at {vout:g} V"] = charge_curve(run / "charge.dat")
    command = f"signoff sim {CONFIG} charge --corner tt"
    return charge_figure(curves, footnote(command, stamp, "tt"), extra), curves


MAKERS = {"currents": plot_currents, "mismatch": plot_mismatch, "lock": plot_lock, "charge": plot_charge}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padtrac.plots")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"of {', '.join(MAKERS)}, default all")
    parser.add_argument("--reuse", action="store_true",
                        help="draw from the runs already in build/plots, at the revision noted there")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in MAKERS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")

    try:
        rows, _, cells = datasheet.load_config(CONFIG)
        view = datasheet.transistor_view(cells)
        RUNS.mkdir(parents=True, exist_ok=True)
        current = revision.describe(outputs=[output(name) for name in MAKERS])

        for name in arguments.plots or list(MAKERS):
            # a redraw must name the revision that its runs were made at
            noted = RUNS / f"{name}.revision"
            if arguments.reuse:
                if not noted.is_file():
                    raise MeasureError(f"{noted} missing, the runs must be made first")
                made_at = noted.read_text().strip()
            else:
                noted.unlink(missing_ok=True)
                made_at = current

            figure, _ = MAKERS[name](not arguments.reuse, rows, f"revision {made_at}, {view}")
            save(figure, output(name))
            noted.write_text(made_at + "\n")
            print(f"{output(name)}: {output(name).stat().st_size} bytes")
    except (MeasureError, datasheet.DatasheetError, revision.RevisionError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
