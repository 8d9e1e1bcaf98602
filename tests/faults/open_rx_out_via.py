# Deliberate test bug: drops the Via3 that joins the transmission gate's PMOS to the
# rx_out track, so that the PMOS's drain is left open. It damages the built GDS in
# place, and is only ever run on the sign-off's copy of the project.
import sys

import klayout.db as db

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/stadua_core.gds"
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
metal3 = db.Region(top.shapes(layout.layer(30, 0)))
metal3.merge()
labels = [t.text for t in top.shapes(layout.layer(30, 25)).each() if t.text.string == "rx_out"]
track = metal3.interacting(db.Region(db.Box(labels[0].x - 1, labels[0].y - 1, labels[0].x + 1, labels[0].y + 1)))

# PMOS drains come down on Metal4, so their vias to the track are Via3, and the rightmost
# lands on XMPPASS, the last PMOS on rx_out
vias = top.shapes(layout.layer(49, 0))
on_track = [s for s in vias.each() if track.interacting(db.Region(s.bbox())).count()]
if len(on_track) < 2:
    raise SystemExit(f"found {len(on_track)} PMOS vias on rx_out")
vias.erase(max(on_track, key=lambda s: s.bbox().center().x))
layout.write(gds)
