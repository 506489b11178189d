# Layout picture

import os
import sys

import pya


def fail(message):
    sys.stderr.write("png.py: %s\n" % message)
    sys.stderr.flush()
    os._exit(1)


source = globals().get("gds") or os.path.join("build", "gds", "sc_core.gds")
target = globals().get("output") or os.path.join("doc", "sc_core_layout.png")
if not os.path.isfile(source):
    fail("no %s; run make layout first" % source)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    fail("no layer properties at %s; set KLAYOUT_PATH to the kit's libs.tech/klayout folder" % properties)

# Draw every layer of the top cell, as the kit colours them
view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(target, 1600, 900)
print("png.py: %s" % target)
