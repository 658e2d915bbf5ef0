import math
import sys
from pathlib import Path

import klayout.db as db

CELL = "eg_rhllat_1"
ROOT = Path(__file__).resolve().parent.parent
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0)}
REDRAW = "write the strips and the GDS again with the layout build (make -B build/mag/eg_rhllat_1.mag)"
RECORD = ("rebuild the layout of eg_rhllat_1, and where they still differ, make devices::plan record "
          "each strip as it paints it")


def fail(message):
    print(f"strips_check: {CELL}: {message}")
    sys.exit(1)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        fail(f"{where} gives '{text}', which is no number; {REDRAW}")
    return value


# STRIPS FILE
def read_strips(path):
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeError) as error:
        fail(f"cannot read the strips file {path} ({error}); {REDRAW}")
    columns, strips = [], []
    for index, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path} line {index}"
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "column" and len(words) == 3:
            columns.append(tuple(number(word, where) for word in words[1:]))
        elif (words[0] == "strip" and len(words) == 9 and words[2] in ("n", "p")
              and words[3] in ("0", "1") and words[8] in ("drain", "source", "both")):
            x1, y1, x2, y2 = (number(word, where) for word in words[4:8])
            if x2 <= x1 or y2 <= y1:
                fail(f"{where} gives an empty rectangle; {REDRAW}")
            strips.append((f"line {index} ({' '.join(words[1:8])})", words[2], (x1, y1, x2, y2)))
        else:
            fail(f"{where} is no column or strip line: '{line.strip()}'; {REDRAW}")
    if not strips:
        fail(f"the strips file {path} holds no strip; {REDRAW}")
    return columns, strips


# GDS
def read_layers(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read the GDS {path} ({str(error).splitlines()[0]}); {REDRAW}")
    cell = layout.cell(CELL)
    if cell is None:
        fail(f"the GDS {path} has no cell {CELL}; {REDRAW}")
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(db.LayerInfo(layer, datatype))
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            fail(f"the GDS {path} has no {name} ({layer}/{datatype}); {REDRAW}")
        regions[name] = region
    return layout.dbu, regions


def main(arguments):
    if len(arguments) not in (0, 2):
        fail("usage: strips_check.py [STRIPS GDS]")
    strips_file, gds = (Path(a) for a in arguments) if arguments else (
        ROOT / "build" / "mag" / f"{CELL}.strips", ROOT / "build" / "gds" / f"{CELL}.gds")
    columns, strips = read_strips(strips_file)
    dbu, layers = read_layers(gds)

    # Source and drain diffusion by type, apart from the ptap columns and the ntaps
    activ, gate, implant, well = (layers[name] for name in LAYERS)
    diffusion = {"n": activ - implant - well - gate, "p": (activ & implant & well) - gate}
    ptaps = (activ & implant) - well

    def box(rectangle):
        return db.Box(*(round(value / dbu) for value in rectangle))

    problems = []
    drawn = db.Region()
    outside = []
    for name, kind, rectangle in strips:
        drawn.insert(box(rectangle))
        spill = db.Region(box(rectangle)) - diffusion[kind]
        if not spill.is_empty():
            outside.append(f"{name} by {spill.area() * dbu * dbu:.4f} um2")
    if outside:
        problems.append(f"{len(outside)} strips reach outside the source and drain diffusion of their type: "
                        + ", ".join(outside))
    uncovered = (diffusion["n"] + diffusion["p"]) - drawn
    if not uncovered.is_empty():
        corner = uncovered.bbox()
        problems.append(f"{uncovered.area() * dbu * dbu:.4f} um2 of source and drain diffusion lie in no strip, "
                        f"within x = {corner.left * dbu:.3f} to {corner.right * dbu:.3f} um, "
                        f"y = {corner.bottom * dbu:.3f} to {corner.top * dbu:.3f} um")
    drawn_columns = sorted((p.bbox().left, p.bbox().right) for p in ptaps.each())
    recorded = sorted((round(x1 / dbu), round(x2 / dbu)) for x1, x2 in columns)
    if drawn_columns != recorded:
        shown = ", ".join(f"{a * dbu:.3f} to {b * dbu:.3f}" for a, b in drawn_columns)
        problems.append(f"the ptap columns of the GDS run at x = {shown or 'none'} um, not as the strips file gives them")
    if problems:
        fail(f"{strips_file} and {gds} differ: " + "; ".join(problems) + f"; {RECORD}")
    print(f"strips_check: {CELL}: {len(strips)} strips cover the source and drain diffusion of {gds} "
          f"exactly, and its {len(columns)} ptap columns are those of {strips_file}")


if __name__ == "__main__":
    main(sys.argv[1:])
