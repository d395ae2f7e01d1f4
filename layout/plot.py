# Comparator layout picture
# Writes doc/comparator_layout.png, a generated file, from build/gds/comparator.gds.

import os
import struct
import sys
import zlib

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/comparator_layout.png"
LYP = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

if not os.path.isfile(GDS):
    raise SystemExit(f"{GDS} is missing; run make layout")

# load with the kit's colours
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()

# hide the marker layers
for layer in view.each_layer():
    if layer.source_layer in (40, 51, 63) or layer.source_datatype in (2, 25):
        layer.visible = False

print(f"writing {PNG}")
view.save_image(PNG, 1000, 860)

# mark the picture as generated, in a text chunk after the header
with open(PNG, "rb") as handle:
    data = handle.read()
text = b"Comment\0Generated file, written by layout/plot.py from build/gds/comparator.gds"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
header = 8 + 25
with open(PNG, "wb") as handle:
    handle.write(data[:header] + chunk + data[header:])
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")
