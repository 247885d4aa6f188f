# Writes build/gds/CELL.gds for each cell named in $CELLS (all cells by default).
# Run as: klayout -zz -r layout/build.py, with KLAYOUT_PATH set to the kit's klayout folder.
import importlib
import os
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__ if "__file__" in dir() else "layout/build.py")))
sys.path.insert(0, os.path.join(root, "layout"))

ALL = ["bridge", "pinclamp", "railclamp", "limiter", "bias", "por", "frontend"]
cells = os.environ.get("CELLS", "").split() or ALL
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
for name in cells:
    module = importlib.import_module(name)
    canvas = module.draw()
    path = os.path.join(root, "build", "gds", f"{name}.gds")
    canvas.write(path)
    print(f"layout: {path}")
