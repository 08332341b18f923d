import os
import sys

import klayout.lay as lay

LIMIT = 200_000

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 600)

size = os.path.getsize(png)
if size > LIMIT:
    sys.exit(f"{png} is {size} bytes, over {LIMIT}")
print(f"{png}: {size} bytes")
