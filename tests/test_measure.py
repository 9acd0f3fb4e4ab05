from pathlib import Path

import numpy as np
import pytest

import command
from command import figures
from padtrac import measure, stimulus
from padtrac.measure import MeasureError

CASES = Path(__file__).parent / "cases"
STEPS = np.array(stimulus.STEPS)


def run(*arguments):
    return command.run("padtrac.measure", *arguments)


def write_columns(path, names, *columns):
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(f"{name:16s}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write(" " + "  ".join(f"{value:.12e}" for value in row) + " \n")
    return path


# reading

def test_read_ngspice_layout():
    columns = measure.read_wrdata(CASES / "wrdata_ramp.dat", count=2)
    assert list(columns) == ["time", "i(vmeter)"]
    assert columns["time"][-1] == pytest.approx(20e-9)
    assert columns["i(vmeter)"][1] == pytest.approx(17e-6)


BAD_FILES = {
    "empty": "",
    "header only": " time  i(vmeter)\n",
    "one row": " time  i(vmeter)\n 0 1e-6\n",
    "garbled": " time  i(vmeter)\n 0 1e-6\n 1e-9 1.0e-0x6\n",
    "ragged": " time  i(vmeter)\n 0 1e-6\n 1e-9\n 2e-9 1e-6\n",
    "no header": " 0 1e-6\n 1e-9 1e-6\n 2e-9 1e-6\n",
    "missing column": " time\n 0\n 1e-9\n 2e-9\n",
    "extra column": " time  i(vmeter)  v(out)\n 0 1e-6 0.8\n 1e-9 1e-6 0.8\n",
    "infinite": " time  i(vmeter)\n 0 1e-6\n 1e-9 inf\n",
    "time backwards": " time  i(vmeter)\n 0 1e-6\n 2e-9 1e-6\n 1e-9 1e-6\n",
    "binary": "\x00\x81\xfe\n",
}


@pytest.mark.parametrize("name", BAD_FILES)
def test_read_rejects_bad_file(tmp_path, name):
    path = tmp_path / "bad.dat"
    path.write_bytes(BAD_FILES[name].encode("latin-1"))
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, count=2)


@pytest.mark.parametrize("name", ["wrdata_cut.dat", "wrdata_nan.dat", "absent.dat"])
def test_read_rejects_case(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, count=2)


# charge per window

def test_window_charges_piecewise_linear():
    # 0 to 100 uA over 10 ns, flat to 20 ns, down to -50 uA at 25 ns, flat after
    time = np.array([0, 1.7, 4, 10, 13, 20, 22, 25, 31]) * 1e-9
    current = np.interp(time, [0, 10e-9, 20e-9, 25e-9, 31e-9], [0, 100e-6, 100e-6, -50e-6, -50e-6])
    windows = [(2e-9, 6e-9), (6e-9, 15e-9), (21e-9, 27e-9)]
    charges = measure.window_charges(time, current, windows)
    assert charges * 1e15 == pytest.approx([160, 820, -60], abs=1e-9)


def test_window_charges_case_file():
    columns = measure.read_wrdata(CASES / "wrdata_ramp.dat")
    charges = measure.window_charges(columns["time"], columns["i(vmeter)"], [(2e-9, 6e-9)])
    assert charges[0] == pytest.approx(160e-15, rel=1e-9)


def test_window_outside_record_fails():
    time = np.array([0, 1e-9, 2e-9])
    with pytest.raises(MeasureError):
        measure.window_charges(time, np.ones(3), [(1e-9, 3e-9)])


# charge figures

def test_fit_slope_known_line():
    charges = 100e-6 * STEPS + 3e-15
    assert measure.fit_slope(STEPS, charges) == pytest.approx(100e-6, rel=1e-9)


@pytest.mark.parametrize("pair", [0, len(STEPS) - 2])
def test_least_gain_at_either_end(pair):
    charges = 100e-6 * STEPS
    charges[pair] = charges[pair + 1] - 50e-6 * (STEPS[pair + 1] - STEPS[pair])
    assert measure.least_gain(STEPS, charges) == pytest.approx(50e-6, rel=1e-9)


def test_least_gain_sorts_steps_and_keeps_sign():
    charges = 100e-6 * STEPS
    charges[STEPS == 20e-12] = -1e-15
    order = np.random.default_rng(1).permutation(len(STEPS))
    # 0 to 20 ps falls from 0 to -1 fC
    assert measure.least_gain(STEPS[order], charges[order]) == pytest.approx(-50e-6, rel=1e-9)


def test_charge_figures_unequal_pumps():
    charges = np.where(STEPS > 0, 104e-6, 96e-6) * STEPS - 1.5e-15
    result = measure.charge_figures(STEPS, charges)
    assert result["min_gain_ua"] == pytest.approx(96, rel=1e-9)
    assert result["slope_ua"] == pytest.approx(100, rel=1e-9)
    assert result["slope_up_ua"] == pytest.approx(104, rel=1e-9)
    assert result["slope_dn_ua"] == pytest.approx(96, rel=1e-9)
    assert result["slope_balance_pct"] == pytest.approx(8, rel=1e-9)
    assert result["q0_fc"] == pytest.approx(1.5, rel=1e-9)
    assert result["q0_signed_fc"] == pytest.approx(-1.5, rel=1e-9)


def test_charge_figures_fit_leaves_out_small_steps():
    charges = 100e-6 * STEPS
    charges[np.abs(STEPS) < 0.2e-9] *= 3
    assert measure.charge_figures(STEPS, charges)["slope_ua"] == pytest.approx(100, rel=1e-9)


def test_charge_figures_without_zero_step_fails():
    keep = STEPS != 0
    with pytest.raises(MeasureError):
        measure.charge_figures(STEPS[keep], 100e-6 * STEPS[keep])


# edges and lock

def test_rising_edges_interpolated_at_level():
    time = np.arange(7.0)
    signal = np.array([0, 0, 1, 1, 0, 0.5, 1.5])
    assert measure.rising_edges(time, signal, 0.75) == pytest.approx([1.75, 5.25])
    assert measure.rising_edges(time, signal, 0.25) == pytest.approx([1.25, 4.5])


@pytest.mark.parametrize("near, far", [(-10e-12, 25e-12), (10e-12, -25e-12)])
def test_phase_error_takes_nearest_div_edge(near, far):
    ref = np.arange(40) * stimulus.PERIOD
    div = np.sort(np.concatenate([ref + near, ref + far]))
    error = measure.phase_error(ref, div, end=ref[-1] + stimulus.PERIOD)
    assert error == pytest.approx(10e-12, rel=1e-6)


def test_phase_error_uses_last_edges_only():
    ref = np.arange(40) * stimulus.PERIOD
    offsets = np.where(np.arange(40) < 8, 2e-9, np.where(np.arange(40) % 2, 15e-12, -25e-12))
    error = measure.phase_error(ref, ref + offsets, end=ref[-1] + stimulus.PERIOD)
    assert error == pytest.approx(20e-12, rel=1e-6)


def test_phase_error_too_few_edges_fails():
    ref = np.arange(20) * stimulus.PERIOD
    with pytest.raises(MeasureError):
        measure.phase_error(ref, ref, end=ref[-1] + stimulus.PERIOD)


# command line

def pulse_train(rises, offsets, end, level=1.8, edge=100e-12):
    period = stimulus.PERIOD
    time, value = [0.0], [0.0]
    for rise in np.asarray(rises) + offsets:
        for at, high in [(rise - edge / 2, 0), (rise + edge / 2, 1),
                         (rise + period / 2 - edge / 2, 1), (rise + period / 2 + edge / 2, 0)]:
            time.append(at)
            value.append(high * level)
    time.append(end)
    value.append(0.0)
    return np.array(time), np.array(value)


def test_lock_command(tmp_path):
    period = stimulus.PERIOD
    ref_rises = 1e-9 + np.arange(40) * period
    offsets = np.where(np.arange(40) < 8, 3e-9, np.where(np.arange(40) % 2, 12e-12, -28e-12))
    end = ref_rises[-1] + 0.7 * period
    time_ref, ref = pulse_train(ref_rises, 0, end)
    time_div, div = pulse_train(ref_rises, offsets, end)
    time = np.unique(np.concatenate([time_ref, time_div, np.linspace(0, end, 3001)]))
    path = write_columns(tmp_path / "lock.dat", ["time", "v(ref)", "v(div)"], time,
                         np.interp(time, time_ref, ref), np.interp(time, time_div, div))

    result = run("lock", path, "--level", 0.9)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"phase_error_ps": pytest.approx(20, rel=1e-4)}


def charge_waveform(up, down, offset):
    """Current of a pump of the given UP and DN currents over the whole charge schedule."""
    plan = stimulus.schedule()
    edge = 10e-12
    breakpoints = {0.0: 0.0, plan.stop: 0.0}
    for ref, phase in zip(plan.ref_rises[2:], [0.0] * stimulus.warmup_cycles(stimulus.CYCLES_PER_STEP) + [c.phase for c in plan.cycles]):
        level = up if phase > 0 else -down
        first = ref + min(phase, 0.0)
        if phase != 0:
            breakpoints.update({first - edge / 2: 0.0, first + edge / 2: level,
                                first + abs(phase) - edge / 2: level,
                                first + abs(phase) + edge / 2: 0.0})
        # offset charge as a 2 ns triangle ahead of the widest pulse
        breakpoints.update({ref - 9e-9: 0.0, ref - 8e-9: offset / 1e-9, ref - 7e-9: 0.0})
    time = np.array(sorted(breakpoints))
    current = np.array([breakpoints[at] for at in time])
    extra = np.linspace(0, plan.stop, 20001)
    return np.union1d(time, extra), np.interp(np.union1d(time, extra), time, current)


def test_charge_command(tmp_path):
    time, current = charge_waveform(104e-6, 96e-6, -1.5e-15)
    path = write_columns(tmp_path / "charge.dat", ["time", "i(vmeter)"], time, current)

    result = run("charge", path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "min_gain_ua": pytest.approx(96, rel=1e-5),
        "slope_ua": pytest.approx(100, rel=1e-5),
        "q0_fc": pytest.approx(1.5, rel=1e-4),
        "q0_signed_fc": pytest.approx(-1.5, rel=1e-4),
        "slope_up_ua": pytest.approx(104, rel=1e-5),
        "slope_dn_ua": pytest.approx(96, rel=1e-5),
        "slope_balance_pct": pytest.approx(8, rel=1e-4),
    }


def test_charge_command_short_record_fails(tmp_path):
    time, current = charge_waveform(100e-6, 100e-6, 0.0)
    keep = time < time[-1] - 5e-9
    path = write_columns(tmp_path / "charge.dat", ["time", "i(vmeter)"], time[keep], current[keep])
    result = run("charge", path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "record spans" in result.stderr


@pytest.mark.parametrize("arguments", [
    ["charge", CASES / "absent.dat"],
    ["charge", CASES / "wrdata_cut.dat"],
    ["charge", CASES / "wrdata_nan.dat"],
    ["lock", CASES / "wrdata_ramp.dat", "--level", 0.9],
    ["lock", CASES / "wrdata_ramp.dat"],
])
def test_command_fails_without_figures(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
