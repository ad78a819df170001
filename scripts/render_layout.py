# scripts/render_layout.py — renders a GDS to a PNG with KLayout in batch (the README pictures).
# Run: klayout -zz -r scripts/render_layout.py -rd gds=build/ablo_top/ablo_top.gds -rd out=docs/ablo_top_layout.png
#        [-rd width=560] [-rd height=1050] [-rd lyp=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp]
#        [-rd hide=LAYER/DT,...]   (layers left out, e.g. marker layers that would cover the picture; either
#        number may be *, e.g. 27/* = every IND layer, */23 = every nofill marker; the list of hidden layers
#        is printed)
# The kit's layer properties give the colours; the whole hierarchy is drawn, zoomed to the cell's extent, on a
# white background. Fails (exit 1) if the GDS cannot be read or the PNG is not written.
import fnmatch
import os
import sys
import pya

gds = globals().get("gds")
out = globals().get("out")
if not gds or not out:
    print("render_layout: ERROR: give -rd gds=FILE.gds -rd out=FILE.png")
    sys.exit(1)
width = int(globals().get("width", "560"))
height = int(globals().get("height", "1050"))
lyp = globals().get("lyp") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                           "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
hide = [h for h in globals().get("hide", "").split(",") if h]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
hidden = []
if hide:
    # after load_layout every layer of the GDS has an entry (the .lyp's or a default one); hide the matches
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        ld = f"{lp.source_layer}/{lp.source_datatype}"
        if lp.layer_index() >= 0 and any(fnmatch.fnmatchcase(ld, h) for h in hide):
            lp.visible = False
            hidden.append(ld)
        it.next()
    print(f"render_layout: hidden layers: {' '.join(sorted(set(hidden))) or 'none'}")
view.max_hier()
view.zoom_fit()
view.save_image(out, width, height)
if not os.path.exists(out):
    print(f"render_layout: ERROR: no PNG written to {out}")
    sys.exit(1)
print(f"render_layout: {gds} -> {out} ({width} x {height} px, {os.path.getsize(out)} bytes)")
