# Stadua datasheet

Stadua is the output stage of a body-area sensor radio's 315 MHz OOK transmitter on IHP SG13G2. It takes the carrier from the synthesiser and 1 Mb/s data, and sends -20 dBm into a 50 ohm antenna port while data is high. The receiver squares the carrier into a pulse of about 41% duty, the OOK gate passes it only while data and en are high, and a tapered driver switches a 32 um NMOS whose drain runs from its own low supply. That drain supply, VDD2 at 0.25 V, is what sets the design apart. A drain swinging at VDD1 would need 50 ohm stepped up about a thousandfold at -20 dBm, which lossy coils cannot do well. At 0.25 V the drain wants only about 1.8 kohm, and off-chip coils of Q 15 reach it at 46 to 51% drain efficiency. The harmonics are held down by a third-harmonic trap and two series shorts at the output.

The drawn core stadua_core holds the receiver, OOK gate, driver, switch and every on-chip capacitor. The seven coils and the pads are outside it, in stadua_tx.

## Pins and supplies

The stage (stadua_tx) has these pins. Levels are at typical.

| Pin | Direction | Level |
|---|---|---|
| vdd1 | supply | 0.8 V (0.75 to 0.9 V), 37 uA while sending |
| vdd2 | supply | 0.25 V (plus or minus 5%), 101 uA while sending, 0.35 nA with data low |
| vss | ground | 0 V |
| carrier | input | 315 MHz, -10 dBm available from 50 ohm (0.2 V open-circuit amplitude), about 0.6 V at the core's pad |
| data | input | 0 or VDD1, 1 Mb/s, through 50 ohm with 5 ns edges |
| en | input | 0 or VDD1. While it is low the receiver draws no bias current and the switch stays off. |
| out | output | -20 dBm (-22 to -18 dBm) into 50 ohm, 36 mV carrier amplitude at -19 dBm |

The core's own pins are vdd1, vss, carrier, data and en as above, and five pins to the coils: drain (to L_ch and VDD2), trap (to L_3), out (the tap at about 240 ohm, to L_1, L_3 and L_4), h2 (to L_2) and h3 (to L_h3). Each carries an estimated pad load of 50 fF in stadua_tx.

## Coils and capacitors

Every coil is an off-chip lumped model with a series loss that gives a Q of 15 at 315 MHz (circuits/coil.spice).

| Coil | Instance | Value | Function |
|---|---|---|---|
| L_in | XLIN | 88 nH | carrier step-up to the pad, with C_pad (loaded Q about 2.8) |
| L_ch | XLCH | 300 nH | drain choke from VDD2 and shunt arm of the high-pass section, which also leaves the drain inductive at f0 |
| L_3 | XL3 | 53 nH | trap with C_3, tuned near 1.2 GHz |
| L_1 | XL1 | 59 nH | tap at out to ground, with C_1 |
| L_2 | XL2 | 20 nH | 630 MHz short with C_2 |
| L_h3 | XLH3 | 21.5 nH | 945 MHz short with C_h3 |
| L_4 | XL4 | 51 nH | low-pass step-down from out to the 50 ohm port |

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

The core measures 117.5 by 164.5 um (19,327 um2). That is the bounding box of the top cell stadua_core in the GDS that `make layout` writes from this tree, read with KLayout's Python module. DRC, LVS and the layout's planted fault are checks of signoff/stadua_core.toml, run by `make test`. They carry no figure and were not rerun for this sheet.

![stadua_core as drawn](stadua_core_layout.png)

## Results

Every figure below was printed by `signoff sim`, one bench at one corner a command, on the circuits and layout of commit 4287ae8 (later commits changed only comments there). The extracted line runs the decks on the core extracted from the layout with its wiring capacitance. It is the line that signoff judges, and is printed by

    signoff sim signoff/stadua.toml BENCH --corner CORNER --samples 0 --out build/signoff/e_BENCH_CORNER

into runs/figures/extracted/BENCH_CORNER.txt. The schematic line is the same command with `--schematic` and `--out build/signoff/s_BENCH_CORNER`, kept in runs/figures/schematic. The benches rx_loop and blocks run on the leaf schematics in both cases. runs/figures/README.md lists these runs.

The corners are typical, slow_cold, slow_cold_high_cap (sc_hc), fast_hot and fast_hot_low_cap (fh_lc). The margin is the distance to the nearer edge of the row at the corner where it is least, in the row's unit. A cell is left empty at a corner where the row is not judged.

### Output power and efficiency

From the cw bench (cw_CORNER.txt), a steady carrier with data high.

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | fast_hot | fh_lc | Margin |
|---|---|---|---|---|---|---|---|---|
| output_power (cw.pout_dbm) | -22 to -18 dBm | extracted | -18.98 | -20.25 | -20.71 | -19.06 | -19.49 | 0.98 (typical) |
| | | schematic | -18.88 | -20.11 | -20.52 | -18.96 | -19.50 | 0.88 (typical) |
| drain_efficiency (cw.de_pct) | at least 30% | extracted | 49.91 | 46.84 | 46.67 | 46.22 | 50.75 | 16.22 (fast_hot) |
| | | schematic | 50.49 | 46.64 | 47.00 | 47.72 | 50.65 | 16.64 (slow_cold) |
| global_efficiency (cw.ge_pct) | at least 10% | extracted | 23.05 | 20.86 | 19.57 | 17.53 | 17.17 | 7.17 (fh_lc) |
| | | schematic | 25.23 | 23.23 | 22.16 | 19.00 | 18.13 | 8.13 (fh_lc) |
| global_efficiency_stretch (cw.ge_pct) | at least 18%, stretch | extracted | 23.05 | | | | | 5.05 (typical) |
| | | schematic | 25.23 | | | | | 7.23 (typical) |
| supply_power (cw.p_on_uw) | at most 150 uW | extracted | 54.93 | | | | | 95.07 (typical) |
| | | schematic | 51.25 | | | | | 98.75 (typical) |
| VDD1 power (cw.p_vdd1_uw) | no row | extracted | 29.57 | 25.10 | 25.18 | 43.98 | 43.38 | |
| | | schematic | 25.64 | 21.06 | 21.17 | 40.21 | 39.71 | |
| VDD2 power (cw.p_vdd2_uw) | no row | extracted | 25.37 | 20.15 | 18.18 | 26.87 | 22.18 | |
| | | schematic | 25.61 | 20.90 | 18.90 | 26.60 | 22.15 | |

The specification states the supply power on the schematic. signoff judges it, like every row here, on the extracted core, and both lines meet it.

### Harmonics

The load's harmonics come from the cw bench. The network rows come from the network bench (network_CORNER.txt), an AC current into the drain through the passives alone, with the transfer to the load at 2f0 and 3f0 against f0.

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | fast_hot | fh_lc | Margin |
|---|---|---|---|---|---|---|---|---|
| second_harmonic (cw.h2_dbc) | at most -30 dBc | extracted | -50.57 | -41.23 | -40.38 | -40.35 | -41.24 | 10.35 (fast_hot) |
| | | schematic | -50.16 | -40.96 | -41.20 | -41.11 | -40.72 | 10.72 (fh_lc) |
| third_harmonic (cw.h3_dbc) | at most -30 dBc | extracted | -46.64 | -56.79 | -46.41 | -42.54 | -54.99 | 12.54 (fast_hot) |
| | | schematic | -46.95 | -53.16 | -45.45 | -42.84 | -52.32 | 12.84 (fast_hot) |
| upper_harmonics (cw.h4_10_dbc) | at most -30 dBc | extracted | -50.62 | -52.67 | -43.67 | -47.42 | -46.90 | 13.67 (sc_hc) |
| | | schematic | -49.01 | -48.17 | -48.17 | -47.17 | -45.16 | 15.16 (fh_lc) |
| network_second_harmonic (network.h2_rel_db) | at most -30 dB | extracted | -45.92 | -35.87 | -36.81 | -36.77 | -35.89 | 5.87 (slow_cold) |
| | | schematic | -45.34 | -35.23 | -37.79 | -37.75 | -35.25 | 5.23 (slow_cold) |
| network_third_harmonic (network.h3_rel_db) | at most -30 dB | extracted | -34.68 | -34.55 | -35.62 | -35.60 | -34.57 | 4.55 (slow_cold) |
| | | schematic | -33.29 | -25.53 | -34.60 | -34.59 | -25.59 | missed by 4.47 (slow_cold) |

The network's third-harmonic row is missed on the schematic at slow_cold and fh_lc. Without the drain's wiring the drain comes to a parallel resonance just above 3f0 (doc/failures/drain-third-harmonic-resonance.rst). The row is judged on the extracted core, where it is met.

### Keying and VDD2 current

The pattern rows come from the tx bench (tx_CORNER.txt), which sends 1-0-1 at 1 Mb/s. A one is right above -26 dBm and a zero below -46 dBm. enable_vdd2_peak comes from the startup bench (startup_CORNER.txt) and no_carrier_vdd2 from the nocarrier bench (nocarrier_CORNER.txt).

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | fast_hot | fh_lc | Margin |
|---|---|---|---|---|---|---|---|---|
| pattern_typical (tx.bits_ok) | 3 bits right | extracted | 3 | | | | | all bits |
| | | schematic | 3 | | | | | all bits |
| pattern (tx.bits_ok) | 3 bits right | extracted | 3 | 3 | 3 | 3 | 3 | all bits |
| | | schematic | 3 | 3 | 3 | 3 | 3 | all bits |
| on_off_ratio (tx.on_off_db) | at least 40 dB | extracted | 64.77 | 56.97 | 62.47 | 64.17 | 57.75 | 16.97 (slow_cold) |
| | | schematic | 170.0 | 152.4 | 151.8 | 185.3 | 184.1 | 111.8 (sc_hc) |
| off_bit_supply (tx.idd2_off_pct) | at most 1% | extracted | 0.000349 | 7.2e-07 | 8.0e-07 | 0.0243 | 0.0254 | 0.975 (fh_lc) |
| | | schematic | 0.000346 | 7.1e-07 | 7.8e-07 | 0.0245 | 0.0254 | 0.975 (fh_lc) |
| pattern_vdd2_peak (tx.peak_idd2_ua) | at most 1500 uA | extracted | 849.3 | 629.0 | 637.3 | 957.1 | 864.0 | 542.9 (fast_hot) |
| | | schematic | 851.5 | 665.7 | 657.6 | 954.2 | 860.0 | 545.8 (fast_hot) |
| enable_vdd2_peak (startup.peak_idd2_ua) | at most 1500 uA | extracted | 628.7 | 570.8 | 521.2 | 659.7 | 631.8 | 840.3 (fast_hot) |
| | | schematic | 637.9 | 592.6 | 536.2 | 662.7 | 655.3 | 837.3 (fast_hot) |
| no_carrier_vdd2 (nocarrier.idd2_ua) | at most 1 uA | extracted | 0.000354 | 6.1e-07 | 6.1e-07 | 0.0249 | 0.0237 | 0.975 (fast_hot) |
| | | schematic | 0.000354 | 6.2e-07 | 6.2e-07 | 0.0249 | 0.0237 | 0.975 (fast_hot) |

The specification states the on/off ratio on the schematic, where it is over 150 dB. On the extracted core the carrier couples through the core's wiring to out during the off bit, and the ratio falls to 57 to 65 dB, still 17 dB clear of the row.

### Receiver and switch gate

gate_duty comes from the cw bench and output_power_weak_carrier from cw_weak (cw_weak_CORNER.txt), the cw bench with the carrier 3 dB low. receiver_startup comes from the startup bench. receiver_stability comes from rx_loop (rx_loop_CORNER.txt, in runs/figures/schematic only), which rewrites the leaf cells' netlists and so runs on the leaf schematics. core_gate_duty is the drawn core's own row in signoff/stadua_core.toml, at its three corners (core_CORNER.txt, `signoff sim signoff/stadua_core.toml core --corner CORNER --samples 0`).

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | fast_hot | fh_lc | Margin |
|---|---|---|---|---|---|---|---|---|
| gate_duty (cw.duty_pct) | 35 to 45% | extracted | 41.86 | 41.85 | 41.90 | 40.59 | 40.61 | 3.10 (sc_hc) |
| | | schematic | 41.74 | 41.97 | 42.11 | 40.42 | 40.31 | 2.89 (sc_hc) |
| output_power_weak_carrier (cw_weak.pout_dbm) | -22 to -18 dBm | extracted | -19.10 | -20.91 | -21.10 | -19.23 | -19.55 | 0.90 (sc_hc) |
| | | schematic | -18.97 | -20.38 | -20.70 | -19.12 | -19.49 | 0.97 (typical) |
| receiver_startup (startup.ready_ns) | at most 2000 ns | extracted | 263.5 | 422.2 | 495.2 | 187.3 | 161.9 | 1505 (sc_hc) |
| | | schematic | 257.1 | 406.3 | 476.2 | 184.1 | 155.6 | 1524 (sc_hc) |
| receiver_stability (rx_loop.phase_margin_deg) | at least 60 deg | leaf schematic | 97.42 | 150.9 | 152.9 | 94.72 | 94.72 | 34.72 (fast_hot) |
| core_gate_duty (core.duty_pct) | 35 to 45% | extracted | 41.86 | 41.85 | | 40.59 | | 3.14 (typical) |
| | | schematic | 41.74 | 41.96 | | 40.42 | | 3.04 (slow_cold) |

### Mismatch

Ten fixed-seed mismatch samples of the cw bench at each of the three corners where the rows are judged (cwmm_CORNER.txt, `signoff sim signoff/stadua.toml cw --corner CORNER --samples 10 -j 2`, with `--schematic` for the schematic line). Each cell gives the least and the largest sample, and the margin is that of the worst sample.

| Row (figure) | Limit | Netlist | typical | slow_cold | sc_hc | Margin |
|---|---|---|---|---|---|---|
| output_power_mismatch (cw.pout_dbm) | -22 to -18 dBm | extracted | -19.01 to -18.94 | -20.33 to -20.18 | -20.80 to -20.61 | 0.94 (typical) |
| | | schematic | -18.92 to -18.87 | -20.20 to -20.09 | -20.62 to -20.46 | 0.87 (typical) |
| drain_efficiency_mismatch (cw.de_pct) | at least 30% | extracted | 49.40 to 50.15 | 46.38 to 47.14 | 46.19 to 46.70 | 16.19 (sc_hc) |
| | | schematic | 50.26 to 50.67 | 46.02 to 46.87 | 46.74 to 47.06 | 16.02 (slow_cold) |
| global_efficiency_mismatch (cw.ge_pct) | at least 10% | extracted | 22.98 to 23.11 | 20.62 to 21.04 | 19.36 to 19.73 | 9.36 (sc_hc) |
| | | schematic | 25.16 to 25.31 | 22.95 to 23.30 | 21.93 to 22.24 | 11.93 (sc_hc) |
| gate_duty_mismatch (cw.duty_pct) | 35 to 45% | extracted | 41.11 to 42.93 | 40.30 to 44.18 | 40.22 to 44.34 | 0.66 (sc_hc) |
| | | schematic | 40.77 to 42.40 | 39.97 to 43.43 | 39.95 to 43.66 | 1.34 (sc_hc) |

The gate duty under mismatch at sc_hc is the closest approach to any row.

### Model

The Verilog-A model (model/stadua_tx.va, compiled by `make model`) stands for the whole stage with the pins of stadua_tx. An internal RC node follows data and en and sets the envelope of a 315 MHz carrier into the load. The on-state carrier amplitude and both supply currents, on and off, are first-order functions of VDD1, VDD2 and the carrier's input power about the corner's point. The model bench (benches/model.tcl) fits them at each corner from seven cw runs of the extracted stage (model/fit.tcl, a star of VDD1 at 0.96 and 1.04 of its value, VDD2 at 0.9 and 1.1 and the carrier at -12 and -8 dBm about the centre), and takes the envelope's time constant from the ring-down after data falls. The bench then runs the tx deck on the transistors and on the model and compares the total supply current over the 1-0-1 pattern. Last, it sends 64 bits of PRBS7 at 1 Mb/s through the model alone and takes the spectrum at the load from one period of the sequence (64 us, 2^20 points, 15.625 kHz bins).

The figures below come from `signoff sim signoff/stadua.toml model --corner CORNER --samples 0 --out build/signoff/model_CORNER`, kept in runs/figures/model/model_CORNER.txt. The model runs at the three corners of its locked row.

| Row (figure) | Limit | typical | slow_cold | fast_hot | Margin |
|---|---|---|---|---|---|
| model_supply_current (model.current_error_pct) | at most 10% | 0.078 | 0.41 | 0.17 | 9.59 (slow_cold) |
| model_output_power (model.pout_dbm), a row of our own | -22 to -18 dBm | -18.98 | -20.29 | -19.06 | 0.98 (typical) |
| energy_per_bit_stretch (model.energy_pj_per_bit) | at most 45 pJ, stretch, typical | 28.71 | 23.61 | 40.10 | 16.29 (typical) |

The stretch row is judged at typical only. The other corners are printed by the bench and given here for the designer.

| Figure of the model bench | typical | slow_cold | fast_hot |
|---|---|---|---|
| Mean supply current over 1-0-1, transistors (uA) | 96.14 | 82.23 | 107.4 |
| Mean supply current over 1-0-1, model (uA) | 96.06 | 81.90 | 107.2 |
| VDD1 current error (%) | -0.07 | -0.25 | 0.07 |
| VDD2 current error (%) | -0.08 | -0.48 | -0.30 |
| Output power, model, first bit (dBm) | -18.98 | -20.29 | -19.06 |
| Output power, model against transistors (dB) | -0.006 | -0.040 | -0.006 |
| Drain efficiency, model (%) | 49.84 | 46.64 | 46.11 |
| Global efficiency, model (%) | 23.01 | 20.74 | 17.48 |
| Envelope time constant, fitted (ns) | 2.43 | 2.68 | 3.57 |
| Largest fit residual, on-state quantities (%) | 0.17 | 0.49 | 0.33 |
| PRBS carrier line (dBm) | -26.49 | -27.80 | -26.58 |
| PRBS strongest sideband within 10 MHz (dBc) | -13.15 at -0.109 MHz | -13.15 at -0.109 MHz | -13.15 at -0.109 MHz |
| PRBS 99% occupied bandwidth (MHz) | 28.97 | 27.59 | 24.98 |
| Run time, transistors over model, 1-0-1 | 252 | 244 | 291 |

The carrier line holds 42% of the record's power, because the sequence is high for 27 of its 64 bits. The strongest sideband is the data's own line nearest the carrier, at seven bins of 15.625 kHz, and it is the same at every corner because the data sets it. The occupied bandwidth is wide because the data has 5 ns edges and the stage follows them within a few nanoseconds, so the spectrum keeps the sinc squared skirts of rectangular keying (doc/model_spectrum.png). Shaping the data's edges before the stage would narrow it. The run times are CPU times of the transient analysis that ngspice reports, and move with the machine's load. The off-state VDD2 current is fitted but is leakage of a few nA or less, and at slow_cold the fit reads the choke's ring-down tail in its place (runs/model-fit.md).

The model starts to drop the carrier when data crosses VDD1/2, while the stage holds full amplitude about 3.5 ns longer through the OOK gate and driver. The model has no delay, because OpenVAF supports no absdelay or transition, and the error is under 0.4% of a bit.

![1-0-1 envelope, transistors against the model, typical](model_envelope.png)

![Spectrum of 64 pseudo-random bits on the model, typical](model_spectrum.png)

The model's fit and the records of its ring-down measurement are in runs/model-fit.md.

## Output power against VDD2

The model fitted at typical, evaluated at the same levels by model/steps.tcl, lies within 0.01 dB of the extracted core's output power and within 0.05 uW of its supply powers, although its fit spans only 0.225 to 0.275 V. Output power follows VDD2 squared, as equation (1) of "2.1 Times Increase of Drain Efficiency by Dual Supply Voltage Scheme in 315MHz Class-F Power Amplifier at Output Power of -20dBm" (Iguchi et al., section II) predicts, within 0.02 dB from 0.15 to 0.35 V at typical on the extracted core. Drain efficiency stays at 49.7 to 50.0% over that range, while global efficiency goes from 11.9% to 31.1% because VDD1 power stays near 30 uW. The table and its runs are in runs/vdd2-steps.md (`make steps`).

![Output power and efficiencies against VDD2, cw at typical, extracted core](vdd2_steps.png)
