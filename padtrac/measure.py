"""Figures of the charge and lock testbenches from ngspice wrdata files."""

import argparse
import re
import sys

import numpy as np

from padtrac import stimulus

SLOPE_MIN_PHASE = 0.2e-9
LOCK_EDGES = 32


class MeasureError(Exception):
    pass


def read_wrdata(path, count=None, scale="time"):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    # a last line without its newline was cut off and may still parse as a number
    if not text.strip():
        raise MeasureError(f"{path}: empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line unterminated, file cut short")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, words) for number, words in lines if words]
    _, names = lines[0]
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is {names[0]!r}, not {scale}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    if count is not None and len(names) != count:
        raise MeasureError(f"{path}: {len(names)} columns, {count} expected")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        number = lines[1 + int(np.argmax(~np.all(np.isfinite(data), axis=1)))][0]
        raise MeasureError(f"{path}:{number}: value not finite")
    if np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] <= data[0, 0]:
        raise MeasureError(f"{path}: {scale} does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def printed_figures(text, names, source):
    """The value that a run printed once as "name = value" for each of names."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise MeasureError(f"{source}: {len(values)} values of {name}, one expected")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise MeasureError(f"{source}: {name} = {values[0]!r} is not a number") from None
        if not np.isfinite(found[name]):
            raise MeasureError(f"{source}: {name} is not finite")
    return found


def window_charges(time, current, windows):
    """Integral of current over each (start, stop) window, ends interpolated."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    windows = np.asarray(windows, dtype=float).reshape(-1, 2)
    if np.any(windows[:, 1] <= windows[:, 0]):
        raise MeasureError("a charge window ends before it starts")
    if windows.min() < time[0] or windows.max() > time[-1]:
        raise MeasureError(f"record spans {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                           f"windows need {windows.min() * 1e9:.3f} to {windows.max() * 1e9:.3f} ns")

    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))

    def integral(at):
        index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
        level = np.interp(at, time, current)
        return running[index] + (at - time[index]) * (current[index] + level) / 2

    return integral(windows[:, 1]) - integral(windows[:, 0])


def least_gain(phases, charges):
    """Least (Q[k+1]-Q[k])/(phi[k+1]-phi[k]) over the steps sorted by phase, in A."""
    phases, charges = _steps(phases, charges, 2)
    order = np.argsort(phases)
    gains = np.diff(charges[order]) / np.diff(phases[order])
    return float(gains.min())


def fit_slope(phases, charges):
    """Slope of a least-squares line of charge against phase, in A."""
    phases, charges = _steps(phases, charges, 2)
    if np.ptp(phases) == 0:
        raise MeasureError("a slope needs two distinct phases")
    return float(np.polyfit(phases, charges, 1)[0])


def charge_figures(phases, charges):
    """Figures of net charge per cycle against phase error, one charge a step."""
    phases, charges = _steps(phases, charges, 3)
    zero = np.abs(phases) < 1e-15
    if np.count_nonzero(zero) != 1:
        raise MeasureError("exactly one step at zero phase error is needed")

    fitted = np.abs(phases) >= SLOPE_MIN_PHASE * (1 - 1e-9)
    up = fitted & (phases > 0)
    down = fitted & (phases < 0)
    slope_up = fit_slope(phases[up], charges[up])
    slope_down = fit_slope(phases[down], charges[down])
    mean = (slope_up + slope_down) / 2
    if mean <= 0:
        raise MeasureError(f"mean of UP and DN slopes is {mean * 1e6:.3g} uA, no balance")

    q0 = float(charges[zero][0])
    return {
        "min_gain_ua": least_gain(phases, charges) * 1e6,
        "slope_ua": fit_slope(phases[fitted], charges[fitted]) * 1e6,
        "q0_fc": abs(q0) * 1e15,
        "q0_signed_fc": q0 * 1e15,
        "slope_up_ua": slope_up * 1e6,
        "slope_dn_ua": slope_down * 1e6,
        "slope_balance_pct": abs(slope_up - slope_down) / mean * 100,
    }


def rising_edges(time, signal, level):
    """Times at which signal rises through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    index = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_errors(ref_edges, div_edges, end):
    """t_DIV - t_REF of each REF edge to its nearest DIV edge, REF edges near the end left out."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(ref_edges) < 2 or len(div_edges) < 1:
        raise MeasureError(f"{len(ref_edges)} REF and {len(div_edges)} DIV edges found")
    # drop REF edges within half a period of the end, whose DIV edge may be cut off
    period = float(np.median(np.diff(ref_edges)))
    ref_edges = ref_edges[ref_edges <= end - period / 2]

    after = np.clip(np.searchsorted(div_edges, ref_edges), 0, len(div_edges) - 1)
    before = np.clip(after - 1, 0, len(div_edges) - 1)
    late = div_edges[after] - ref_edges
    early = div_edges[before] - ref_edges
    return ref_edges, np.where(np.abs(late) < np.abs(early), late, early)


def phase_error(ref_edges, div_edges, end, count=LOCK_EDGES):
    """Mean magnitude of t_DIV - t_REF, nearest DIV edge to each of the last REF edges, in s."""
    _, errors = cycle_errors(ref_edges, div_edges, end)
    if len(errors) < count:
        raise MeasureError(f"{len(errors)} complete REF cycles found, {count} needed")
    return float(np.mean(np.abs(errors[-count:])))


def _steps(phases, charges, least):
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.shape != charges.shape or phases.ndim != 1:
        raise MeasureError("phases and charges differ in shape")
    if len(phases) < least:
        raise MeasureError(f"{len(phases)} phase steps, at least {least} needed")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise MeasureError("phase or charge not finite")
    if len(np.unique(phases)) != len(phases):
        raise MeasureError("repeated phase step")
    return phases, charges


def charge_command(path):
    columns = read_wrdata(path, count=2)
    time, current = columns.values()
    cycles = stimulus.schedule().last_cycles()
    windows = [(cycle.start, cycle.stop) for cycle in cycles]
    charges = window_charges(time, current, windows)
    return charge_figures([cycle.phase for cycle in cycles], charges)


def lock_command(path, level):
    columns = read_wrdata(path, count=3)
    time, ref, div = columns.values()
    error = phase_error(rising_edges(time, ref, level), rising_edges(time, div, level), time[-1])
    return {"phase_error_ps": error * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padtrac.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    charge = commands.add_parser("charge", help="net charge per cycle against phase error")
    charge.add_argument("file")
    lock = commands.add_parser("lock", help="closed-loop phase error")
    lock.add_argument("file")
    lock.add_argument("--level", type=float, required=True, help="edge threshold in V")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "charge":
            figures = charge_command(arguments.file)
        else:
            figures = lock_command(arguments.file, arguments.level)
        bad = [name for name, value in figures.items() if not np.isfinite(value)]
        if bad:
            raise MeasureError(f"not finite: {', '.join(bad)}")
    except MeasureError as error:
        print(f"measure {arguments.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
