"""GDS merge of a routed block."""
import argparse
import os
import sys

import klayout.db as db

METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}


def merge(def_path, lefs, gdss, out, lyt):
    """Stream the DEF with each placed cell's layout from the GDS files. A cell in none fails."""
    # read the DEF with the platform's layer map
    tech = db.Technology()
    tech.load(lyt)
    options = tech.load_layout_options
    options.lefdef_config.lef_files = [os.path.abspath(lef) for lef in lefs]
    options.lefdef_config.read_lef_with_def = False
    layout = db.Layout()
    layout.read(def_path, options)
    top = layout.top_cell()
    placed = {layout.cell(index).name for index in top.each_child_cell()}

    # swap each placed cell for its layout
    sources = {}
    for path in gdss:
        source = db.Layout()
        source.read(path)
        for cell in source.each_cell():
            sources.setdefault(cell.name, (source, cell))
    missing = sorted(name for name in placed if name not in sources and not name.startswith("VIA_"))
    if missing:
        raise SystemExit(f"merge: no GDS holds {', '.join(missing)}")
    for name in sorted(placed):
        if name in sources:
            cell = layout.cell(name)
            cell.clear()
            cell.copy_tree(sources[name][1])

    # Draw the pins on their metal (purpose 20) as well, because the DEF gives them only as pin
    # shapes (purpose 16) and labels.
    pins = 0
    for number in METALS.values():
        pin, drawing = layout.find_layer(number, 16), layout.layer(number, 20)
        if pin is not None:
            region = db.Region(top.shapes(pin))
            top.shapes(drawing).insert(region)
            pins += region.count()
    if not pins:
        raise SystemExit(f"merge: {def_path} gives no pin shape")

    # write the top cell's tree alone
    layout.cleanup()
    keep = db.Layout()
    keep.dbu = layout.dbu
    keep.create_cell(top.name).copy_tree(top)
    keep.write(out)
    return len(placed), pins


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("def_path")
    parser.add_argument("out")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--lyt", default=os.path.expandvars("$FLOW_HOME/platforms/sky130hd/sky130hd.lyt"))
    args = parser.parse_args(argv)
    for path in [args.def_path, args.lyt, *args.lef, *args.gds]:
        if not os.path.isfile(path):
            raise SystemExit(f"merge: no file {path}")
    masters, pins = merge(args.def_path, args.lef, args.gds, args.out, args.lyt)
    print(f"masters = {masters}")
    print(f"pin_shapes = {pins}")


if __name__ == "__main__":
    sys.exit(main())
