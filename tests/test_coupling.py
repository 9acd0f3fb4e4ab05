from pathlib import Path

import pytest

import command
from command import figures
from padtrac import coupling
from padtrac.coupling import CouplingError

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "coupling_core.spice"


def run(*arguments):
    return command.run("padtrac.coupling", *arguments)


# known answer: xp to guo 3.5 fF, to gud 1.5 fF; xn to gdo 1 fF, to gdd 3 fF

def test_known_couplings():
    values = dict(coupling.figures(coupling.read_capacitors(KNOWN)))
    assert values["up_x_guo_ff"] == pytest.approx(3.5)
    assert values["up_x_gud_ff"] == pytest.approx(1.5)
    assert values["up_x_vcp_ff"] == pytest.approx(0.25)
    assert values["up_x_total_ff"] == pytest.approx(3.5 + 1.5 + 2 + 0.25 + 40)
    assert values["dn_x_total_ff"] == pytest.approx(1 + 3 + 0.5 + 0.1 + 20)
    assert values["dn_x_vcn_ff"] == pytest.approx(0.1)


def test_imbalance_sign_and_charge():
    values = dict(coupling.figures(coupling.read_capacitors(KNOWN)))
    assert values["up_gate_imbalance_ff"] == pytest.approx(2.0)
    assert values["dn_gate_imbalance_ff"] == pytest.approx(-2.0)
    assert values["up_coupling_charge_fc"] == pytest.approx(2.0 * 1.2)
    assert values["dn_coupling_charge_fc"] == pytest.approx(2.0 * 1.0)
    assert values["coupling_charge_fc"] == pytest.approx(4.4)


def test_command_prints_figures():
    result = run(KNOWN)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["coupling_charge_fc"] == pytest.approx(4.4)


def test_split_by_neighbour():
    rows = coupling.neighbours(coupling.read_capacitors(KNOWN))
    up = [(name, value) for name, value in rows if name.startswith("up_")]
    assert up[0] == ("up_x_by_VSS_ff", pytest.approx(40))
    assert dict(up)["up_x_by_xpump_guo_ff"] == pytest.approx(3.5)
    assert [value for name, value in up] == sorted((value for name, value in up), reverse=True)
    assert sum(value for name, value in up) == pytest.approx(3.5 + 1.5 + 2 + 0.25 + 40)
    dn = dict(rows)
    assert dn["dn_x_by_xpump_gdd_ff"] == pytest.approx(3)
    assert "dn_x_by_xpump_gdo_ff" in dn and "up_x_by_xpump_gdo_ff" not in dn


def test_split_printed_on_request():
    plain = figures(run(KNOWN).stdout)
    assert not any("_by_" in name for name in plain)
    result = run(KNOWN, "--split")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["dn_x_by_VSS_ff"] == pytest.approx(20)
    assert values["coupling_charge_fc"] == pytest.approx(4.4)


def test_split_without_x_node_fails(tmp_path):
    text = KNOWN.read_text().replace("xpump_xn ", "xpump_xq ")
    path = tmp_path / "core.spice"
    path.write_text(text)
    with pytest.raises(CouplingError, match="xpump_xn"):
        coupling.neighbours(coupling.read_capacitors(path))
    assert run(path, "--split").returncode != 0


def test_other_subcircuit_ignored():
    pairs = coupling.read_capacitors(KNOWN)
    assert coupling.between(pairs, "xpump_xp", "xpump_guo") == pytest.approx(3.5e-15)


def test_suffixes():
    assert coupling.spice_number("2f") == pytest.approx(2e-15)
    assert coupling.spice_number("1.5e-15") == pytest.approx(1.5e-15)
    assert coupling.spice_number("3MEG") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        coupling.spice_number("3fF")


def edited(tmp_path, old, new):
    path = tmp_path / "core.spice"
    text = KNOWN.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_garbled_value_fails(tmp_path):
    path = edited(tmp_path, "C7 xpump_xn xpump_gdd 3f", "C7 xpump_xn xpump_gdd 3fF")
    with pytest.raises(CouplingError, match="not a number"):
        coupling.read_capacitors(path)
    assert run(path).returncode != 0


def test_missing_gate_net_fails(tmp_path):
    path = edited(tmp_path, "C7 xpump_xn xpump_gdd 3f", "C7 xpump_xn xpump_gddx 3f")
    with pytest.raises(CouplingError, match="xpump_gdd"):
        coupling.figures(coupling.read_capacitors(path))


def test_cut_file_fails(tmp_path):
    path = edited(tmp_path, ".ends padtrac_core", "")
    with pytest.raises(CouplingError, match="cut short"):
        coupling.read_capacitors(path)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
