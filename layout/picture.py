# Renders build/gds/$CELL.gds (default frontend) to a PNG, by default doc/$CELL.png.
# Run as: klayout -zz -r layout/picture.py, with KLAYOUT_PATH set to the kit's klayout folder.
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__ if "__file__" in dir() else "layout/picture.py")))
cell = os.environ.get("CELL", "frontend")
source = os.path.join(root, "build", "gds", f"{cell}.gds")
target = os.environ.get("PICTURE", os.path.join(root, "doc", f"{cell}.png"))
size = int(os.environ.get("PICTURE_SIZE", "900"))

view = pya.LayoutView()
view.load_layout(source, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(target, size, size)
print(f"picture: {target} ({os.path.getsize(target) // 1024} kB)")
