import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "cmff_core.gds")
target = sys.argv[2] if len(sys.argv) > 2 else os.path.join("doc", "cmff_core_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(target, 520, 1040)
print(f"wrote {target}")
