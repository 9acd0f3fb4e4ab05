from pathlib import Path

import numpy as np
import pytest

from padtrac import measure, plots, stimulus
from padtrac.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = stimulus.PERIOD


# currents

def write_runs(folder, corner, logs):
    for vout, text in logs.items():
        run = folder / "spec" / "mismatch" / f"{corner}_vout_{vout:g}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


def test_held_currents(tmp_path):
    write_runs(tmp_path, "ss_hot", {0.45: "iup_ua = 100.4\nidn_ua = 99.6\n", 0.8: "iup_ua = 100\nidn_ua = 100.1\n",
                                    1.15: "mismatch_pct = -1\niup_ua = 99.5\nidn_ua = 100.5\n"})
    vout, up, down = plots.held_currents(tmp_path, "ss_hot")
    assert vout == pytest.approx([0.45, 0.8, 1.15])
    assert up * 1e6 == pytest.approx([100.4, 100, 99.5])
    assert down * 1e6 == pytest.approx([99.6, 100.1, 100.5])


@pytest.mark.parametrize("logs", [{0.45: "iup_ua = 100\nidn_ua = 100\n", 0.8: "iup_ua = 100\nidn_ua = 100\n"},
                                  {0.45: "iup_ua = 100\nidn_ua = 100\n", 0.8: "iup_ua = 100\n",
                                   1.15: "iup_ua = 100\nidn_ua = 100\n"},
                                  {0.45: "iup_ua = 100\nidn_ua = 100\n", 0.8: "iup_ua = 100\nidn_ua = 1O0\n",
                                   1.15: "iup_ua = 100\nidn_ua = 100\n"}])
def test_held_currents_fail_on_a_missing_run_or_figure(tmp_path, logs):
    write_runs(tmp_path, "tt", logs)
    with pytest.raises(MeasureError):
        plots.held_currents(tmp_path, "tt")


# samples

def test_printed_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 11\nmismatch_pct = 1.6014153506e+00\niup_mid_ua = 99.4\n")
    assert plots.printed_figure(log, "mismatch_pct") == pytest.approx(1.6014153506)


@pytest.mark.parametrize("text", ["iup_mid_ua = 99.4\n", "mismatch_pct = 1\nmismatch_pct = 2\n",
                                  "mismatch_pct = 1.6e+0x\n", "mismatch_pct = nan\n"])
def test_printed_figure_needs_one_number(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        plots.printed_figure(log, "mismatch_pct")


def test_mean_3sigma_uses_sample_sigma():
    assert plots.mean_3sigma([1.0, 2.0, 3.0]) == pytest.approx((2 - 3 * 1.0, 2 + 3 * 1.0))
    assert plots.mean_3sigma([-3.0, -2.0, -1.0]) == pytest.approx((-5.0, 1.0))
    with pytest.raises(MeasureError):
        plots.mean_3sigma([1.0])


# lock

def test_cycle_errors_nearest_edge_and_sign():
    ref = 1e-9 + np.arange(10) * PERIOD
    offsets = np.array([3e-9, -2e-9, 40e-12, -25e-12, 10e-12, -5e-12, 2e-12, 0, -1e-12, 1e-12])
    times, errors = measure.cycle_errors(ref, ref + offsets, end=ref[-1] + PERIOD)
    assert times == pytest.approx(ref)
    assert errors == pytest.approx(offsets, abs=1e-18)


def test_cycle_errors_skip_divider_cycle():
    # a divider edge missing after the third reference edge is read against its neighbours
    ref = np.arange(8) * PERIOD
    div = np.delete(ref + 15e-12, 3)
    _, errors = measure.cycle_errors(ref, div, end=ref[-1] + PERIOD)
    assert errors[3] == pytest.approx(15e-12 - PERIOD)
    assert np.delete(errors, 3) == pytest.approx(15e-12, abs=1e-18)


def test_cycle_errors_leave_out_cut_cycle():
    ref = np.arange(8) * PERIOD
    times, _ = measure.cycle_errors(ref, ref, end=ref[-1] + 0.3 * PERIOD)
    assert len(times) == 7


def test_cycle_errors_without_edges_fail():
    with pytest.raises(MeasureError):
        measure.cycle_errors([0.0], [0.0], end=PERIOD)


# charge

def test_charge_curve_of_an_ideal_pump(tmp_path):
    # 1 ps ramps centred on the pulse ends keep each pulse's area exact
    plan = stimulus.schedule()
    time, current = [0.0], [0.0]
    for cycle in plan.cycles:
        if cycle.phase:
            first = min(cycle.ref_rise, cycle.div_rise)
            last = first + abs(cycle.phase)
            level = 100e-6 if cycle.phase > 0 else -100e-6
            time += [first - 0.5e-12, first + 0.5e-12, last - 0.5e-12, last + 0.5e-12]
            current += [0.0, level, level, 0.0]
    time.append(plan.stop)
    current.append(0.0)
    path = tmp_path / "charge.dat"
    with open(path, "w") as handle:
        handle.write(" time  i(vmeter)\n")
        handle.writelines(f" {at:.12e} {level:.12e}\n" for at, level in zip(time, current))

    phases, charges = plots.charge_curve(path)
    assert phases == pytest.approx(stimulus.STEPS)
    assert charges == pytest.approx(100e-6 * np.array(stimulus.STEPS), abs=1e-21)
