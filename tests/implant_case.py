# ============================================================================
# implant_case.py  GDS of an implant test case
# ============================================================================
# Run as
#   python3 tests/implant_case.py TXT GDS
# with KLayout's Python module. A case holds one rectangle a line (layer x1
# y1 x2 y2, in um), and all of them go into one top cell named case.

import sys

import klayout.db as pya

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}

case, gds = sys.argv[1:3]
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")

with open(case) as source:
    for number, line in enumerate(source, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 5 or words[0] not in LAYERS:
            print(f"{case}:{number}: expected 'layer x1 y1 x2 y2', got '{line.strip()}'")
            sys.exit(2)
        x1, y1, x2, y2 = (float(word) for word in words[1:])
        top.shapes(layout.layer(*LAYERS[words[0]])).insert(pya.DBox(x1, y1, x2, y2))

layout.write(gds)
