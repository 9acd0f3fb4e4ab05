import numpy as np
import pytest

from padtrac import measure, model, modelbench, stimulus
from padtrac.measure import MeasureError

FEMTO = 1e-15
PERIOD = stimulus.PERIOD


def flat(value):
    return [value] * len(model.OUTPUTS)


# parameter arithmetic

def blocks(**changes):
    figures = {"i_up": [110e-6, 100e-6, 90e-6], "i_dn": [95e-6, 100e-6, 105e-6],
               "leak": [1e-9, 0.0, -1e-9], "q0": [2e-15, 0.0, -3e-15],
               "q_up": [flat(0.0) for _ in model.LEADS], "q_dn": [flat(0.0) for _ in model.LEADS]}
    figures.update(changes)
    return figures


def test_overlap_charge_known_answer():
    q = model.overlap_charge(q=1e-15, i_up=100e-6, i_dn=90e-6, tov_up=0.6e-9, tov_dn=0.5e-9, leak=0.0)
    assert q == pytest.approx(1e-15 - 60e-15 + 45e-15, abs=1e-21)


def test_overlap_charge_with_either_source_leading():
    up = model.overlap_charge(300e-15, 100e-6, 90e-6, 0.6e-9, 0.5e-9, 0.0, phase=2e-9)
    assert up == pytest.approx(300e-15 - 100e-6 * 2.6e-9 + 90e-6 * 0.5e-9, abs=1e-21)
    dn = model.overlap_charge(-300e-15, 100e-6, 90e-6, 0.6e-9, 0.5e-9, 0.0, phase=-2e-9)
    assert dn == pytest.approx(-300e-15 - 100e-6 * 0.6e-9 + 90e-6 * 2.5e-9, abs=1e-21)


def test_overlap_charge_takes_leakage_out_of_the_idle_time():
    base = model.overlap_charge(0.0, 100e-6, 100e-6, 0.6e-9, 0.5e-9, 0.0, phase=-1e-9)
    leaky = model.overlap_charge(0.0, 100e-6, 100e-6, 0.6e-9, 0.5e-9, 2e-9, phase=-1e-9)
    assert leaky - base == pytest.approx(-2e-9 * (PERIOD - 1.6e-9), rel=1e-9)


@pytest.mark.parametrize("tov_up, tov_dn", [(0.0, 0.6e-9), (0.6e-9, -1e-12), (0.6e-9, PERIOD)])
def test_overlap_charge_rejects_a_pulse_that_is_no_minimum_pulse(tov_up, tov_dn):
    with pytest.raises(MeasureError):
        model.overlap_charge(0.0, 100e-6, 100e-6, tov_up, tov_dn, 0.0)


def test_parameters_tables_and_units():
    values = model.parameters(blocks(), 0.6e-9, 0.6e-9)
    assert values["I_UP_LOW"] == pytest.approx(110e-6)
    assert values["I_DN_HIGH"] == pytest.approx(105e-6)
    assert values["T_OV_UP"] == pytest.approx(0.6)
    assert values["LEAD_2"] == pytest.approx(model.LEADS[1] * 1e9)
    assert values["Q_INJ_MID"] == pytest.approx(0.0, abs=1e-21)
    assert values["Q_INJ_LOW"] == pytest.approx(2e-15 - 110e-6 * 0.6e-9 + 95e-6 * 0.6e-9
                                                - 1e-9 * (PERIOD - 0.6e-9))
    assert values["MISMATCH"] == 0.0
    assert set(values) == set(model.NAMES)


def test_parameters_lead_charges():
    lead = model.LEADS[2]
    up = [flat(0.0) for _ in model.LEADS]
    dn = [flat(0.0) for _ in model.LEADS]
    up[2] = flat(100e-6 * lead - 1.5e-15)
    dn[2] = flat(-100e-6 * lead + 2.5e-15)
    values = model.parameters(blocks(q_up=up, q_dn=dn), 0.6e-9, 0.6e-9)
    assert values["Q_UP_3_MID"] == pytest.approx(-1.5e-15, abs=1e-21)
    assert values["Q_DN_3_MID"] == pytest.approx(+2.5e-15, abs=1e-21)
    assert values["Q_UP_3_LOW"] == pytest.approx(100e-6 * lead - 1.5e-15 - 110e-6 * (0.6e-9 + lead)
                                                 + 95e-6 * 0.6e-9 - 1e-9 * (PERIOD - 0.6e-9 - lead))


@pytest.mark.parametrize("changes", [{"i_up": [100e-6, 100e-6]}, {"q0": [0.0] * 4},
                                     {"i_dn": [100e-6, 0.0, 100e-6]},
                                     {"q_up": [flat(0.0)] * (len(model.LEADS) - 1)},
                                     {"q_dn": [flat(0.0)] * (len(model.LEADS) - 1) + [[0.0, float("nan"), 0.0]]}])
def test_parameters_reject_short_or_bad_tables(changes):
    with pytest.raises(MeasureError):
        model.parameters(blocks(**changes), 0.6e-9, 0.6e-9)


def test_parameters_need_every_block_figure():
    figures = blocks()
    del figures["q_dn"]
    with pytest.raises(MeasureError):
        model.parameters(figures, 0.6e-9, 0.6e-9)


# agreement

def test_agreement_known_answer():
    transistor = np.array([100e-15, 10e-15, 0.0])
    ratio, where = model.agreement(transistor + [4e-15, 0.5e-15, 0.3e-15], transistor)
    assert ratio == pytest.approx(0.8)
    assert where == (0,)


def test_agreement_worst_in_either_order():
    transistor = np.array([0.0, 10e-15, 100e-15])
    ratio, where = model.agreement(transistor + [0.3e-15, 0.5e-15, 4e-15], transistor)
    assert (ratio, where) == (pytest.approx(0.8), (2,))
    ratio, where = model.agreement(transistor + [0.9e-15, 0.5e-15, 4e-15], transistor)
    assert (ratio, where) == (pytest.approx(0.9), (0,))


def test_agreement_allowance_is_five_percent_or_one_femtocoulomb():
    assert model.agreement([210e-15], [200e-15])[0] == pytest.approx(1.0)
    assert model.agreement([-190e-15], [-200e-15])[0] == pytest.approx(1.0)
    assert model.agreement([2e-15], [0.0])[0] == pytest.approx(2.0)


def test_agreement_rejects_bad_inputs():
    with pytest.raises(MeasureError):
        model.agreement([1e-15, 2e-15], [1e-15])
    with pytest.raises(MeasureError):
        model.agreement([float("nan")], [1e-15])
    with pytest.raises(MeasureError):
        model.agreement([], [])


# the model itself

CURRENTS = blocks(leak=flat(0.0))
LINEAR = blocks(leak=flat(0.0),
                q_up=[[q + i * lead for q, i in zip(CURRENTS["q0"], CURRENTS["i_up"])] for lead in model.LEADS],
                q_dn=[[q - i * lead for q, i in zip(CURRENTS["q0"], CURRENTS["i_dn"])] for lead in model.LEADS])
VALUES = model.parameters(LINEAR, 0.6e-9, 0.5e-9)


def test_linear_blocks_give_one_injected_charge_at_every_lead():
    for point in model.POINTS:
        for name in model.LEADING:
            assert VALUES[f"{name}_{point}"] == pytest.approx(VALUES[f"Q_INJ_{point}"], abs=1e-21)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model.Model(tmp_path_factory.mktemp("model"), VALUES)


def test_model_gives_back_zero_phase_charge_and_source_currents(compiled):
    phases = [-2e-9, -20e-12, 0.0, 20e-12, 2e-9]
    for vout, q0, i_up, i_dn in zip(model.OUTPUTS, [2e-15, 0.0, -3e-15], [110e-6, 100e-6, 90e-6],
                                    [95e-6, 100e-6, 105e-6]):
        charges = compiled.sweep(vout, phases)
        assert charges[2] == pytest.approx(q0, abs=1e-19)
        assert charges[4] - charges[2] == pytest.approx(i_up * 2e-9, rel=1e-6)
        assert charges[0] - charges[2] == pytest.approx(-i_dn * 2e-9, rel=1e-6)
        assert charges[3] - charges[2] == pytest.approx(i_up * 20e-12, rel=1e-4)
        assert charges[1] - charges[2] == pytest.approx(-i_dn * 20e-12, rel=1e-4)


def test_model_interpolates_between_outputs(compiled):
    low, high = compiled.sweep(0.625, [0.0, 1e-9])
    assert high - low == pytest.approx(105e-6 * 1e-9, rel=1e-6)


def test_model_mismatch_term(tmp_path):
    values = dict(VALUES, MISMATCH=0.02)
    charges = model.Model(tmp_path, values).sweep(0.8, [-1e-9, 0.0, 1e-9])
    assert charges[2] - charges[1] == pytest.approx(101e-6 * 1e-9, rel=1e-6)
    assert charges[1] - charges[0] == pytest.approx(99e-6 * 1e-9, rel=1e-6)


def test_model_interpolates_the_injected_charge_between_leads(tmp_path):
    q = VALUES["Q_INJ_MID"]
    values = dict(VALUES, Q_UP_1_MID=q - 1e-15, Q_UP_2_MID=q - 2e-15, Q_UP_3_MID=q - 3e-15,
                  Q_UP_4_MID=q - 4e-15, Q_DN_1_MID=q + 1e-15, Q_DN_2_MID=q + 3e-15)
    phases = [0.0, 0.05e-9, 0.2e-9, 2.25e-9, 4e-9, -0.05e-9, -0.1e-9, -0.2e-9]
    charges = model.Model(tmp_path, values).sweep(0.8, phases)
    excess = charges - charges[0] - np.where(np.array(phases) > 0, 100e-6, 100e-6) * np.array(phases)
    step = (0.2 - 0.1) / (0.35 - 0.1)
    assert excess[1:5] == pytest.approx([-0.5e-15, -(1 + step) * 1e-15, -3.5e-15, -4e-15], abs=1e-20)
    assert excess[5:] == pytest.approx([0.5e-15, 1e-15, (1 + 2 * step) * 1e-15], abs=1e-20)


def test_model_leaks_while_both_sources_are_off(tmp_path):
    values = dict(VALUES, I_LEAK_MID=2e-9)
    leaky = model.Model(tmp_path, values).sweep(0.8, [0.0, 1e-9])
    assert leaky[0] == pytest.approx(2e-9 * (PERIOD - 0.6e-9), abs=1e-20)
    assert leaky[1] - leaky[0] == pytest.approx((100e-6 - 2e-9) * 1e-9, rel=1e-6)


def test_model_rejects_a_phase_outside_the_cycle(compiled):
    with pytest.raises(MeasureError):
        compiled.sweep(0.8, [0.0, 13e-9])


def test_model_needs_every_parameter(tmp_path):
    values = dict(VALUES)
    del values["Q_DN_4_HIGH"]
    with pytest.raises(MeasureError):
        model.Model(tmp_path, values)


# bench plumbing

def test_figures_read_printed_lines():
    log = "Circuit: x\ni_up_low_ua = 1.002e+02\n tov_up_ns = 6.1e-01 \nother = 3\n"
    assert measure.printed_figures(log, ["i_up_low_ua", "tov_up_ns"], "run") == {
        "i_up_low_ua": pytest.approx(100.2), "tov_up_ns": pytest.approx(0.61)}


@pytest.mark.parametrize("log", ["i_up_low_ua = 1.0\n", "i_up_low_ua = 1.0\ntov_up_ns = 1.0e-0x1\n",
                                 "i_up_low_ua = 1.0\ntov_up_ns = nan\n"])
def test_figures_fail_when_missing_or_garbled(log):
    with pytest.raises(MeasureError):
        measure.printed_figures(log, ["i_up_low_ua", "tov_up_ns"], "run")


def test_deck_sets_output_and_corner_files():
    text = modelbench.deck("zerophase.sp", "/run/header.spice", "/run/cells.spice", {"vout": 1.15})
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param vout=1.15" in lines
    assert f".include {model.ROOT / 'circuits' / 'padtrac.spice'}" in lines


def test_deck_fails_on_a_parameter_it_lacks():
    with pytest.raises(MeasureError):
        modelbench.deck("zerophase.sp", "h", "n", {"vdd": 1.8})


def test_deck_holds_the_mismatch_bench_at_each_output():
    for vout in model.OUTPUTS:
        lines = modelbench.deck("mismatch.sp", "h", "n", {"vout": vout}).splitlines()
        assert [line for line in lines if line.startswith(".param vout")] == [f".param vout={vout}"]


class HeldOutput:
    """A corner whose mismatch runs print the given log at each output voltage."""

    def __init__(self, logs):
        self.logs = logs
        self.runs = []

    def simulate(self, name, bench, params=None, extra=None, names=()):
        self.runs.append((bench, params))
        return None, measure.printed_figures(self.logs[params["vout"]], names, name)


def test_source_currents_in_amperes_at_each_output():
    corner = HeldOutput({0.45: "mismatch_pct = 0.8\niup_ua = 100.4\nidn_ua = 99.6\n",
                         0.8: "iup_ua = 100.0\nidn_ua = 100.1\n",
                         1.15: "idn_ua = 100.5\niup_ua = 99.5\n"})
    up, down = modelbench.source_currents(corner)
    assert up == pytest.approx([100.4e-6, 100.0e-6, 99.5e-6], rel=1e-12)
    assert down == pytest.approx([99.6e-6, 100.1e-6, 100.5e-6], rel=1e-12)
    assert corner.runs == [("mismatch.sp", {"vout": vout}) for vout in model.OUTPUTS]


@pytest.mark.parametrize("middle", ["iup_ua = 100.0\n", "iup_ua = 100.0\nidn_ua = 1OO\n",
                                    "iup_ua = 100.0\nidn_ua = 100.1\nidn_ua = 100.2\n"])
def test_source_currents_fail_on_a_missing_or_garbled_current(middle):
    corner = HeldOutput({0.45: "iup_ua = 100\nidn_ua = 100\n", 0.8: middle, 1.15: "iup_ua = 100\nidn_ua = 100\n"})
    with pytest.raises(MeasureError):
        modelbench.source_currents(corner)
