Envelope plot with the last bit hidden
======================================

Symptom
-------

doc/model_envelope.png, redrawn by `make plots MODEL_RUN=build/signoff/p_model_typical/spec/model/typical`
from the model bench of the stage in its package, showed the third bit only as its rising
edge: the plateau after 2.1 us was missing, although envelope.dat held it to 3.1 us.

Cause
-----

The carrier at the load came to 34.5 mV, just under gnuplot's round axis top of 35 mV, and
the opaque key in the top right corner covered the plateau. Without the package the carrier
was 35.6 mV and the axis went to 40 mV, so the key sat above it.

Fix
---

doc/plots.tcl gives the envelope plot 20% of headroom above the data (`set offsets`), so the key
sits above the carrier whatever its level. The redrawn plot shows all three bits.
