# ============================================================================
# implants.py  implant enclosure of diffusion and tap in a drawn block
# ============================================================================
# Run as
#   python3 scripts/implants.py GDS
# with KLayout's Python module. Prints one line an edge that breaks a rule
# and a summary line a rule, and exits with 1 when any edge does, with 2
# when the layout can't be judged.

import sys

import klayout.db as pya

ENCLOSURE = 0.125

DIFF = (65, 20)
TAP  = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)

# Rule, its implant and the implant of the other type
RULES = [("psd.5a", PSDM, NSDM), ("nsd.5a", NSDM, PSDM)]


def fail(message):
    print(f"implants: {message}")
    sys.exit(2)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
if len(sys.argv) != 2:
    fail("usage: implants.py GDS")
path = sys.argv[1]

layout = pya.Layout()
try:
    layout.read(path)
except Exception as error:
    fail(f"{path}: {str(error).splitlines()[0]}")

tops = list(layout.top_cells())
if len(tops) != 1:
    fail(f"{path}: {len(tops)} top cells, expected one")
top = tops[0]
dbu = layout.dbu


def region(pair):
    index = layout.find_layer(*pair)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


active = (region(DIFF) + region(TAP)).merged()
if active.is_empty():
    fail(f"{path}: no diffusion or tap in {top.name}")

implants = {NSDM: region(NSDM), PSDM: region(PSDM)}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# An edge of a piece of active under one implant needs the enclosure, except
# where it butts active under the other implant alone. Active under both
# implants butts nothing, so a tap with both breaks the rule of the smaller.
failed = False
for rule, implant, other in RULES:
    own = active & implants[implant]
    butting = (active & implants[other] - implants[implant]).sized(1)
    pairs = implants[implant].enclosing_check(own, round(ENCLOSURE / dbu))
    found = []
    for pair in pairs.each():
        free = pya.Edges(pair.second).outside_part(butting)
        if free.length() <= 1:
            continue
        for edge in free.each():
            centre = edge.to_dtype(dbu).bbox().center()
            found.append((pair.distance() * dbu, centre.x, centre.y))

    found.sort()
    for distance, x, y in found:
        print(f"{rule}  {distance:.3f} um at ({x:.3f}, {y:.3f})")
    if found:
        failed = True
        edges = "edge" if len(found) == 1 else "edges"
        print(f"{rule}: {len(found)} {edges} under {ENCLOSURE} um in {top.name}, least {found[0][0]:.3f} um")
    else:
        print(f"{rule}: no edge under {ENCLOSURE} um in {top.name}")

bare = active - implants[NSDM] - implants[PSDM]
for piece in bare.each():
    centre = piece.to_dtype(dbu).bbox().center()
    print(f"implant  none over active at ({centre.x:.3f}, {centre.y:.3f})")
    failed = True

sys.exit(1 if failed else 0)
