# Stadua datasheet

Stadua is the output stage of a body-area sensor radio's 315 MHz OOK transmitter on IHP SG13G2. It takes the carrier from the synthesiser and 1 Mb/s data, and sends -20 dBm into a 50 ohm antenna port while data is high. The receiver squares the carrier into a pulse of about 41% duty, the OOK gate passes it only while data and en are high, and a tapered driver switches a 32 um NMOS whose drain runs from its own low supply. That drain supply, VDD2 at 0.25 V, is what sets the design apart. A drain swinging at VDD1 would need 50 ohm stepped up about a thousandfold at -20 dBm, which lossy coils cannot do well. At 0.25 V the drain wants only about 1.8 kohm, and off-chip coils of Q 15 reach it at 42.6 to 46.6% drain efficiency with the core in its package. The harmonics are held down by a third-harmonic trap and two series shorts at the output.

The drawn core stadua_core holds the receiver, OOK gate, driver, switch and every on-chip capacitor. The seven coils and the package (pads, ESD pairs and bond wires) are outside it, in stadua_tx.

## Pins and supplies

The stage (stadua_tx) has these pins. Levels are at typical, from the cw and tx benches in the package (runs/figures/coupled).

| Pin | Direction | Level |
|---|---|---|
| vdd1 | supply | 0.8 V (0.75 to 0.9 V), 38 uA while sending |
| vdd2 | supply | 0.25 V (plus or minus 5%), 101 uA while sending, 0.36 nA with data low |
| vss | ground | 0 V, board ground |
| carrier | input | 315 MHz, -10 dBm available from 50 ohm (0.2 V open-circuit amplitude), about 0.58 V at the core's pad |
| data | input | 0 or VDD1, 1 Mb/s, through 50 ohm with 5 ns edges |
| en | input | 0 or VDD1. While it is low the receiver draws no bias current and the switch stays off. |
| out | output | -20 dBm (-22 to -18 dBm) into 50 ohm, 34.4 mV carrier amplitude at -19.27 dBm |

The core's own pins are vdd1, vss, carrier, data and en as above, vss_carrier (C_pad's bottom plate, the carrier's own ground), and five pins to the coils: drain (to L_ch and VDD2), trap (to L_3), out (the tap at about 240 ohm, to L_1, L_3 and L_4), h2 (to L_2) and h3 (to L_h3).

## Package

stadua_tx puts each of the core's pins on a pad with a bond wire to the board (circuits/pad.spice). The carrier pad swings 547 to 584 mV on each side of ground over the five corners, and its ESD diode to vss conducts at most 4.7 uA at the crest, at fast_hot_low_cap (meas/pad.tcl on the cw runs, runs/figures/coupled/pad.txt). The bonds of each side of the die are coupled, with k of 0.419 to the next bond and 0.298, 0.235 and 0.194 at two to four pitches; the README's Package section gives the pad order.

| Element | Value | Where it comes from |
|---|---|---|
| Bond wire, every pad | 1 nH, 0.07 ohm, coupled to the other bonds of its side | 1 mm of 25 um gold wire; gold's resistivity over its skin depth at 315 MHz; coupling of parallel filaments at a 100 um pitch (F. W. Grover, "Inductance Calculations") |
| Pad metal, every signal pad and vdd1 | 50 fF to the substrate | estimated pad load |
| Substrate under a pad | 1 kohm to the die's vss | 50 ohm cm (SG13G2 Process Specification, 2.13) under the pad's area, with ties at its edge |
| ESD pair, signal pads and vss_carrier | the kit's diodevss_2kv and diodevdd_2kv, 33 and 30 fF at zero bias | the kit's ESD library |
| vss | four bonds | one bond lets the VDD1 decoupling and the vdd1 and vss bonds resonate near 5f0 (doc/failures/ground-bond-resonance.rst) |
| vss_carrier | a pad and bond of its own | keeps C_pad's 3 mA of carrier current off the switch's ground (runs/package-grounds.md) |

## Coils and capacitors

Every coil is an off-chip lumped model with a series loss that gives a Q of 15 at 315 MHz (circuits/coil.spice). The values are those of the stage in its package; the bonds add their 1 nH in series.

| Coil | Instance | Value | Without the package | Function |
|---|---|---|---|---|
| L_in | XLIN | 86 nH | 88 nH | carrier step-up to the pad, with C_pad (loaded Q about 2.75); the carrier's two coupled bonds add about 1.16 nH |
| L_ch | XLCH | 275 nH | 300 nH | drain choke from VDD2 and shunt arm of the high-pass section, which also leaves the drain inductive at f0 |
| L_3 | XL3 | 47 nH | 53 nH | trap with C_3; with its two bonds it blocks the drain's path to out at about 1.3 GHz |
| L_1 | XL1 | 56 nH | 59 nH | tap at out to ground, with C_1 |
| L_2 | XL2 | 17.5 nH | 20 nH | short with C_2, notch at the load at about 630 MHz |
| L_h3 | XLH3 | 18 nH | 21.5 nH | short with C_h3, notch at the out pad at about 940 MHz |
| L_4 | XL4 | 49 nH | 51 nH | low-pass step-down from out to the 50 ohm port |

The capacitors are the kit's cap_cmim, square plates, and move by 10% with the capacitor corner. Two plates in parallel are given as one value.

| Capacitor | Instance | Plate side (um) | Value | Function |
|---|---|---|---|---|
| C_in | XCIN (stadua_rx) | 11 | 0.18 pF | couples the pad's carrier into the receiver |
| C_pad | XCPAD | 41 | 2.5 pF | shunt arm of the carrier step-up |
| C_dc | XCDC | 20.26 | 0.62 pF | DC block and series arm of the high-pass section |
| C_3 | XC3 | 14.47 | 0.32 pF | trap across L_3 |
| C_t | XCT | 13.44 | 0.27 pF | trap node to ground, holds the drain low at 2f0 and high at 3f0 |
| C_1 | XC1 | 37.04 | 2.06 pF | sets the tap at out |
| C_2 | XC2A, XC2B | 32.02 | 3.09 pF | 630 MHz short |
| C_h3 | XCH3A, XCH3B | 21.39 | 1.38 pF | 945 MHz short |
| C_dec | XCDEC1, XCDEC2 | 44.67 | 6.0 pF | VDD1 decoupling |

## Layout

The core measures 119.6 by 164.5 um (19,669 um2). That is the bounding box of the top cell stadua_core in the GDS that `make layout` writes from this tree, read with KLayout's Python module. `make layout` also writes its LEF abstract. DRC, LVS, the LEF check and the layout's planted fault are checks of signoff/stadua_core.toml, run by `make test`; they carry no figure here.

![stadua_core as drawn](stadua_core_layout.png)

## Results

The line "extracted, coupled bonds" is the one that signoff judges: the decks run on the core extracted from the layout with its wiring capacitance, in its package with the bonds coupled, in the clean-clone CI of commit 60d8149 (`signoff run signoff/stadua.toml`, whose run folders runs/figures/collect.tcl copied into runs/figures/coupled/BENCH.txt). The line "extracted, uncoupled (f450559)" is the package with uncoupled bonds, printed by `signoff sim signoff/stadua.toml BENCH --corner CORNER --samples 0 --out build/signoff/p_BENCH_CORNER` on commit f450559 into runs/figures/package/BENCH_CORNER.txt, with reltol 1e-4 and the decks' lengths and steps of that commit. The benches rx_loop and blocks run on the leaf schematics in both cases. runs/figures/README.md lists these runs, and the README says which figures moved and why.

The corners are typical, slow_cold, slow_cold_high_cap (sc_hc), fast_hot and fast_hot_low_cap (fh_lc). The margin is the distance to the nearer edge of the row at the corner where it is least, in the row's unit. A cell is left empty at a corner where the row is not judged.

### Output power and efficiency

From the cw bench (cw_CORNER.txt), a steady carrier with data high.

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | fast_hot | fh_lc | Margin |
|---|---|---|---|---|---|---|---|---|
| output_power (cw.pout_dbm) | -22 to -18 dBm | extracted, coupled bonds | -19.27 | -20.62 | -20.94 | -19.28 | -19.87 | 1.06 (sc_hc) |
| | | extracted, uncoupled (f450559) | -19.24 | -20.62 | -20.91 | -19.23 | -19.85 | 1.09 (sc_hc) |
| drain_efficiency (cw.de_pct) | at least 30% | extracted, coupled bonds | 46.6 | 43.75 | 43.61 | 42.59 | 46.52 | 12.59 (fast_hot) |
| | | extracted, uncoupled (f450559) | 46.63 | 43.79 | 43.7 | 42.95 | 46.64 | 12.95 (fast_hot) |
| global_efficiency (cw.ge_pct) | at least 10% | extracted, coupled bonds | 21.22 | 19.32 | 18.45 | 15.24 | 14.44 | 4.44 (fh_lc) |
| | | extracted, uncoupled (f450559) | 21.31 | 19.31 | 18.53 | 15.45 | 14.53 | 4.53 (fh_lc) |
| global_efficiency_stretch (cw.ge_pct) | at least 18%, stretch | extracted, coupled bonds | 21.22 |  |  |  |  | 3.22 (typical) |
| | | extracted, uncoupled (f450559) | 21.31 |  |  |  |  | 3.31 (typical) |
| supply_power (cw.p_on_uw) | at most 150 uW | extracted, coupled bonds | 55.69 |  |  |  |  | 94.31 (typical) |
| | | extracted, uncoupled (f450559) | 55.92 |  |  |  |  | 94.08 (typical) |
| VDD1 power (cw.p_vdd1_uw) | no row | extracted, coupled bonds | 30.33 | 25.09 | 25.18 | 49.69 | 49.2 |  |
| | | extracted, uncoupled (f450559) | 30.36 | 25.12 | 25.19 | 49.54 | 49.06 |  |
| VDD2 power (cw.p_vdd2_uw) | no row | extracted, coupled bonds | 25.36 | 19.83 | 18.46 | 27.69 | 22.14 |  |
| | | extracted, uncoupled (f450559) | 25.56 | 19.82 | 18.54 | 27.83 | 22.21 |  |

The specification states the supply power on the schematic. signoff judges it, like every row here, on the extracted core in its package.

### Harmonics

The load's harmonics come from the cw bench. The network rows come from the network bench (network_CORNER.txt), an AC current into the drain through the passives and the package alone, with the transfer to the load at 2f0 and 3f0 against f0.

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | fast_hot | fh_lc | Margin |
|---|---|---|---|---|---|---|---|---|
| second_harmonic (cw.h2_dbc) | at most -30 dBc | extracted, coupled bonds | -50.76 | -41.16 | -40.71 | -40.47 | -41.14 | 10.47 (fast_hot) |
| | | extracted, uncoupled (f450559) | -50.27 | -41.13 | -39.93 | -39.78 | -41.09 | 9.78 (fast_hot) |
| third_harmonic (cw.h3_dbc) | at most -30 dBc | extracted, coupled bonds | -42.84 | -51.16 | -43.36 | -38.93 | -48.79 | 8.93 (fast_hot) |
| | | extracted, uncoupled (f450559) | -44.34 | -51.76 | -44.39 | -40.08 | -49.72 | 10.08 (fast_hot) |
| upper_harmonics (cw.h4_10_dbc) | at most -30 dBc | extracted, coupled bonds | -52.86 | -54.77 | -54.07 | -48.39 | -48.36 | 18.36 (fh_lc) |
| | | extracted, uncoupled (f450559) | -48.79 | -55.5 | -48.11 | -43.57 | -45.5 | 13.57 (fast_hot) |
| network_second_harmonic (network.h2_rel_db) | at most -30 dB | extracted, coupled bonds | -46.56 | -37.21 | -36.78 | -36.63 | -37.32 | 6.63 (fast_hot) |
| | | extracted, uncoupled (f450559) | -46.15 | -36.6 | -36.49 | -36.32 | -36.71 | 6.32 (fast_hot) |
| network_third_harmonic (network.h3_rel_db) | at most -30 dB | extracted, coupled bonds | -34.07 | -36.91 | -33.86 | -34.08 | -37.75 | 3.86 (sc_hc) |
| | | extracted, uncoupled (f450559) | -35.22 | -36.24 | -34.5 | -34.69 | -37.29 | 4.50 (sc_hc) |
| Drain impedance at f0 (network.z_f0_ohm) | no row | extracted, coupled bonds | 1657 | 1792 | 1807 | 1817 | 1796 |  |
| | | extracted, uncoupled (f450559) | 1652 | 1793 | 1796 | 1805 | 1797 |  |
| Drain phase at f0, degrees inductive (network.z_f0_deg) | no row | extracted, coupled bonds | 25.58 | 29.73 | 23.47 | 23.07 | 29.28 |  |
| | | extracted, uncoupled (f450559) | 25.31 | 29.46 | 23.33 | 22.94 | 29 |  |
| Drain voltage at switch turn-on, mV (cw.drain_on_mv) | no row | extracted, coupled bonds | 163 | 83.66 | 157.2 | 212.2 | 108.4 |  |
| | | extracted, uncoupled (f450559) | 165.9 | 86.6 | 156.2 | 215.5 | 114.3 |  |

### Keying and VDD2 current

The pattern rows come from the tx bench (tx_CORNER.txt), which sends 1-0-1 at 1 Mb/s. A one is right above -26 dBm and a zero below -46 dBm. enable_vdd2_peak comes from the startup bench (startup_CORNER.txt) and no_carrier_vdd2 from the nocarrier bench (nocarrier_CORNER.txt).

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | fast_hot | fh_lc | Margin |
|---|---|---|---|---|---|---|---|---|
| pattern_typical (tx.bits_ok) | 3 bits right | extracted, coupled bonds | 3 |  |  |  |  | all bits |
| | | extracted, uncoupled (f450559) | 3 |  |  |  |  | all bits |
| pattern (tx.bits_ok) | 3 bits right | extracted, coupled bonds | 3 | 3 | 3 | 3 | 3 | all bits |
| | | extracted, uncoupled (f450559) | 3 | 3 | 3 | 3 | 3 | all bits |
| on_off_ratio (tx.on_off_db) | at least 40 dB | extracted, coupled bonds | 72.74 | 74.59 | 71.68 | 72.75 | 73.47 | 31.68 (sc_hc) |
| | | extracted, uncoupled (f450559) | 65.36 | 57.72 | 68.02 | 69.89 | 58.79 | 17.72 (slow_cold) |
| off_bit_supply (tx.idd2_off_pct) | at most 1% | extracted, coupled bonds | 0.0003545 | 1.476e-05 | 4.378e-06 | 0.02354 | 0.02534 | 0.97 (fh_lc) |
| | | extracted, uncoupled (f450559) | 0.0003527 | 9.234e-07 | 1.136e-06 | 0.02348 | 0.02536 | 0.97 (fh_lc) |
| pattern_vdd2_peak (tx.peak_idd2_ua) | at most 1500 uA | extracted, coupled bonds | 891.5 | 661.4 | 663.8 | 1015 | 922.8 | 485 (fast_hot) |
| | | extracted, uncoupled (f450559) | 898.9 | 667 | 667.4 | 1014 | 925 | 486 (fast_hot) |
| enable_vdd2_peak (startup.peak_idd2_ua) | at most 1500 uA | extracted, coupled bonds | 661 | 593 | 548.9 | 704.7 | 665.4 | 795 (fast_hot) |
| | | extracted, uncoupled (f450559) | 669.5 | 604.7 | 556.9 | 707.9 | 670.7 | 792 (fast_hot) |
| no_carrier_vdd2 (nocarrier.idd2_ua) | at most 1 uA | extracted, coupled bonds | 0.0003541 | 3.439e-07 | 3.44e-07 | 0.02486 | 0.02373 | 0.98 (fast_hot) |
| | | extracted, uncoupled (f450559) | 0.0003541 | 3.405e-07 | 3.41e-07 | 0.02486 | 0.02373 | 0.98 (fast_hot) |

The specification states the on/off ratio on the schematic. Before the package, on the circuits of commit 4287ae8, the schematic gave over 150 dB (runs/figures/schematic); no tx run of the schematic in the package as built is kept. In the package the extracted core gives 71.7 to 74.6 dB with the bonds coupled, 31.7 dB clear of the row (57.7 to 69.9 dB with uncoupled bonds).

### Receiver and switch gate

gate_duty comes from the cw bench, and output_power_weak_carrier from the same bench with the carrier 3 dB low (`at` sets carrier_amplitude to 0.1416 V; cw_weak_CORNER.txt, a deck of its own, before). receiver_startup comes from the startup bench. receiver_stability comes from rx_loop (rx_loop_CORNER.txt), which rewrites the leaf cells' netlists and so runs on the leaf schematics; core_gate_duty is the drawn core's own row in signoff/stadua_core.toml, at its three corners (runs/figures/coupled/core.txt, from the same CI and from `signoff sim signoff/stadua_core.toml core --corner CORNER --samples 0 --schematic`).

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | fast_hot | fh_lc | Margin |
|---|---|---|---|---|---|---|---|---|
| gate_duty (cw.duty_pct) | 35 to 45% | extracted, coupled bonds | 41.02 | 41.11 | 40.95 | 39.99 | 40.18 | 3.89 (slow_cold) |
| | | extracted, uncoupled (f450559) | 41.17 | 41.23 | 40.87 | 39.94 | 40.31 | 3.77 (slow_cold) |
| output_power_weak_carrier (cw.pout_dbm at carrier_amplitude = 0.1416 V) | -22 to -18 dBm | extracted, coupled bonds | -19.42 | -21.27 | -21.65 | -19.48 | -19.98 | 0.35 (sc_hc) |
| | | extracted, uncoupled (f450559) | -19.39 | -21.19 | -21.67 | -19.43 | -19.96 | 0.33 (sc_hc) |
| Gate duty, carrier 3 dB low (cw.duty_pct at 0.1416 V) | no row | extracted, coupled bonds | 37.06 | 33.06 | 31.02 | 35.57 | 35.88 |  |
| | | extracted, uncoupled (f450559) | 37.06 | 33.59 | 30.65 | 35.44 | 35.99 |  |
| receiver_startup (startup.ready_ns) | at most 2000 ns | extracted, coupled bonds | 257.1 | 377.8 | 441.3 | 184.1 | 158.7 | 1559 (sc_hc) |
| | | extracted, uncoupled (f450559) | 257.1 | 377.8 | 441.3 | 184.1 | 158.7 | 1559 (sc_hc) |
| receiver_stability (rx_loop.phase_margin_deg), leaf schematic | at least 60 deg | leaf schematic, 60d8149 | 93.18 | 120.2 | 120.2 | 91.75 | 91.75 | 31.75 (fast_hot) |
| | | leaf schematic, f450559 | 93.18 | 120.2 | 120.2 | 91.74 | 91.74 | 31.74 (fast_hot) |
| Replica loop gain at 1 kHz, dB (rx_loop.low_gain_db), leaf schematic | no row | leaf schematic, 60d8149 | 25.35 | 12.09 | 12.09 | 25.36 | 25.36 |  |
| | | leaf schematic, f450559 | 25.35 | 12.09 | 12.09 | 25.36 | 25.36 |  |
| Receiver VDD1 power, uW (blocks.p_rx_uw), leaf schematic | no row | leaf schematic, 60d8149 | 10.06 | 7.356 | 7.355 | 23.44 | 23.43 |  |
| | | leaf schematic, f450559 | 10.05 | 7.361 | 7.353 | 23.43 | 23.39 |  |
| core_gate_duty (core.duty_pct) | 35 to 45% | extracted, coupled bonds | 41.02 | 41.12 | | 39.99 | | 3.88 (slow_cold) |
| | | schematic, coupled bonds | 41.14 | 41.39 | | 39.95 | | 3.61 (slow_cold) |
| | | extracted, uncoupled (f450559) | 41.17 | 41.22 | | 39.94 | | 3.78 (slow_cold) |

The carrier margin, how far below -10 dBm the carrier can fall before output power leaves its window, is 7.04 dB at typical, 3.29 dB at slow_cold, 3.10 dB at sc_hc, 8.25 dB at fast_hot and 8.07 dB at fh_lc (`make margin`, runs/carrier-margin), each to 0.1 dB, and at each corner output power leaves by the bottom edge. Four of these come from the uncoupled package of commit f450559 and typical from commit 4413d1f (the README's Carrier margin section). The output_power_weak_carrier row says only that the edge lies beyond 3 dB; at slow_cold_high_cap it lay 0.10 dB beyond at f450559.

### Mismatch

Ten fixed-seed mismatch samples of the cw bench at each of the three corners where the rows are judged: the sample runs of the same CI (runs/figures/coupled/cw.txt), and for f450559 cwmm_CORNER.txt (`signoff sim signoff/stadua.toml cw --corner CORNER --samples 10 -j 2 --out build/signoff/p_cwmm_CORNER`). Each cell gives the least and the largest sample, and the margin is that of the worst sample.

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | Margin |
|---|---|---|---|---|---|---|
| output_power_mismatch (cw.pout_dbm) | -22 to -18 dBm | extracted, coupled bonds | -19.33 to -19.25 | -20.75 to -20.58 | -21.10 to -20.89 | 0.90 (sc_hc) |
| | | extracted, uncoupled (f450559) | -19.30 to -19.21 | -20.75 to -20.58 | -21.08 to -20.86 | 0.92 (sc_hc) |
| drain_efficiency_mismatch (cw.de_pct) | at least 30% | extracted, coupled bonds | 46.20 to 47.04 | 43.20 to 43.88 | 43.48 to 43.66 | 13.20 (slow_cold) |
| | | extracted, uncoupled (f450559) | 46.22 to 47.12 | 43.23 to 43.91 | 43.58 to 43.75 | 13.23 (slow_cold) |
| global_efficiency_mismatch (cw.ge_pct) | at least 10% | extracted, coupled bonds | 21.10 to 21.30 | 18.98 to 19.40 | 18.11 to 18.54 | 8.11 (sc_hc) |
| | | extracted, uncoupled (f450559) | 21.19 to 21.39 | 18.97 to 19.39 | 18.19 to 18.63 | 8.19 (sc_hc) |
| gate_duty_mismatch (cw.duty_pct) | 35 to 45% | extracted, coupled bonds | 39.78 to 41.82 | 38.62 to 42.12 | 38.33 to 42.03 | 2.88 (slow_cold) |
| | | extracted, uncoupled (f450559) | 39.91 to 41.95 | 38.73 to 42.25 | 38.25 to 41.96 | 2.75 (slow_cold) |

In the package the gate duty under mismatch keeps 2.88 points from its row. Before the package it kept 0.66 points; the receiver's replica now sits in the signal units' conditions and XMN3 centres the duty (runs/replica.md).

### Model

The Verilog-A model (model/stadua_tx.va, compiled by `make model`) stands for the whole stage with the pins of stadua_tx. An internal RC node follows data and en and sets the envelope of a 315 MHz carrier into the load. The on-state carrier amplitude and both supply currents, on and off, are first-order functions of VDD1, VDD2 and the carrier's input power about the corner's point. The model bench (benches/model.tcl) fits them at each corner from seven short cw runs of the extracted stage in its package (model/fit.tcl, a star of VDD1 at 0.96 and 1.04 of its value, VDD2 at 0.9 and 1.1 and the carrier at -12 and -8 dBm about the centre). Each run starts from its point's operating point with en high, data falls at 200 ns and the run stops at 300 ns, and the envelope's time constant comes from the ring-down after data falls. The bench then runs one keyed bit of the tx deck (data high from 100 to 300 ns, to 450 ns) on the transistors and on the model, one run after another, and compares the total supply current from the bit's rise to the end. It runs the 1-0-1 pattern on the model for its output power. Last, it sends 64 bits of PRBS7 at 1 Mb/s through the model alone and takes the spectrum at the load from one period of the sequence (64 us, 2^20 points, 15.625 kHz bins).

The figures below come from the model bench in the clean-clone CI of commit 60d8149 (runs/figures/coupled/model.txt). The second figure of each cell is the bench of commit f450559 on the uncoupled package (`signoff sim signoff/stadua.toml model --corner CORNER --samples 0 --out build/signoff/p_model_CORNER`, runs/figures/package/model_CORNER.txt), which fitted from seven 770 ns runs and compared over the whole 1-0-1 pattern on the transistors. The model runs at the three corners of its locked row.

| Row (figure) | Limit | typical | slow_cold | fast_hot | Margin, now |
|---|---|---|---|---|---|
| model_supply_current (model.current_error_pct) | at most 10% | 0.476 / 0.107 | 0.954 / 0.356 | 0.725 / 0.178 | 9.05 (slow_cold) |
| model_output_power (model.pout_dbm), a row of our own | -22 to -18 dBm | -19.29 / -19.25 | -20.66 / -20.65 | -19.30 / -19.23 | 1.29 (typical) |
| energy_per_bit_stretch (model.energy_pj_per_bit) | at most 45 pJ, stretch, typical | 29.58 / 29.67 | 23.58 / 23.60 | 46.20 / 46.18 | 15.42 (typical) |

The stretch row is judged at typical only. The other corners are printed by the bench and given here for the designer; at fast_hot the package and the receiver's larger replica take the energy per bit over 45 pJ. Over one keyed bit the edges weigh more than over the 1-0-1 pattern, so the current error reads larger than before. It stays under 1%.

| Figure of the model bench, coupled package | typical | slow_cold | fast_hot |
|---|---|---|---|
| Mean supply current over the keyed bit, transistors (uA) | 85.65 | 71.91 | 103.7 |
| Mean supply current over the keyed bit, model (uA) | 85.24 | 71.23 | 103.0 |
| VDD1 current error (%) | -0.46 | -0.61 | -0.08 |
| VDD2 current error (%) | -0.48 | -1.13 | -1.18 |
| Output power, model, first bit of 1-0-1 (dBm) | -19.29 | -20.66 | -19.30 |
| Output power in the keyed bit, model against transistors (dB) | -0.008 | -0.034 | -0.008 |
| Drain efficiency, model (%) | 46.48 | 43.53 | 42.47 |
| Global efficiency, model (%) | 21.16 | 19.20 | 15.18 |
| Envelope time constant, fitted (ns) | 2.56 | 2.81 | 3.68 |
| Largest fit residual, on-state quantities (%) | 0.17 | 0.39 | 0.16 |
| Off-state VDD2 current, fitted (nA) | 0.117 | -0.036 | 24.57 |
| PRBS carrier line (dBm) | -26.79 | -28.16 | -26.80 |
| PRBS strongest sideband within 10 MHz (dBc) | -13.15 at -0.109 MHz | -13.15 at -0.109 MHz | -13.15 at -0.109 MHz |
| PRBS 99% occupied bandwidth (MHz) | 28.62 | 27.17 | 24.89 |
| Run time, transistors over model, keyed bit | 235 | 227 | 208 |

The carrier line holds 42% of the record's power, because the sequence is high for 27 of its 64 bits. The strongest sideband is the data's own line nearest the carrier, at seven bins of 15.625 kHz, and it is the same at every corner because the data sets it. The occupied bandwidth is wide because the data has 5 ns edges and the stage follows them within a few nanoseconds, so the spectrum keeps the sinc squared skirts of rectangular keying (doc/model_spectrum.png). Shaping the data's edges before the stage would narrow it. The run times are CPU times of the transient analysis that ngspice reports, and move with the machine's load. The off-state VDD2 current is fitted but is leakage of a few nA or less. At typical and slow_cold the off window, 100 ns after data falls, still holds a little of the choke's ring in its place (runs/ci-budget.md), a millionth of the total current.

The model starts to drop the carrier when data crosses VDD1/2, while the stage holds full amplitude about 3.5 ns longer through the OOK gate and driver. The model has no delay, because OpenVAF supports no absdelay or transition, and the error is under 0.4% of a bit.

The two plots are the typical run of the model bench in the clean-clone CI of commit 60d8149 (its run folder build/signoff/stadua/spec/model/typical), drawn by `make plots MODEL_RUN=build/signoff/stadua/spec/model/typical`.

![Keyed bit envelope, transistors against the model, typical](model_envelope.png)

![Spectrum of 64 pseudo-random bits on the model, typical](model_spectrum.png)

The model's fit and the records of its ring-down measurement are in runs/model-fit.md, and the shorter fit decks in runs/ci-budget.md.

## Output power against VDD2

The model fitted at typical, evaluated at the same levels by model/steps.tcl, lies within 0.01 dB of the extracted core's output power and within 0.05 uW of its supply powers, although its fit spans only 0.225 to 0.275 V. Output power follows VDD2 squared, as equation (1) of "2.1 Times Increase of Drain Efficiency by Dual Supply Voltage Scheme in 315MHz Class-F Power Amplifier at Output Power of -20dBm" (Iguchi et al., section II) predicts, within 0.02 dB from 0.15 to 0.35 V at typical on the extracted core. Drain efficiency stays at 49.7 to 50.0% over that range, while global efficiency goes from 11.9% to 31.1% because VDD1 power stays near 30 uW. The table and its runs are in runs/vdd2-steps.md (`make steps`).

![Output power and efficiencies against VDD2, cw at typical, extracted core](vdd2_steps.png)
