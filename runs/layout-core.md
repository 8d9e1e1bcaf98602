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
