import sys

import klayout.db as db

# sky130 GDS layers of each via and the metals below and above it
VIAS = {
    "via1": ((68, 44), (68, 20), (69, 20)),
    "via2": ((69, 44), (69, 20), (70, 20)),
    "via3": ((70, 44), (70, 20), (71, 20)),
    "via4": ((71, 44), (71, 20), (72, 20)),
}
LEAST_CUTS = 2

# Line buffering keeps the summary on stdout ahead of an error on stderr,
# which a block-buffered pipe would otherwise reorder.
sys.stdout.reconfigure(line_buffering=True)


def fail(message):
    print(f"count_cuts: error: {message}", file=sys.stderr)
    sys.exit(1)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def pieces(metal):
    return list(metal.merged().each())


def owner(cut, shapes):
    for number, shape in enumerate(shapes):
        if db.Region(shape).interacting(db.Region(cut)).count():
            return number
    return None


# A via is the set of cuts that join the same piece of the lower metal to the
# same piece of the upper one, since those cuts carry the current in parallel.
def vias(layout, cell, name):
    cut_layer, lower_layer, upper_layer = VIAS[name]
    cuts = region(layout, cell, cut_layer)
    cuts.merged_semantics = False
    lower = pieces(region(layout, cell, lower_layer))
    upper = pieces(region(layout, cell, upper_layer))
    groups = {}
    for cut in cuts.each():
        below = owner(cut, lower)
        above = owner(cut, upper)
        if below is None or above is None:
            fail(f"a {name} cut at {cut.bbox()} does not land on both metals")
        groups.setdefault((below, above), []).append(cut.bbox())
    return groups


def main(arguments):
    if len(arguments) != 2:
        fail("usage: count_cuts.py GDS CELL")
    path, name = arguments
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        fail(f"cannot read {path}: {problem}")
    cell = layout.cell(name)
    if cell is None:
        fail(f"{path} holds no cell {name}")
    scale = layout.dbu
    short = []
    total = 0
    for via in VIAS:
        groups = vias(layout, cell, via)
        total += len(groups)
        counts = sorted(len(cuts) for cuts in groups.values())
        fewest = counts[0] if counts else 0
        print(f"count_cuts: {name} {via}: {len(groups)} vias, fewest cuts {fewest}")
        for cuts in groups.values():
            if len(cuts) < LEAST_CUTS:
                box = cuts[0]
                short.append(f"{via} at {box.left * scale:.3f} {box.bottom * scale:.3f} um has {len(cuts)} cut")
    if total == 0:
        fail(f"{name} in {path} holds no via")
    for line in short:
        print(f"count_cuts: error: {line}", file=sys.stderr)
    if short:
        fail(f"{len(short)} vias of {name} hold fewer than {LEAST_CUTS} cuts")
    print(f"count_cuts: {name} passes: every via holds at least {LEAST_CUTS} cuts")


main(sys.argv[1:])
