Gate contacts of one net too close in a shared column
=====================================================

Symptom
-------

The first layout of the present core had two M3.b errors on the x2 track, under the column of
XMN3 and XMP3.

Cause
-----

Each device put its gate contact 1.0 um right of its own Activ. XMN3 (one finger at 0.26 um)
and XMP3 (two fingers at 0.13 um) differ in width, so their contacts, both on x2, landed
0.38 um apart, and the two Metal3 pads where they meet the track left a 0.09 um notch.

Fix
---

Both devices of a column now take one contact x, 1.0 um right of the wider Activ, so the two
drops of a shared gate meet the track at one point.
