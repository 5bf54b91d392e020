import sys

import klayout.db as db

# Each layout holds metal1 and metal2 pads joined by via1 cuts of 0.15 um at
# a pitch of 0.32 um. The counts give the cuts of each via in drawing order.
LAYOUTS = {
    "cuts_two": [2],
    "cuts_one": [3, 1],
    "cuts_three_two": [3, 2],
    "cuts_two_three": [2, 3],
    "cuts_floating": [2, 2],
    "cuts_none": [],
}


def draw(name, counts, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    metal1 = layout.layer(68, 20)
    metal2 = layout.layer(69, 20)
    via1 = layout.layer(68, 44)
    for number, count in enumerate(counts):
        left = number * 5000
        width = 320 * count + 200
        for pad in (metal1, metal2):
            cell.shapes(pad).insert(db.Box(left, 0, left + width, 500))
        for cut in range(count):
            x = left + 100 + 320 * cut
            cell.shapes(via1).insert(db.Box(x, 175, x + 150, 325))
    if name == "cuts_floating":
        # a cut on a metal1 pad with no metal2 over it
        cell.shapes(metal1).insert(db.Box(20000, 0, 20500, 500))
        cell.shapes(via1).insert(db.Box(20175, 175, 20325, 325))
    layout.write(path)


folder = sys.argv[1]
for name, counts in LAYOUTS.items():
    draw(name, counts, f"{folder}/{name}.gds")
