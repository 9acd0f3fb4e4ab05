import json

import numpy as np
import pytest

from padtrac import model, records
from padtrac.measure import MeasureError

PERIOD = 1.0 / records.F_REF


# spur arithmetic

def test_fundamental_of_a_pulse():
    width, amplitude = 1e-9, 100e-6
    found = records.fundamental([0.0, 5e-9, 5e-9 + width], [0.0, amplitude, 0.0], start=0.0)
    omega = 2 * np.pi / PERIOD
    expected = 2 / PERIOD * amplitude * 2 * np.sin(omega * width / 2) / omega
    assert abs(found) == pytest.approx(expected, rel=1e-9)


def test_fundamental_of_a_cosine_like_square_wave():
    # a square wave of amplitude A has a first harmonic of 4A/pi
    found = records.fundamental([0.0, PERIOD / 2], [1.0, -1.0], start=0.0)
    assert abs(found) == pytest.approx(4 / np.pi, rel=1e-9)


def test_fundamental_of_a_constant_is_zero():
    assert abs(records.fundamental([0.0], [3e-6], start=1e-9)) < 1e-18


def test_fundamental_needs_a_trace_before_the_period():
    with pytest.raises(MeasureError):
        records.fundamental([2e-9], [1e-6], start=1e-9)
    with pytest.raises(MeasureError):
        records.fundamental([], [], start=0.0)


def test_filter_impedance_at_the_reference_is_the_second_capacitor():
    impedance = records.filter_impedance(records.F_REF)
    assert abs(impedance) == pytest.approx(1 / (2 * np.pi * records.F_REF * (23e-9 + 2e-12)), rel=1e-3)
    assert abs(records.filter_impedance(1.0)) > 1e3


def test_sideband_known_answer():
    # 1 uA at 37.1 MHz: 0.1865 uV, 173.5 Hz of deviation, beta / 2 = 2.34e-6
    current = 1e-6
    deviation = 930e6 * current * abs(records.filter_impedance(records.F_REF))
    assert deviation == pytest.approx(173.4, rel=2e-3)
    assert records.sideband_dbc(current) == pytest.approx(20 * np.log10(deviation / (2 * records.F_REF)))
    assert records.sideband_dbc(2 * current) - records.sideband_dbc(current) == pytest.approx(6.0206, abs=1e-3)


def test_three_sigma_keeps_the_sign_of_the_mean():
    values = [1.0, 2.0, 3.0]
    assert records.three_sigma(values) == pytest.approx(2.0 + 3.0)
    assert records.three_sigma([-v for v in values]) == pytest.approx(-5.0)
    with pytest.raises(MeasureError):
        records.three_sigma([1.0])


def test_logged_reads_each_run(tmp_path):
    for k, value in enumerate((1.5, -2.5)):
        run = tmp_path / f"tt_sample_{k}"
        run.mkdir()
        (run / "run.log").write_text(f"Circuit: padtrac\nwidth_skew_ps = {value:e}\nother = 1\n")
    assert records.logged(tmp_path, ["width_skew_ps"]) == [{"width_skew_ps": 1.5}, {"width_skew_ps": -2.5}]


def test_logged_fails_on_a_missing_figure_or_no_runs(tmp_path):
    with pytest.raises(MeasureError):
        records.logged(tmp_path, ["width_skew_ps"])
    run = tmp_path / "tt_sample_0"
    run.mkdir()
    (run / "run.log").write_text("width_skew_ps = oops\n")
    with pytest.raises((MeasureError, ValueError)):
        records.logged(tmp_path, ["width_skew_ps"])
    (run / "run.log").write_text("tov_up_ns = 0.6\n")
    with pytest.raises(MeasureError):
        records.logged(tmp_path, ["width_skew_ps"])


def test_read_parameters_needs_every_corner_and_name(tmp_path):
    values = {name: 0.0 for name in model.NAMES}
    for corner in records.CORNERS:
        (tmp_path / f"{corner}.json").write_text(json.dumps(values))
    assert set(records.read_parameters(tmp_path)) == set(records.CORNERS)
    del values["T_OV_UP"]
    (tmp_path / "ff_hot.json").write_text(json.dumps(values))
    with pytest.raises(MeasureError):
        records.read_parameters(tmp_path)
    (tmp_path / "tt.json").unlink()
    with pytest.raises(MeasureError):
        records.read_parameters(tmp_path)


# with the model

def ideal(**changes):
    values = {name: 0.0 for name in model.NAMES}
    for point in model.POINTS:
        values[f"I_UP_{point}"] = values[f"I_DN_{point}"] = 100e-6
    for k, lead in enumerate(model.LEADS, 1):
        values[f"LEAD_{k}"] = lead * 1e9
    values.update(T_OV_UP=0.6, T_OV_DN=0.6)
    values.update(changes)
    return values


def test_ideal_pump_locks_at_zero_with_no_spur(tmp_path):
    spur, phase = records.locked_spur(ideal(), tmp_path)
    assert phase == pytest.approx(0.0, abs=1e-15)
    assert spur < -250
    assert records.sideband_dbc(0.0) == -np.inf


def test_offset_charge_locks_at_its_phase(tmp_path):
    # 2 fC of injected charge at every output is undone by a 20 ps DN lead
    values = ideal(**{f"{name}_{point}": 2e-15 for name in ("Q_INJ",) + model.LEADING
                      for point in model.POINTS})
    spur, phase = records.locked_spur(values, tmp_path)
    assert phase == pytest.approx(-20e-12, abs=0.05e-12)
    assert -200 < spur < -100


def test_linearity_of_an_ideal_pump():
    phases = np.round(np.arange(-5e-9, 5e-9 + 0.5e-12, 50e-12), 15)
    figures = records.linearity_figures(phases, 100e-6 * phases + 1e-15)
    assert figures["least_gain_ua"] == pytest.approx(100, rel=1e-6)
    assert figures["slope_ua"] == pytest.approx(100, rel=1e-6)
    assert figures["q0_fc"] == pytest.approx(1.0)
    assert records.linearity_verdicts({"least_gain_ua": 100, "slope_ua": 100, "q0_fc": 1.0}) == []
    assert records.linearity_verdicts({"least_gain_ua": -1, "slope_ua": 120, "q0_fc": -4.5}) == [
        "not monotonic", "slope", "zero-phase charge"]


def test_spur_cases_take_both_signs_of_mismatch_and_skew():
    values = ideal(Q_INJ_MID=1e-15)
    cases = records.spur_cases(values, 0.02, 60e-12, -0.2e-9)
    estimates = [case for name, case in cases.items() if name.startswith("estimate")]
    assert sorted((case["MISMATCH"], round(case["T_OV_UP"] - case["T_OV_DN"], 6)) for case in estimates) == [
        (-0.02, -0.06), (-0.02, 0.06), (0.02, -0.06), (0.02, 0.06)]
    assert all(case["I_LEAK_LOW"] == -0.2e-9 and case["Q_INJ_MID"] == 1e-15 for case in estimates)
    assert cases["mismatch alone"]["Q_INJ_MID"] == 0.0 and cases["mismatch alone"]["MISMATCH"] == 0.02
    assert cases["skew alone"]["T_OV_UP"] - cases["skew alone"]["T_OV_DN"] == pytest.approx(0.06)
    assert cases["leakage alone"]["I_LEAK_HIGH"] == -0.2e-9 and cases["leakage alone"]["MISMATCH"] == 0.0
    assert cases["injected charge alone"]["I_LEAK_MID"] == 0.0 and cases["injected charge alone"]["Q_INJ_MID"] == 1e-15


# mismatch samples

def write_samples(folder, corner, currents):
    for vout, pairs in currents.items():
        for k, (up, down) in enumerate(pairs, 1):
            run = folder / f"mismatch_{corner}_{vout:g}" / f"{corner}_vout_{vout:g}_sample_{k}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"mismatch_pct = 0\niup_ua = {up}\nidn_ua = {down}\n")


def test_mismatch_samples_signed_at_each_output(tmp_path):
    write_samples(tmp_path, "ss_cold", {0.45: [(101, 99), (100, 100)], 0.8: [(99, 101), (100.5, 99.5)],
                                         1.15: [(98, 102), (100, 100)]})
    found = records.mismatch_samples(tmp_path, "ss_cold")
    assert found[0.45] == pytest.approx([0.02, 0.0])
    assert found[0.8] == pytest.approx([-0.02, 0.01])
    assert found[1.15] == pytest.approx([-0.04, 0.0])


def test_mismatch_samples_fail_on_a_missing_output_or_an_uneven_count(tmp_path):
    write_samples(tmp_path / "short", "tt", {0.45: [(100, 100)], 0.8: [(100, 100)]})
    with pytest.raises(MeasureError):
        records.mismatch_samples(tmp_path / "short", "tt")
    write_samples(tmp_path / "uneven", "tt", {0.45: [(100, 100)] * 2, 0.8: [(100, 100)] * 3,
                                             1.15: [(100, 100)] * 2})
    with pytest.raises(MeasureError):
        records.mismatch_samples(tmp_path / "uneven", "tt")


def test_mismatch_samples_fail_on_a_garbled_log(tmp_path):
    write_samples(tmp_path, "tt", {vout: [(100, 100)] for vout in model.OUTPUTS})
    (tmp_path / "mismatch_tt_0.8" / "tt_vout_0.8_sample_1" / "run.log").write_text("iup_ua = 100\nidn_ua = 1e2x\n")
    with pytest.raises(MeasureError):
        records.mismatch_samples(tmp_path, "tt")
