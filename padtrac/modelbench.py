"""Command bench of the model row, run by signoff at each corner."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from padtrac import measure, model, stimulus
from padtrac.measure import MeasureError

ROOT = model.ROOT
STEPS = (-5e-9, -1e-9, -0.2e-9, -20e-12, 0.0, 20e-12, 0.2e-9, 1e-9, 5e-9)
CYCLES_PER_STEP = 2
LEAD_STEPS = tuple(sorted([-lead for lead in model.LEADS] + [0.0] + list(model.LEADS)))
ZERO_SETTLED = 0.2e-15


def deck(bench, header, netlist, params=None):
    """A bench deck with the corner's header and cells, its includes made absolute."""
    params = dict(params or {})
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        include = re.match(r"\.include\s+(\S+)\s*$", line)
        param = re.match(r"\.param\s+(\w+)\s*=\s*\S+\s*$", line)
        if include and (ROOT / include.group(1)).is_file():
            line = f".include {ROOT / include.group(1)}"
        elif param and param.group(1) in params:
            line = f".param {param.group(1)}={params.pop(param.group(1))}"
        text.append(line)
    if params:
        raise MeasureError(f"{bench} has no .param line for {', '.join(params)}")
    return "\n".join(text) + "\n"


class Corner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist

    def simulate(self, name, bench, params=None, extra=None, names=()):
        """Runs one deck in its own folder and returns its printed figures."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file_name, text in (extra or {}).items():
            (folder / file_name).write_text(text)
        (folder / "run.sp").write_text(deck(bench, self.header, self.netlist, params))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                capture_output=True, text=True)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"{name}: ngspice exit {result.returncode}, see {folder / 'run.log'}")
        return folder, measure.printed_figures(result.stdout, names, name)


def phase_run(corner, name, steps, vout):
    """Net charge of every cycle of a phase run on the assembled chip."""
    plan = stimulus.schedule(steps, CYCLES_PER_STEP)
    folder, _ = corner.simulate(name, "model_sweep.sp", {"vout": vout},
                                extra={"model_stimulus.inc": stimulus.render(plan)})
    time, current = measure.read_wrdata(folder / "model_sweep.dat", count=2).values()
    return plan.cycles, measure.window_charges(time, current, [(cycle.start, cycle.stop) for cycle in plan.cycles])


def leads(corner, vout):
    """Net charge per cycle at zero phase error and with UP or DN leading by
    each of the model's leads, from one run."""
    cycles, charges = phase_run(corner, f"leads_{vout:g}", LEAD_STEPS, vout)
    zero = [charge for cycle, charge in zip(cycles, charges) if cycle.phase == 0.0]
    if abs(zero[-1] - zero[-2]) > ZERO_SETTLED:
        raise MeasureError(f"leads_{vout:g}: the charge at zero phase error has not settled "
                           f"({(zero[-1] - zero[-2]) * 1e15:+.3f} fC in a cycle)")
    return {cycle.phase: charge for cycle, charge in zip(cycles, charges)}


def source_currents(corner):
    """UP and DN currents in A with OUT held at each of the model's outputs."""
    up, down = [], []
    for vout in model.OUTPUTS:
        _, held = corner.simulate(f"currents_{vout:g}", "mismatch.sp", {"vout": vout},
                                  names=["iup_ua", "idn_ua"])
        up.append(held["iup_ua"] * 1e-6)
        down.append(held["idn_ua"] * 1e-6)
    return up, down


def block_figures(corner):
    """Source currents, minimum pulses, charge per cycle at each lead, and leakage at each output."""
    up, down = source_currents(corner)
    _, overlap = corner.simulate("overlap", "overlap.sp", names=["tov_up_ns", "tov_dn_ns"])
    blocks = {
        "i_up": up, "i_dn": down, "leak": [], "q0": [],
        "q_up": [[] for _ in model.LEADS], "q_dn": [[] for _ in model.LEADS],
    }
    for vout in model.OUTPUTS:
        _, park = corner.simulate(f"leakage_{vout:g}", "leakage.sp", {"vout": vout},
                                  names=["leak_signed_na"])
        blocks["leak"].append(park["leak_signed_na"] * 1e-9)
        charges = leads(corner, vout)
        blocks["q0"].append(charges[0.0])
        for k, lead in enumerate(model.LEADS):
            blocks["q_up"][k].append(charges[lead])
            blocks["q_dn"][k].append(charges[-lead])
    return blocks, overlap["tov_up_ns"] * 1e-9, overlap["tov_dn_ns"] * 1e-9


def transistor_sweep(corner, vout):
    """Net charge of the last cycle of each of STEPS."""
    cycles, charges = phase_run(corner, f"sweep_{vout:g}", STEPS, vout)
    last = {cycle.step: charge for cycle, charge in zip(cycles, charges)}
    return np.array([last[step] for step in range(len(STEPS))])


def report(blocks, values, q_transistor, q_model):
    ratio, (row, column) = model.agreement(q_model, q_transistor)
    lines = [("agreement", ratio),
             ("worst_vout", model.OUTPUTS[row]),
             ("worst_phase_ps", STEPS[column] * 1e12),
             ("worst_error_fc", (q_model[row, column] - q_transistor[row, column]) * 1e15)]
    for point, vout in zip(model.POINTS, model.OUTPUTS):
        suffix = point.lower()
        lines += [(f"i_up_{suffix}_ua", values[f"I_UP_{point}"] * 1e6),
                  (f"i_dn_{suffix}_ua", values[f"I_DN_{point}"] * 1e6),
                  (f"q0_{suffix}_fc", blocks["q0"][model.OUTPUTS.index(vout)] * 1e15),
                  (f"q_inj_{suffix}_fc", values[f"Q_INJ_{point}"] * 1e15),
                  *[(f"q_{source.lower()}_{k}_{suffix}_fc", values[f"Q_{source}_{k}_{point}"] * 1e15)
                    for source in ("UP", "DN") for k in range(1, len(model.LEADS) + 1)],
                  (f"leak_{suffix}_na", values[f"I_LEAK_{point}"] * 1e9)]
    lines += [("tov_up_ns", values["T_OV_UP"]), ("tov_dn_ns", values["T_OV_DN"])]
    return lines


def main(argv=None):
    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"model bench: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        corner = Corner(folder, header, netlist)
        blocks, tov_up, tov_dn = block_figures(corner)
        values = model.parameters(blocks, tov_up, tov_dn)
        q_transistor = np.array([transistor_sweep(corner, vout) for vout in model.OUTPUTS])

        rtl = model.Model(Path(folder) / "model", values)
        q_model = np.array([rtl.sweep(vout, STEPS) for vout in model.OUTPUTS])
        lines = report(blocks, values, q_transistor, q_model)
    except (MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    (Path(folder) / "parameters.json").write_text(json.dumps(values, indent=1) + "\n")
    with open(Path(folder) / "compare.csv", "w") as handle:
        handle.write("vout,phase_ps,q_transistor_fc,q_model_fc\n")
        for row, vout in enumerate(model.OUTPUTS):
            for column, phase in enumerate(STEPS):
                handle.write(f"{vout},{phase * 1e12:g},{q_transistor[row, column] * 1e15:.4f},"
                             f"{q_model[row, column] * 1e15:.4f}\n")
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
