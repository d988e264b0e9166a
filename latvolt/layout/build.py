"""Build the pump cells' GDS from the cell parameter file."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import params as params_file
from . import dickson_ref, kit, pump_cap, pump_diode

CELLS = ["pump_diode", "pump_cap", "dickson_ref"]


def build(names, params, outdir):
    outdir = Path(outdir)
    devdir = outdir / "devices"
    diode = params["pump_diode"]

    # Transistors first, then the rings that fit round them
    print(f"build: drawing devices with Magic in {devdir}")
    reference = params["dickson_ref"]
    sizes = {(diode["w"], diode["l"]), (reference["diode_w"], reference["diode_l"])}
    requests = []
    for w, l in sorted(sizes):
        requests += pump_diode.plan(w, l)
    for c_pf in (params["pump_cap"]["c_pf"], params["dickson_ref"]["c_stage_pf"],
                 params["dickson_ref"]["c_out_pf"]):
        requests += [item for item in pump_cap.plan(c_pf) if item not in requests]
    boxes = kit.magic_devices(requests, devdir)
    rings = []
    for w, l in sorted(sizes):
        rings += pump_diode.plan(w, l, boxes)
    boxes.update(kit.magic_devices(rings, devdir))

    written = []
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        if name == "pump_diode":
            cell, _ = pump_diode.draw(layout, diode["w"], diode["l"], devdir)
        elif name == "pump_cap":
            cell, _ = pump_cap.draw(layout, params["pump_cap"]["c_pf"], devdir)
        elif name == "dickson_ref":
            cell = dickson_ref.draw(layout, params["dickson_ref"], devdir)
        else:
            raise kit.LayoutError(f"no generator for {name} yet")
        path = outdir / f"{name}.gds"
        layout.write(str(path))
        box = cell.dbbox()
        print(f"build: wrote {path} ({box.width():.2f} x {box.height():.2f} um)")
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--params", default="cells/params.toml")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        print(f"build: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        params = params_file.load(args.params)
        Path(args.out).mkdir(parents=True, exist_ok=True)
        build(args.cells, params, args.out)
    except (params_file.ParamError, kit.LayoutError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
