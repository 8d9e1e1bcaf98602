# Stadua datasheet

Stadua is the output stage of a body-area sensor radio's 315 MHz OOK transmitter on IHP SG13G2. It takes the carrier from the synthesiser and 1 Mb/s data, and sends -20 dBm into a 50 ohm antenna port while data is high. The receiver squares the carrier into a pulse of about 41% duty, the OOK gate passes it only while data and en are high, and a tapered driver switches a 32 um NMOS whose drain runs from its own low supply. That drain supply, VDD2 at 0.25 V, is what sets the design apart. A drain swinging at VDD1 would need 50 ohm stepped up about a thousandfold at -20 dBm, which lossy coils cannot do well. At 0.25 V the drain wants only about 1.8 kohm, and off-chip coils of Q 15 reach it at 43 to 47% drain efficiency with the core in its package. The harmonics are held down by a third-harmonic trap and two series shorts at the output.

The drawn core stadua_core holds the receiver, OOK gate, driver, switch and every on-chip capacitor. The seven coils and the package (pads, ESD pairs and bond wires) are outside it, in stadua_tx.

## Pins and supplies

The stage (stadua_tx) has these pins. Levels are at typical, from the cw and tx benches in the package (runs/figures/package).

| Pin | Direction | Level |
|---|---|---|
| vdd1 | supply | 0.8 V (0.75 to 0.9 V), 38 uA while sending |
| vdd2 | supply | 0.25 V (plus or minus 5%), 102 uA while sending, 0.36 nA with data low |
| vss | ground | 0 V, board ground |
| carrier | input | 315 MHz, -10 dBm available from 50 ohm (0.2 V open-circuit amplitude), about 0.58 V at the core's pad |
| data | input | 0 or VDD1, 1 Mb/s, through 50 ohm with 5 ns edges |
| en | input | 0 or VDD1. While it is low the receiver draws no bias current and the switch stays off. |
| out | output | -20 dBm (-22 to -18 dBm) into 50 ohm, 34.5 mV carrier amplitude at -19.24 dBm |

The core's own pins are vdd1, vss, carrier, data and en as above, vss_carrier (C_pad's bottom plate, the carrier's own ground), and five pins to the coils: drain (to L_ch and VDD2), trap (to L_3), out (the tap at about 240 ohm, to L_1, L_3 and L_4), h2 (to L_2) and h3 (to L_h3).

## Package

stadua_tx puts each of the core's pins on a pad with a bond wire to the board (circuits/pad.spice). The carrier pad swings 545 to 585 mV on each side of ground over the five corners, and its ESD diode to vss conducts at most 5.3 uA at the crest, at fast_hot_low_cap (meas/pad.tcl on the cw runs, runs/figures/package/pad.txt).

| Element | Value | Where it comes from |
|---|---|---|
| Bond wire, every pad | 1 nH, 0.07 ohm | 1 mm of 25 um gold wire; gold's resistivity over its skin depth at 315 MHz. Mutual inductance between wires is not modelled. |
| Pad metal, every signal pad and vdd1 | 50 fF to the substrate | estimated pad load |
| Substrate under a pad | 1 kohm to the die's vss | 50 ohm cm (SG13G2 Process Specification, 2.13) under the pad's area, with ties at its edge |
| ESD pair, signal pads and vss_carrier | the kit's diodevss_2kv and diodevdd_2kv, 33 and 30 fF at zero bias | the kit's ESD library |
| vss | four bonds | one bond lets the VDD1 decoupling and the vdd1 and vss bonds resonate near 5f0 (doc/failures/ground-bond-resonance.rst) |
| vss_carrier | a pad and bond of its own | keeps C_pad's 3 mA of carrier current off the switch's ground (runs/package-grounds.md) |

## Coils and capacitors

Every coil is an off-chip lumped model with a series loss that gives a Q of 15 at 315 MHz (circuits/coil.spice). The values are those of the stage in its package; the bonds add their 1 nH in series.

| Coil | Instance | Value | Without the package | Function |
|---|---|---|---|---|
| L_in | XLIN | 86 nH | 88 nH | carrier step-up to the pad, with C_pad (loaded Q about 2.75) |
| L_ch | XLCH | 275 nH | 300 nH | drain choke from VDD2 and shunt arm of the high-pass section, which also leaves the drain inductive at f0 |
| L_3 | XL3 | 47 nH | 53 nH | trap with C_3, tuned near 1.2 GHz with its bonds |
| L_1 | XL1 | 56 nH | 59 nH | tap at out to ground, with C_1 |
| L_2 | XL2 | 17.5 nH | 20 nH | 630 MHz short with C_2 |
| L_h3 | XLH3 | 18 nH | 21.5 nH | 945 MHz short with C_h3 |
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

Every figure below was printed by `signoff sim`, one bench at one corner a command. The line "extracted, package" is the one that signoff judges: the decks run on the core extracted from the layout with its wiring capacitance, in its package, on the circuits and layout of commit f450559, printed by

    signoff sim signoff/stadua.toml BENCH --corner CORNER --samples 0 --out build/signoff/p_BENCH_CORNER

into runs/figures/package/BENCH_CORNER.txt. The line "extracted, no package" is the same command on commit 4287ae8, before the package, kept in runs/figures/extracted. The benches rx_loop and blocks run on the leaf schematics in both cases. runs/figures/README.md lists these runs.

The corners are typical, slow_cold, slow_cold_high_cap (sc_hc), fast_hot and fast_hot_low_cap (fh_lc). The margin is the distance to the nearer edge of the row at the corner where it is least, in the row's unit. A cell is left empty at a corner where the row is not judged.

### Output power and efficiency

From the cw bench (cw_CORNER.txt), a steady carrier with data high.

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | fast_hot | fh_lc | Margin |
|---|---|---|---|---|---|---|---|---|
| output_power (cw.pout_dbm) | -22 to -18 dBm | extracted, package | -19.24 | -20.62 | -20.91 | -19.23 | -19.85 | 1.09 (sc_hc) |
| | | extracted, no package | -18.98 | -20.25 | -20.71 | -19.06 | -19.49 | 0.98 (typical) |
| drain_efficiency (cw.de_pct) | at least 30% | extracted, package | 46.63 | 43.79 | 43.7 | 42.95 | 46.64 | 12.95 (fast_hot) |
| | | extracted, no package | 49.91 | 46.84 | 46.67 | 46.22 | 50.75 | 16.22 (fast_hot) |
| global_efficiency (cw.ge_pct) | at least 10% | extracted, package | 21.31 | 19.31 | 18.53 | 15.45 | 14.53 | 4.53 (fh_lc) |
| | | extracted, no package | 23.05 | 20.86 | 19.57 | 17.53 | 17.17 | 7.17 (fh_lc) |
| global_efficiency_stretch (cw.ge_pct) | at least 18%, stretch | extracted, package | 21.31 |  |  |  |  | 3.31 (typical) |
| | | extracted, no package | 23.05 |  |  |  |  | 5.05 (typical) |
| supply_power (cw.p_on_uw) | at most 150 uW | extracted, package | 55.92 |  |  |  |  | 94.08 (typical) |
| | | extracted, no package | 54.93 |  |  |  |  | 95.07 (typical) |
| VDD1 power (cw.p_vdd1_uw) | no row | extracted, package | 30.36 | 25.12 | 25.19 | 49.54 | 49.06 |  |
| | | extracted, no package | 29.57 | 25.1 | 25.18 | 43.98 | 43.38 |  |
| VDD2 power (cw.p_vdd2_uw) | no row | extracted, package | 25.56 | 19.82 | 18.54 | 27.83 | 22.21 |  |
| | | extracted, no package | 25.37 | 20.15 | 18.18 | 26.87 | 22.18 |  |

The specification states the supply power on the schematic. signoff judges it, like every row here, on the extracted core in its package.

### Harmonics

The load's harmonics come from the cw bench. The network rows come from the network bench (network_CORNER.txt), an AC current into the drain through the passives and the package alone, with the transfer to the load at 2f0 and 3f0 against f0.

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | fast_hot | fh_lc | Margin |
|---|---|---|---|---|---|---|---|---|
| second_harmonic (cw.h2_dbc) | at most -30 dBc | extracted, package | -50.27 | -41.13 | -39.93 | -39.78 | -41.09 | 9.78 (fast_hot) |
| | | extracted, no package | -50.57 | -41.23 | -40.38 | -40.35 | -41.24 | 10.35 (fast_hot) |
| third_harmonic (cw.h3_dbc) | at most -30 dBc | extracted, package | -44.34 | -51.76 | -44.39 | -40.08 | -49.72 | 10.08 (fast_hot) |
| | | extracted, no package | -46.64 | -56.79 | -46.41 | -42.54 | -54.99 | 12.54 (fast_hot) |
| upper_harmonics (cw.h4_10_dbc) | at most -30 dBc | extracted, package | -48.79 | -55.5 | -48.11 | -43.57 | -45.5 | 13.57 (fast_hot) |
| | | extracted, no package | -50.62 | -52.67 | -43.67 | -47.42 | -46.9 | 13.67 (sc_hc) |
| network_second_harmonic (network.h2_rel_db) | at most -30 dB | extracted, package | -46.15 | -36.6 | -36.49 | -36.32 | -36.71 | 6.32 (fast_hot) |
| | | extracted, no package | -45.92 | -35.87 | -36.81 | -36.77 | -35.89 | 5.87 (slow_cold) |
| network_third_harmonic (network.h3_rel_db) | at most -30 dB | extracted, package | -35.22 | -36.24 | -34.5 | -34.69 | -37.29 | 4.50 (sc_hc) |
| | | extracted, no package | -34.68 | -34.55 | -35.62 | -35.6 | -34.57 | 4.55 (slow_cold) |
| Drain impedance at f0 (network.z_f0_ohm) | no row | extracted, package | 1652 | 1793 | 1796 | 1805 | 1797 |  |
| | | extracted, no package | 1657 | 1802 | 1848 | 1849 | 1800 |  |
| Drain phase at f0, degrees inductive (network.z_f0_deg) | no row | extracted, package | 25.31 | 29.46 | 23.33 | 22.94 | 29 |  |
| | | extracted, no package | 23.36 | 25.53 | 21.22 | 21.28 | 25.57 |  |

### Keying and VDD2 current

The pattern rows come from the tx bench (tx_CORNER.txt), which sends 1-0-1 at 1 Mb/s. A one is right above -26 dBm and a zero below -46 dBm. enable_vdd2_peak comes from the startup bench (startup_CORNER.txt) and no_carrier_vdd2 from the nocarrier bench (nocarrier_CORNER.txt).

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | fast_hot | fh_lc | Margin |
|---|---|---|---|---|---|---|---|---|
| pattern_typical (tx.bits_ok) | 3 bits right | extracted, package | 3 |  |  |  |  | all bits |
| | | extracted, no package | 3 |  |  |  |  | all bits |
| pattern (tx.bits_ok) | 3 bits right | extracted, package | 3 | 3 | 3 | 3 | 3 | all bits |
| | | extracted, no package | 3 | 3 | 3 | 3 | 3 | all bits |
| on_off_ratio (tx.on_off_db) | at least 40 dB | extracted, package | 65.36 | 57.72 | 68.02 | 69.89 | 58.79 | 17.72 (slow_cold) |
| | | extracted, no package | 64.77 | 56.97 | 62.47 | 64.17 | 57.75 | 16.97 (slow_cold) |
| off_bit_supply (tx.idd2_off_pct) | at most 1% | extracted, package | 0.0003527 | 9.234e-07 | 1.136e-06 | 0.02348 | 0.02536 | 0.975 (fh_lc) |
| | | extracted, no package | 0.0003493 | 7.231e-07 | 8.035e-07 | 0.02429 | 0.02541 | 0.975 (fh_lc) |
| pattern_vdd2_peak (tx.peak_idd2_ua) | at most 1500 uA | extracted, package | 898.9 | 667 | 667.4 | 1014 | 925 | 486 (fast_hot) |
| | | extracted, no package | 849.3 | 629 | 637.3 | 957.1 | 864 | 543 (fast_hot) |
| enable_vdd2_peak (startup.peak_idd2_ua) | at most 1500 uA | extracted, package | 669.5 | 604.7 | 556.9 | 707.9 | 670.7 | 792 (fast_hot) |
| | | extracted, no package | 628.7 | 570.8 | 521.2 | 659.7 | 631.8 | 840 (fast_hot) |
| no_carrier_vdd2 (nocarrier.idd2_ua) | at most 1 uA | extracted, package | 0.0003541 | 3.405e-07 | 3.41e-07 | 0.02486 | 0.02373 | 0.975 (fast_hot) |
| | | extracted, no package | 0.0003544 | 6.142e-07 | 6.147e-07 | 0.02486 | 0.02373 | 0.975 (fast_hot) |

The specification states the on/off ratio on the schematic, where it was over 150 dB (runs/figures/schematic). On the extracted core the carrier couples through the core's wiring to out during the off bit, and the ratio is 57.7 to 69.9 dB in the package, 17.7 dB clear of the row.

### Receiver and switch gate

gate_duty comes from the cw bench and output_power_weak_carrier from cw_weak (cw_weak_CORNER.txt), the cw bench with the carrier 3 dB low. receiver_startup comes from the startup bench. receiver_stability comes from rx_loop (rx_loop_CORNER.txt), which rewrites the leaf cells' netlists and so runs on the leaf schematics; its second line is runs/figures/schematic, before the replica was doubled. core_gate_duty is the drawn core's own row in signoff/stadua_core.toml, at its three corners (runs/figures/package/core_CORNER.txt, `signoff sim signoff/stadua_core.toml core --corner CORNER --samples 0`, with `--schematic` for the schematic line).

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | fast_hot | fh_lc | Margin |
|---|---|---|---|---|---|---|---|---|
| gate_duty (cw.duty_pct) | 35 to 45% | extracted, package | 41.17 | 41.23 | 40.87 | 39.94 | 40.31 | 3.77 (slow_cold) |
| | | extracted, no package | 41.86 | 41.85 | 41.9 | 40.59 | 40.61 | 3.10 (sc_hc) |
| output_power_weak_carrier (cw_weak.pout_dbm) | -22 to -18 dBm | extracted, package | -19.39 | -21.19 | -21.67 | -19.43 | -19.96 | 0.33 (sc_hc) |
| | | extracted, no package | -19.1 | -20.91 | -21.1 | -19.23 | -19.55 | 0.90 (sc_hc) |
| Gate duty, carrier 3 dB low (cw_weak.duty_pct) | no row | extracted, package | 37.06 | 33.59 | 30.65 | 35.44 | 35.99 |  |
| | | extracted, no package | 37.91 | 35.02 | 34.5 | 36.26 | 36.28 |  |
| receiver_startup (startup.ready_ns) | at most 2000 ns | extracted, package | 257.1 | 377.8 | 441.3 | 184.1 | 158.7 | 1559 (sc_hc) |
| | | extracted, no package | 263.5 | 422.2 | 495.2 | 187.3 | 161.9 | 1505 (sc_hc) |
| receiver_stability (rx_loop.phase_margin_deg) | at least 60 deg | leaf schematic, this tree | 93.18 | 120.2 | 120.2 | 91.74 | 91.74 | 31.74 (fast_hot) |
| | | leaf schematic, 4287ae8 | 97.42 | 150.9 | 152.9 | 94.72 | 94.72 | 34.72 (fast_hot) |
| Replica loop gain at 1 kHz (dB) (rx_loop.low_gain_db) | no row | leaf schematic, this tree | 25.35 | 12.09 | 12.09 | 25.36 | 25.36 |  |
| | | leaf schematic, 4287ae8 | 21.56 | 6.429 | 6.429 | 23.01 | 23.01 |  |
| Receiver VDD1 power (uW) (blocks.p_rx_uw) | no row | leaf schematic, this tree | 10.05 | 7.361 | 7.353 | 23.43 | 23.39 |  |
| | | leaf schematic, 4287ae8 | 9.257 | 7.267 | 7.27 | 17.89 | 17.95 |  |
| core_gate_duty (core.duty_pct) | 35 to 45% | extracted, package | 41.17 | 41.22 | | 39.94 | | 3.78 (slow_cold) |
| | | schematic, package | 41.18 | 41.47 | | 39.88 | | 3.53 (slow_cold) |

The carrier margin, how far below -10 dBm the carrier can fall before output power leaves its window, is 7.04 dB at typical, 3.29 dB at slow_cold, 3.10 dB at sc_hc, 8.25 dB at fast_hot and 8.07 dB at fh_lc (`make margin`, runs/carrier-margin), each to 0.1 dB, and at each corner output power leaves by the bottom edge. The output_power_weak_carrier row says only that the edge lies beyond 3 dB; at slow_cold_high_cap it lies 0.10 dB beyond.

### Mismatch

Ten fixed-seed mismatch samples of the cw bench at each of the three corners where the rows are judged (cwmm_CORNER.txt, `signoff sim signoff/stadua.toml cw --corner CORNER --samples 10 -j 2 --out build/signoff/p_cwmm_CORNER`). Each cell gives the least and the largest sample, and the margin is that of the worst sample.

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | Margin |
|---|---|---|---|---|---|---|
| output_power_mismatch (cw.pout_dbm) | -22 to -18 dBm | extracted, package | -19.30 to -19.21 | -20.75 to -20.58 | -21.08 to -20.86 | 0.92 (sc_hc) |
| | | extracted, no package | -19.01 to -18.94 | -20.33 to -20.18 | -20.80 to -20.61 | 0.94 (typical) |
| drain_efficiency_mismatch (cw.de_pct) | at least 30% | extracted, package | 46.22 to 47.12 | 43.23 to 43.91 | 43.58 to 43.75 | 13.23 (slow_cold) |
| | | extracted, no package | 49.40 to 50.15 | 46.38 to 47.14 | 46.19 to 46.70 | 16.19 (sc_hc) |
| global_efficiency_mismatch (cw.ge_pct) | at least 10% | extracted, package | 21.19 to 21.39 | 18.97 to 19.39 | 18.19 to 18.63 | 8.19 (sc_hc) |
| | | extracted, no package | 22.98 to 23.11 | 20.62 to 21.04 | 19.36 to 19.73 | 9.36 (sc_hc) |
| gate_duty_mismatch (cw.duty_pct) | 35 to 45% | extracted, package | 39.91 to 41.95 | 38.73 to 42.25 | 38.25 to 41.96 | 2.75 (slow_cold) |
| | | extracted, no package | 41.11 to 42.93 | 40.30 to 44.18 | 40.22 to 44.34 | 0.66 (sc_hc) |

In the package the gate duty under mismatch keeps 2.75 points from its row, against 0.66 points before: the receiver's replica now sits in the signal units' conditions and XMN3 centres the duty (runs/replica.md).

### Model

The Verilog-A model (model/stadua_tx.va, compiled by `make model`) stands for the whole stage with the pins of stadua_tx. An internal RC node follows data and en and sets the envelope of a 315 MHz carrier into the load. The on-state carrier amplitude and both supply currents, on and off, are first-order functions of VDD1, VDD2 and the carrier's input power about the corner's point. The model bench (benches/model.tcl) fits them at each corner from seven cw runs of the extracted stage in its package (model/fit.tcl, a star of VDD1 at 0.96 and 1.04 of its value, VDD2 at 0.9 and 1.1 and the carrier at -12 and -8 dBm about the centre), and takes the envelope's time constant from the ring-down after data falls. The bench runs these decks and the tx deck on the transistors one after another (the figures below came from a tree that ran them two at a time; each deck runs alone in its own ngspice process). It then runs the tx deck on the model and compares the total supply current over the 1-0-1 pattern. Last, it sends 64 bits of PRBS7 at 1 Mb/s through the model alone and takes the spectrum at the load from one period of the sequence (64 us, 2^20 points, 15.625 kHz bins).

The figures below come from `signoff sim signoff/stadua.toml model --corner CORNER --samples 0 --out build/signoff/p_model_CORNER` on the stage in its package, kept in runs/figures/package/model_CORNER.txt; the second figure of each cell is the same bench on the stage without the package (runs/figures/model). The model runs at the three corners of its locked row.

| Row (figure) | Limit | typical | slow_cold | fast_hot | Margin, package |
|---|---|---|---|---|---|
| model_supply_current (model.current_error_pct) | at most 10% | 0.107 / 0.078 | 0.356 / 0.41 | 0.178 / 0.17 | 9.64 (slow_cold) |
| model_output_power (model.pout_dbm), a row of our own | -22 to -18 dBm | -19.25 / -18.98 | -20.65 / -20.29 | -19.23 / -19.06 | 1.23 (fast_hot) |
| energy_per_bit_stretch (model.energy_pj_per_bit) | at most 45 pJ, stretch, typical | 29.67 / 28.71 | 23.60 / 23.61 | 46.18 / 40.10 | 15.33 (typical) |

The stretch row is judged at typical only. The other corners are printed by the bench and given here for the designer; at fast_hot the package and the receiver's larger replica take the energy per bit over 45 pJ.

| Figure of the model bench, package | typical | slow_cold | fast_hot |
|---|---|---|---|
| Mean supply current over 1-0-1, transistors (uA) | 97.71 | 81.42 | 116.0 |
| Mean supply current over 1-0-1, model (uA) | 97.60 | 81.13 | 115.8 |
| VDD1 current error (%) | -0.01 | -0.23 | 0.13 |
| VDD2 current error (%) | -0.15 | -0.42 | -0.37 |
| Output power, model, first bit (dBm) | -19.25 | -20.65 | -19.23 |
| Output power, model against transistors (dB) | -0.008 | -0.032 | -0.008 |
| Drain efficiency, model (%) | 46.57 | 43.63 | 42.87 |
| Global efficiency, model (%) | 21.28 | 19.23 | 15.40 |
| Envelope time constant, fitted (ns) | 2.55 | 2.83 | 3.60 |
| Largest fit residual, on-state quantities (%) | 0.19 | 0.38 | 0.17 |
| Off-state VDD2 current, fitted (nA) | 0.361 | -0.0004 | 24.89 |
| PRBS carrier line (dBm) | -26.76 | -28.16 | -26.74 |
| PRBS strongest sideband within 10 MHz (dBc) | -13.15 at -0.109 MHz | -13.15 at -0.109 MHz | -13.15 at -0.109 MHz |
| PRBS 99% occupied bandwidth (MHz) | 28.58 | 27.08 | 24.98 |
| Run time, transistors over model, 1-0-1 | 348 | 351 | 276 |

The carrier line holds 42% of the record's power, because the sequence is high for 27 of its 64 bits. The strongest sideband is the data's own line nearest the carrier, at seven bins of 15.625 kHz, and it is the same at every corner because the data sets it. The occupied bandwidth is wide because the data has 5 ns edges and the stage follows them within a few nanoseconds, so the spectrum keeps the sinc squared skirts of rectangular keying (doc/model_spectrum.png). Shaping the data's edges before the stage would narrow it. The run times are CPU times of the transient analysis that ngspice reports, and move with the machine's load. The off-state VDD2 current is fitted but is leakage of a few nA or less, and at slow_cold the fit reads the choke's ring-down tail in its place (runs/model-fit.md); in the package it comes out at -0.4 pA there, a residue of the ring, with a fit residual of 791% of the centre's value.

The model starts to drop the carrier when data crosses VDD1/2, while the stage holds full amplitude about 3.5 ns longer through the OOK gate and driver. The model has no delay, because OpenVAF supports no absdelay or transition, and the error is under 0.4% of a bit.

![1-0-1 envelope, transistors against the model, typical](model_envelope.png)

![Spectrum of 64 pseudo-random bits on the model, typical](model_spectrum.png)

The model's fit and the records of its ring-down measurement are in runs/model-fit.md.

## Output power against VDD2

The model fitted at typical, evaluated at the same levels by model/steps.tcl, lies within 0.01 dB of the extracted core's output power and within 0.05 uW of its supply powers, although its fit spans only 0.225 to 0.275 V. Output power follows VDD2 squared, as equation (1) of "2.1 Times Increase of Drain Efficiency by Dual Supply Voltage Scheme in 315MHz Class-F Power Amplifier at Output Power of -20dBm" (Iguchi et al., section II) predicts, within 0.02 dB from 0.15 to 0.35 V at typical on the extracted core. Drain efficiency stays at 49.7 to 50.0% over that range, while global efficiency goes from 11.9% to 31.1% because VDD1 power stays near 30 uW. The table and its runs are in runs/vdd2-steps.md (`make steps`).

![Output power and efficiencies against VDD2, cw at typical, extracted core](vdd2_steps.png)
