# Drawn core: receiver wiring and the gate duty

Record of the layouts tried for stadua_core and what extraction did to the switch gate's duty.
Each layout is `make layout` of the script as it stood, extracted with
`signoff extract signoff/stadua_core.toml stadua_core`, and run with
`signoff sim signoff/stadua_core.toml core --corner CORNER` (`--schematic` for the schematic
line). Capacitances are the sums of the extracted wiring capacitors on each net. Only the last
layout is the tree as committed.

| Layout | Change | x1, x2, rx_out wiring | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| schematic | none, no wire loads | 0, 0, 0 fF | 44.62% | 44.34% | 44.18% |
| 1 | first cut: tracks 0.29 um wide at 0.6 um pitch, gate contact 0.45 um beside the drain, resistors in the first row of capacitors | 12.2, 7.8, 11.7 fF | 41.42% | no value (gate never crosses VDD1/2) | 41.14% |
| 2 | tracks 0.2 um wide at 1.2 um pitch, resistors down to the row, inp ends joined | 10.3, 6.8, 8.6 fF | not run | not run | not run |
| 3 | gate contact 1.0 um beside the drain | 8.9, 5.4, 8.2 fF | 43.12% | 40.03% | 42.71% |
| 4 | XRFB as ten 10 um segments, MCLAMP moved next to MP | 9.7, 5.2, 8.3 fF | 43.15% | 35.34% | 42.69% |

Layout 3 ran as a whole `signoff run signoff/stadua_core.toml`, and layout 4 as the same
command in a clean clone. Layouts 3 and 4 differ by about a fF on x1 and x2 and by how the
feedback resistor's body capacitance is lumped, yet slow_cold moves by almost 5 points.

## Sensitivity at slow_cold

Capacitors added to vss in copies of the slow_cold run folder, run with ngspice and
meas/core.tcl.

| Netlist | Added | Duty |
|---|---|---|
| schematic | 2 fF on x1 | 42.17% |
| schematic | 5 fF on x1 | 34.93% |
| schematic | 2 fF on x2 | 40.37% |
| schematic | 5 fF on x2 | no value (gate never crosses VDD1/2) |
| layout 4 | none | 35.34% |
| layout 4 | 1 fF on x1 | 22.2% |
| layout 4 | 1 fF on x2 | no value (gate never crosses VDD1/2) |

## Whole stage on the extracted core

signoff/stadua.toml was edited, and not committed, to list stadua_core alone with its layout
key and parasitics = "c". Each line is
`signoff sim signoff/stadua.toml cw --corner CORNER --samples 0`, with `--schematic` for the
schematic line (which no longer holds the estimated wire loads).

| Netlist | Corner | pout | DE | GE | P on | VDD1 | duty |
|---|---|---|---|---|---|---|---|
| schematic | typical | -19.23 dBm | 41.13% | 20.93% | 57.08 uW | 28.03 uW | 44.61% |
| layout 4 | typical | -19.30 dBm | 40.69% | 18.98% | 61.93 uW | 33.05 uW | 43.15% |
| schematic | slow_cold | -21.11 dBm | 39.25% | 18.94% | 40.86 uW | 21.15 uW | 44.34% |
| layout 3 | slow_cold | -22.72 dBm | 36.86% | 13.76% | 38.80 uW | 24.32 uW | 40.03% |
| layout 4 | slow_cold | -24.96 dBm | 32.16% | 9.87% | 32.35 uW | 22.42 uW | 35.34% |
| schematic | fast_hot | -18.23 dBm | 33.82% | 16.23% | 92.67 uW | 48.19 uW | 44.18% |
| layout 4 | fast_hot | -18.26 dBm | 33.61% | 15.17% | 98.40 uW | 53.99 uW | 42.69% |

At slow_cold the extracted core misses output power (-22 to -18 dBm) with either layout, and
layout 4 also misses global efficiency (at least 10%). With the same edit, the command benches
stop at once with "stadua_rx is not in library.cells and has no [[cell]] entry", because
rx_loop and blocks name the leaf cells. With the leaf cells listed beside stadua_core both
run, but on the leaf schematics (rx_loop 82.09 deg at typical, blocks 28.03 uW of VDD1).

## Replica-biased receiver and retuned network

The layout was redrawn for the receiver that replaced the self-biased one and for the retuned
output network. Each layout line is `make layout` of the script as it stood, then
`signoff run signoff/stadua_core.toml -j 2`. The wiring figures are summed in the same way from
`signoff extract signoff/stadua_core.toml stadua_core`, and the schematic line is
`signoff sim signoff/stadua_core.toml core --corner CORNER --schematic`. Only layout 6 is the
tree as committed.

| Layout | Change | DRC | inp, x1, x2, trip, rx_out wiring | gate, drain wiring | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| schematic | none | | | | 42.78% | 42.90% | 41.71% |
| 5 | first cut: NMOS and PMOS paired in columns with Metal2 and Metal4 drops, divider at 1.0 um segment pitch over a gap in the row | 302 errors (pSD.b, EXTB.b, EXTB.c, Sal.b, M3.b, TM1.b) | not summed | not summed | 42.43% | not kept | not kept |
| 6 | 1.4 um segment pitch, one gate contact x for both devices of a column, TopMetal1 kept 1.8 um from the capacitor plates as the PCell draws them | clean | 15.9, 11.0, 4.6, 5.6, 7.5 fF | 7.9, 12.1 fF | 42.46% | 42.17% | 41.58% |

Layout 5 passed LVS, and its planted fault was caught. Its run printed only the range over the
three corners, 41.54 to 42.43%. Layout 6 measures 117.5 by 164.5 um, against 173.8 by 191.2 um for layout 4.
The duty moves by 0.1 to 0.7 points between schematic and layout, so the new receiver has ample
room for its wiring. The failures are in doc/failures/divider-segment-pitch.rst,
doc/failures/mim-top-plate-inset.rst and doc/failures/shared-column-gate-notch.rst.

### Whole stage on the extracted core

signoff/stadua.toml as committed lists stadua_core with its layout key and parasitics = "c",
beside the four leaf cells. Each line is
`signoff sim signoff/stadua.toml cw --corner CORNER --samples 0`, with `--schematic` for the
schematic lines. The cw run's cells.spice begins with "stadua_core, extracted by Magic" and
holds its 346 wiring capacitors, and ngspice reports nodes such as xtx.xcore.xrx_x1.

| Netlist | Corner | pout | DE | GE | P on | VDD1 | duty |
|---|---|---|---|---|---|---|---|
| schematic | typical | -18.85 dBm | 50.14% | 25.05% | 52.00 uW | 26.02 uW | 42.78% |
| layout 6 | typical | -18.96 dBm | 49.63% | 22.55% | 56.41 uW | 30.78 uW | 42.46% |
| schematic | slow_cold | -20.09 dBm | 46.81% | 23.12% | 42.33 uW | 21.42 uW | 42.91% |
| layout 6 | slow_cold | -20.23 dBm | 46.92% | 20.39% | 46.46 uW | 26.27 uW | 42.18% |
| schematic | fast_hot | -18.91 dBm | 46.31% | 18.79% | 68.33 uW | 40.61 uW | 41.71% |
| layout 6 | fast_hot | -19.02 dBm | 44.99% | 17.11% | 73.25 uW | 45.40 uW | 41.58% |
| schematic | slow_cold_high_cap | -20.48 dBm | 46.88% | 22.07% | 40.60 uW | 21.49 uW | 43.10% |
| layout 6 | slow_cold_high_cap | -20.69 dBm | 46.66% | 19.12% | 44.61 uW | 26.33 uW | 42.26% |
| schematic | fast_hot_low_cap | -19.48 dBm | 50.48% | 18.06% | 62.41 uW | 40.08 uW | 41.62% |
| layout 6 | fast_hot_low_cap | -19.46 dBm | 50.38% | 16.82% | 67.25 uW | 44.80 uW | 41.58% |

Every cw row holds on the extracted core at the five corners (global_efficiency_stretch is
judged at typical only). The wiring costs up to 0.21 dB of output power and 1.2 to 3.0 points
of global efficiency, mostly through the 4.7 to 4.9 uW of VDD1 that it takes. With the same configuration, rx_loop gives 98.22 deg at typical
(`signoff sim signoff/stadua.toml rx_loop --corner typical --samples 0`) and blocks 26.02 uW of
VDD1, both on the leaf schematics. The other benches and the mismatch rows were not run on the
extracted core here.

### Layout 7: two-finger signal devices

The four single-finger signal units of layout 6 were redrawn as two NMOS and two PMOS of two
fingers each about a shared drain (doc/failures/signal-drain-wiring.rst), and the switch's ring
now starts no further left than XCDEC1, XC3 and XCT need, so that the shorter row leaves the
capacitors where they were. The core still measures 117.5 by 164.5 um. The extracted wiring
on x1 fell from 10.97 to 7.56 fF (3.06 to 0.88 fF of it to inp), on inp from 15.94 to 11.97 fF,
and on x2 and rx_out to 4.06 and 7.07 fF. `signoff sim signoff/stadua_core.toml core --corner
CORNER --samples 0` gives 41.86% (typical), 41.85% (slow_cold) and 40.59% (fast_hot), and
`--schematic` 41.74%, 41.96% and 40.42%. The whole stage's figures on this layout are in
runs/receiver-margin.md ("Drawn signal devices") and in the README.
