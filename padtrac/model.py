"""Parameters and runs of the real-number model in model/padtrac.sv."""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from padtrac import stimulus
from padtrac.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "padtrac.sv", ROOT / "model" / "padtrac_sweep.sv")
OUTPUTS = (0.45, 0.8, 1.15)
POINTS = ("LOW", "MID", "HIGH")
TABLES = ("I_UP", "I_DN", "Q_INJ", "Q_APART_UP", "Q_APART_DN", "T_SETTLE_UP", "T_SETTLE_DN", "I_LEAK")
SCALARS = ("T_OV_UP", "T_OV_DN", "MISMATCH")
NAMES = tuple(f"{table}_{point}" for table in TABLES for point in POINTS) + SCALARS
BLOCKS = ("i_up", "i_dn", "leak", "q0", "q_up_lead", "q_dn_lead", "settle_up", "settle_dn")
ALLOWANCE_SHARE = 0.05
ALLOWANCE_FLOOR = 1e-15


def overlap_charge(q, i_up, i_dn, tov_up, tov_dn, leak, phase=0.0, period=stimulus.PERIOD):
    """Charge beyond the source currents and the leakage in a cycle that carried q.

    With DIV phase after REF, UP is on for tov_up + phase and DN for tov_dn
    (the other way round for a negative phase), and the leakage flows while
    both are off.
    """
    for name, value in (("tov_up", tov_up), ("tov_dn", tov_dn)):
        if not 0 < value < period / 2:
            raise MeasureError(f"{name} = {value!r} s is not a minimum pulse")
    busy = abs(phase) + max(tov_up, tov_dn)
    return (q - i_up * (tov_up + max(phase, 0.0)) + i_dn * (tov_dn + max(-phase, 0.0))
            - leak * (period - busy))


def apart_charge(together, led, lead, settle):
    """Overlap charge with one source far ahead, from the one measured after a lead.

    The model moves from the together value to the apart one as
    1 - exp(-lead / settle).
    """
    if not settle > 0:
        raise MeasureError(f"settling time {settle!r} s is not positive")
    return together + (led - together) / (1.0 - np.exp(-abs(lead) / settle))


def parameters(blocks, lead, tov_up, tov_dn, mismatch=0.0):
    """Model parameters in its own units (A, C, ns) from block figures in SI units.

    blocks holds one value at each of OUTPUTS for each name in BLOCKS: the
    source currents, the leakage, the net charge per cycle at zero phase error
    and with UP or DN leading by lead, and each source's settling time.
    """
    for name in BLOCKS:
        if name not in blocks:
            raise MeasureError(f"block figure {name} missing")
        if len(blocks[name]) != len(OUTPUTS):
            raise MeasureError(f"{name} has {len(blocks[name])} values, {len(OUTPUTS)} expected")
        if not np.all(np.isfinite(blocks[name])):
            raise MeasureError(f"{name} is not finite: {blocks[name]}")
    for name in ("i_up", "i_dn", "settle_up", "settle_dn"):
        if min(blocks[name]) <= 0:
            raise MeasureError(f"{name} is not positive: {blocks[name]}")

    tables = {name: [] for name in TABLES}
    for k in range(len(OUTPUTS)):
        i_up, i_dn, leak = blocks["i_up"][k], blocks["i_dn"][k], blocks["leak"][k]
        settle_up, settle_dn = blocks["settle_up"][k], blocks["settle_dn"][k]

        def overlap(q, phase):
            return overlap_charge(q, i_up, i_dn, tov_up, tov_dn, leak, phase)

        together = overlap(blocks["q0"][k], 0.0)
        tables["I_UP"].append(i_up)
        tables["I_DN"].append(i_dn)
        tables["I_LEAK"].append(leak)
        tables["Q_INJ"].append(together)
        tables["Q_APART_UP"].append(
            apart_charge(together, overlap(blocks["q_up_lead"][k], lead), lead, settle_up))
        tables["Q_APART_DN"].append(
            apart_charge(together, overlap(blocks["q_dn_lead"][k], -lead), lead, settle_dn))
        tables["T_SETTLE_UP"].append(settle_up * 1e9)
        tables["T_SETTLE_DN"].append(settle_dn * 1e9)

    result = {}
    for table in TABLES:
        for point, value in zip(POINTS, tables[table]):
            result[f"{table}_{point}"] = float(value)
    result.update(T_OV_UP=tov_up * 1e9, T_OV_DN=tov_dn * 1e9, MISMATCH=float(mismatch))
    bad = [name for name, value in result.items() if not np.isfinite(value)]
    if bad:
        raise MeasureError(f"not finite: {', '.join(bad)}")
    return result


def agreement(q_model, q_transistor):
    """Worst |Qm - Qt| over max(5 % of |Qt|, 1 fC), and the index where it occurs."""
    q_model = np.asarray(q_model, dtype=float)
    q_transistor = np.asarray(q_transistor, dtype=float)
    if q_model.shape != q_transistor.shape or q_model.size == 0:
        raise MeasureError("model and transistor charges differ in shape")
    if not (np.all(np.isfinite(q_model)) and np.all(np.isfinite(q_transistor))):
        raise MeasureError("a charge is not finite")
    allowance = np.maximum(ALLOWANCE_SHARE * np.abs(q_transistor), ALLOWANCE_FLOOR)
    ratio = np.abs(q_model - q_transistor) / allowance
    worst = int(np.argmax(ratio))
    return float(ratio.flat[worst]), np.unravel_index(worst, ratio.shape)


def write_parameters(path, values):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    lines = ["// generated by padtrac.model from the block runs of one corner"]
    lines += [f"localparam real {name} = {values[name]:.12e};" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


class Model:
    """The model compiled with one set of parameters in its own folder."""

    def __init__(self, folder, values):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise MeasureError(f"{tool} not found on the PATH")
        write_parameters(self.folder / "model_parameters.svh", values)
        self._run(["iverilog", "-g2012", "-I", str(self.folder), "-o", "sweep.vvp",
                   *map(str, SOURCES)], "iverilog")

    def _run(self, command, name):
        result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in result.stderr.lower():
            raise MeasureError(f"{name} failed: {(result.stderr or result.stdout).strip()[-400:]}")
        return result.stdout

    def sweep(self, vout, phases, cycles=2, trace=None):
        """Net charge per cycle (C) at each phase error (s), last of cycles a step."""
        phases = np.asarray(phases, dtype=float)
        steps = self.folder / f"steps_{vout:g}.txt"
        steps.write_text("".join(f"{phase * 1e12:.6f}\n" for phase in phases))
        command = ["vvp", "-n", "sweep.vvp", f"+vout={vout!r}", f"+cycles={cycles}",
                   f"+steps={steps.name}"]
        if trace is not None:
            command.append(f"+trace={trace}")
        output = self._run(command, f"sweep_{vout:g}")

        rows = []
        for line in output.splitlines():
            words = line.split()
            if words and words[0] == "charge":
                if len(words) != 3:
                    raise MeasureError(f"model sweep: unparsed line {line!r}")
                try:
                    rows.append([float(words[1]) * 1e-12, float(words[2])])
                except (ValueError, IndexError):
                    raise MeasureError(f"model sweep: unparsed line {line!r}") from None
        rows = np.array(rows).reshape(-1, 2)
        if len(rows) != len(phases) or not np.allclose(rows[:, 0], phases, rtol=0, atol=1e-15):
            raise MeasureError(f"model sweep gave {len(rows)} steps, {len(phases)} expected")
        return rows[:, 1]
