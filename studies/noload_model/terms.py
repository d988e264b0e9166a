#!/usr/bin/env python3
"""Per-diode no-load terms of one pump, ngspice beside the model."""

import argparse
import csv
import importlib.util
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from latvolt import model  # noqa: E402
from studies import pump_decks  # noqa: E402
from studies.noload_model import run  # noqa: E402

HERE = Path(__file__).resolve().parent
COLUMNS = ("case", "diode", "forward_fc", "reverse_fc", "end_drop_mv", "upper_mean_v")


def committed_design(chip):
    """The model's design of a chip's committed sizing file, as latvolt.sizing builds it."""
    table = tomllib.loads((ROOT / "design" / chip / "sizing.toml").read_text())["design"]
    return model.Design(
        stages=table["stages"], diode_w=table["diode_w_um"], diode_l=table["diode_l_um"],
        c_stage_pf=table["c_stage_pf"], c_out_pf=table["c_out_pf"], device=table["device"],
        driver_nfet_w_um=table["driver_nfet_w_um"], driver_pfet_w_um=table["driver_pfet_w_um"],
        natives=table["native_diodes"], native_w=table["native_w_um"],
        native_l=table["native_l_um"])


def committed_model(version):
    """Model version 4 as committed (git show HEAD:latvolt/model.py), or the working one."""
    if version == "working":
        return model
    text = subprocess.run(["git", "show", "HEAD:latvolt/model.py"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout
    spec = importlib.util.spec_from_loader("latvolt.model_committed", loader=None)
    module = importlib.util.module_from_spec(spec)
    module.__package__ = "latvolt"
    module.__file__ = str(ROOT / "latvolt" / "model.py")
    exec(compile(text, "HEAD:latvolt/model.py", "exec"), module.__dict__)
    return module


def spice_rows(label, bases, waves, currents, period):
    """Charge each way per period, the drop as the forward half ends and the upper node's mean."""
    slices = waves.shape[1]
    step = period / slices
    levels = [np.full(slices, 0.6)] + [base + wave for base, wave in zip(bases, waves)]
    rows = []
    for k, current in enumerate(currents):
        across = levels[k] - levels[k + 1]
        end = int(np.flatnonzero(across > 0)[-1]) if np.any(across > 0) else slices - 1
        rows.append({"case": label, "diode": k,
                     "forward_fc": f"{1e15 * np.sum(np.maximum(current, 0)) * step:.4g}",
                     "reverse_fc": f"{1e15 * np.sum(np.maximum(-current, 0)) * step:.4g}",
                     "end_drop_mv": f"{1e3 * across[end]:.1f}",
                     "upper_mean_v": f"{levels[k + 1].mean():.4f}"})
    return rows


def model_rows(label, result, period):
    """The model's terms; the equation of version 4 gives back exactly its forward charge."""
    reverses = result.reverse_a if result.method == "balance" else result.forward_a
    rows = []
    for k, (forward, reverse, drop) in enumerate(zip(result.forward_a, reverses,
                                                      result.drops_v)):
        upper = result.nodes_v[k] if k < len(result.nodes_v) else result.vout_v
        rows.append({"case": label, "diode": k, "forward_fc": f"{1e15 * forward * period:.4g}",
                     "reverse_fc": f"{1e15 * reverse * period:.4g}",
                     "end_drop_mv": f"{1e3 * drop:.1f}", "upper_mean_v": f"{upper:.4f}"})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--chip", default="tag_2ua")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "noload_model" / "terms")
    parser.add_argument("--table", type=Path, default=HERE / "terms.csv")
    args = parser.parse_args(argv)
    command = " ".join(["PYTHONPATH=. build/venv/bin/python studies/noload_model/terms.py",
                        shlex.join(argv if argv is not None else sys.argv[1:])]).rstrip()
    limits = ROOT / run.CHIPS[args.chip]
    corner = pump_decks.corner_settings(limits, args.corner)
    period = 1 / float(corner["params"]["fclk"])
    out = args.out.resolve()

    # Settle the schematic and read its diodes' currents with its own waveforms
    text, diodes = run.cell_text(args.chip)
    out.mkdir(parents=True, exist_ok=True)
    cell = out / f"dickson_{args.chip}_cell.spice"
    cell.write_text(text)
    print(f"settling dickson_{args.chip} at {args.corner}", flush=True)
    _, waves = run.settle(args.chip, corner, cell, diodes, run.first_guess(len(diodes)), out)
    nodes = waves[2:]
    shapes = nodes - nodes.mean(axis=1)[:, None]
    bases, currents = run.balance(corner, diodes, shapes, out / "schematic", sense=True)
    rows = spice_rows("ngspice with the schematic phases", bases, shapes, currents, period)

    # Same diodes with ideal square phases, each node at the model's swing without wiring
    design = committed_design(args.chip)
    pump = model.load_model(limits=limits)
    bare = model.replace(design, wiring=False)
    load = model.Load(current_a=0.0)
    result = pump.evaluate(bare, load, args.corner)
    stage, _, strays, _ = pump.capacitances(bare, args.corner, "typical", result.vout_v,
                                            result.nodes_v)
    swings = pump.swings(bare, load, args.corner, stage, strays, result.swing_share)
    phi1, phi2 = model.phase_samples(bare, load, waves.shape[1])
    ideal = np.array([swing * (phi1 if k % 2 else phi2) for k, swing in enumerate(swings, 1)]
                     + [np.zeros(waves.shape[1])])
    ideal -= ideal.mean(axis=1)[:, None]
    bases, currents = run.balance(corner, diodes, ideal, out / "ideal", sense=True)
    rows += spice_rows("ngspice with ideal phases", bases, ideal, currents, period)

    # The model's own terms, version 4 as committed and the working version
    for version in ("committed", "working"):
        module = committed_model(version)
        pump = module.load_model(limits=limits)
        design_here = module.Design(**{name: getattr(design, name)
                                       for name in design.__dataclass_fields__})
        result = pump.evaluate(design_here, module.Load(current_a=0.0), args.corner)
        rows += model_rows(f"model {module.VERSION}", result, period)
        print(f"  model {module.VERSION}: VOUT {result.vout_v:.4f} V, top peak "
              f"{result.native_peak_v:.4f} V", flush=True)

    args.table.parent.mkdir(parents=True, exist_ok=True)
    with open(args.table, "w", newline="") as handle:
        handle.write(f"# generated by {command}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {args.table}")


if __name__ == "__main__":
    main()
