# Switch straps and the core's LEF

The switch's sources and drains were redrawn so that their wiring adds under 0.2 ohm, and the layout script now writes a LEF abstract of the core beside the GDS. The extraction is of capacitance only, so the resistance is a hand estimate from the SG13G2 Process Specification (Rev. 1.2, sections 2.13 and 2.14, target values), written beside each strap in layout/stadua_core.py.

## Straps as drawn

The sources of both halves drop 0.22 um into one Metal1 plate that sits on the vss rail, with no via on the way. The vss pin is the stretch of the rail under the switch, and the vss label moved there from the left end of the row. The gate therefore left Metal1 under the switch: a poly bar under both halves carries it to two contacts at each end, where the Metal4 strap to the channel starts as before. The drains rise 0.22 um into a plate over the switch, drawn on Metal1 to Metal5 with 364 vias on each of Via1 to Via4 and 84 TopVia1s, under a TopMetal1 plate that runs on to XCDC and is the drain pin.

| Strap | Pieces | Estimate (target) | Estimate (specification's maxima) | Before |
|---|---|---|---|---|
| source | 10 stripe ends 0.015 ohm, Metal1 plate 0.020 ohm | 0.035 ohm | 0.043 ohm | about 1 ohm |
| drain | 8 stripe ends 0.019 ohm, Metal1 plate 0.023 ohm, Via1 to Via4 0.099 ohm, TopVia1 0.026 ohm | 0.17 ohm | 0.32 ohm | 2 to 3 ohm |

The "before" column is the design review's estimate (R21). The script stops if the drain plate holds fewer vias than the estimate counts.

## Capacitance

Sums of the extracted wiring capacitors (`signoff extract signoff/stadua_core.toml stadua_core`) at commit 4f51e21 and as committed here:

| Net | 4f51e21 | Straps | Of which to vss |
|---|---|---|---|
| drain | 12.07 fF | 18.56 fF | 8.92 fF, then 15.07 fF |
| gate | 8.15 fF | 7.94 fF | 5.43 fF, then 5.24 fF |
| all wiring | 353.5 fF | 359.7 fF | |

The drain's 6.5 fF is mostly the Metal1 plate's area and fringe to the substrate, which the via count sets. Moving the ring's top bar from 1.0 to 3.0 um above the plate took off only 0.1 fF (a scratch layout, not kept).

## Effect on the stage

`signoff sim signoff/stadua.toml BENCH --corner CORNER --samples 0` on the extracted core, from a copy of commit 4f51e21 with its own drawn core and from this tree. The coils are not yet retuned for the package in either.

| Bench, corner | Figure | 4f51e21 | Straps |
|---|---|---|---|
| cw, typical | output power | -19.77 dBm | -19.76 dBm |
| cw, typical | drain efficiency | 44.63% | 44.36% |
| cw, fast_hot | output power | -20.22 dBm | -20.21 dBm |
| cw, fast_hot | drain efficiency | 36.35% | 36.07% |
| network, fast_hot_low_cap | drain impedance at f0 | 1858 ohm, 19.86 deg | 1872 ohm, 18.54 deg |
| network, fast_hot_low_cap | h2_rel_db, h3_rel_db | -44.97, -32.71 dB | -45.03, -33.11 dB |
| network, slow_cold_high_cap | | no value | no value |

These runs see the straps' capacitance and none of their resistance. To weigh both, the cw decks were rerun by hand in scratch folders (not kept) with the estimates as resistors in series with the switch's sixteen fingers: 2.5 ohm at the drain and 1.0 ohm at the source on the 4f51e21 core, 0.17 and 0.035 ohm on this one.

| Corner | Figure | 4f51e21 with 3.5 ohm | Straps with 0.2 ohm |
|---|---|---|---|
| typical | output power | -19.79 dBm | -19.76 dBm |
| typical | drain efficiency | 44.42% | 44.34% |
| fast_hot | output power | -20.24 dBm | -20.21 dBm |
| fast_hot | drain efficiency | 36.26% | 36.06% |

The old straps' resistance cost only 0.1 to 0.2 points of drain efficiency, far less than the review's 1 to 2 points, so the switch's on-resistance is well above 10 ohm here. The new straps' capacitance costs about as much as their lower resistance gains: output power rises by 0.03 dB and drain efficiency falls by 0.1 to 0.2 points.

The network bench stops at slow_cold_high_cap on both cores with "Transient op failed, timestep too small" in the operating point, with singular-matrix warnings on the extracted divider's segment nodes, and it stops at slow_cold on the 4f51e21 core as well. The 4f51e21 schematic converges there (h2_rel_db -28.55 dB). With `rshunt=1e12` added to the options in a copy of the run folder, the extracted decks converge and give h2_rel_db -27.79 dB (4f51e21) and -27.76 dB (straps), h3_rel_db -32.89 and -33.12 dB, and the drain at 11.4 and 9.8 degrees. These are hand runs, not the bench's, and they show the second-harmonic row missed at that corner with the package model before the coils are retuned.

## LEF

`make layout` writes build/layout/stadua_core.lef with the GDS. Each port is a pin on a shape that the script draws or that the PCell draws for it, and every other piece of metal on Metal1 to TopMetal1 goes under OBS as rectangles, with the pins cut out. signoff/stadua_core.toml names it, and `signoff run signoff/stadua_core.toml -j 2` ended SIGNOFF PASS with lef at 11 pins, 117.515 by 164.465 um, and no metal left bare.

| Pin | Metal | Shape | Direction, use |
|---|---|---|---|
| vdd1 | Metal1 | the vdd1 rail | INOUT, POWER |
| vss | Metal1 | the vss rail under the switch | INOUT, GROUND |
| carrier | TopMetal1 | XCPAD's top plate | INPUT, ANALOG |
| data, en | Metal3 | their channel tracks | INPUT, SIGNAL |
| drain | TopMetal1 | the plate over the switch and its strap to XCDC | INOUT, ANALOG |
| trap | TopMetal1 | the strap from the trap via to XC3 | INOUT, ANALOG |
| out | TopMetal1 | the out bus | OUTPUT, ANALOG |
| h2 | Metal5 | the link between XC2A and XC2B | INOUT, ANALOG |
| h3 | Metal5 | the link between XCH3A and XCH3B | INOUT, ANALOG |
| vss_carrier | Metal5 | XCPAD's bottom plate, reached from the core's left edge | INOUT, GROUND |

The core still measures 117.515 by 164.465 um (19,327 um2), read from the GDS with KLayout's module: the switch's ring grew from 7.4 to 13.5 um high and stays under XCDEC1.
