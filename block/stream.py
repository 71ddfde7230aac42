"""Streams a routed block to GDS with the layouts of its cells merged in."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb


def fail(message):
    print(f"STREAM FAILED: {message}", file=sys.stderr)
    sys.exit(1)


def readable(path):
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    return path


def stream(design_def, lef_files, gds_files, layer_map, out):
    options = kdb.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(readable(layer_map))
    config.read_lef_with_def = False
    # KLayout takes relative LEF and GDS paths from the DEF's folder.
    config.lef_files = [str(readable(path).resolve()) for path in lef_files]
    config.macro_layout_files = [str(readable(path).resolve()) for path in gds_files]
    # Every macro must come from its GDS, never from its LEF abstract.
    config.macro_resolution_mode = 2
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False

    layout = kdb.Layout()
    try:
        layout.read(str(readable(design_def)), options)
    except RuntimeError as error:
        fail(f"KLayout cannot read {design_def}: {error}")

    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{design_def} gives {len(tops)} top cells")
    top = tops[0]

    # A macro without its layout is left as an empty cell or a LEF abstract.
    hollow = sorted(cell.name for cell in layout.each_cell()
                    if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_")
                    and cell.is_empty())
    if hollow:
        fail("no layout for " + ", ".join(hollow))

    save = kdb.SaveLayoutOptions()
    save.gds2_write_timestamps = False
    layout.write(str(out), save)
    if not Path(out).is_file() or Path(out).stat().st_size == 0:
        fail(f"{out} was not written")
    print(f"STREAM wrote {out}: top cell {top.name}, {layout.cells()} cells")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("design")
    parser.add_argument("--cells", nargs="*", default=[], help="our row cells in the block")
    parser.add_argument("--root", type=Path, default=Path("."))
    arguments = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    library = kit / "libs.ref" / "sg13g2_stdcell"
    folder = arguments.root / "build" / "block" / arguments.design
    lefs = [library / "lef" / "sg13g2_tech.lef", library / "lef" / "sg13g2_stdcell.lef"]
    lefs += [arguments.root / "build" / "views" / "lef" / f"{cell}.lef" for cell in arguments.cells]
    gds = [library / "gds" / "sg13g2_stdcell.gds"]
    gds += [arguments.root / "build" / "gds" / f"{cell}.gds" for cell in arguments.cells]
    stream(folder / f"{arguments.design}.def", lefs, gds,
           kit / "libs.tech" / "klayout" / "tech" / "sg13g2.map", folder / f"{arguments.design}.gds")


if __name__ == "__main__":
    main()
