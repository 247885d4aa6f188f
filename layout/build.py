# Writes build/gds/CELL.gds for every cell that the modules named in $CELLS draw (all by default).
# Run as: klayout -zz -r layout/build.py, with KLAYOUT_PATH set to the kit's klayout folder.
import importlib
import os
import sys

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__ if "__file__" in dir() else "layout/build.py")))
sys.path.insert(0, os.path.join(root, "layout"))

ALL = ["bridge", "pinclamp", "railclamp", "limiter", "bias", "por", "frontend"]
cells = os.environ.get("CELLS", "").split() or ALL
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
for name in cells:
    module = importlib.import_module(name)
    drawn = module.draw()

    # a module may draw several cells in one layout; each GDS holds one cell and what it places
    if isinstance(drawn, dict):
        drawn = list(drawn.values())
    elif not isinstance(drawn, (list, tuple)):
        drawn = [drawn]
    for canvas in drawn:
        path = os.path.join(root, "build", "gds", f"{canvas.cell.name}.gds")
        options = pya.SaveLayoutOptions()
        options.select_cell(canvas.cell.cell_index())
        canvas.layout.write(path, options)
        print(f"layout: {path}")
