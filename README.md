# Stadua

Stadua is the 315 MHz OOK transmitter output stage of a body-area sensor radio on IHP SG13G2. It takes the carrier from the radio's synthesiser and 1 Mb/s data, and delivers -20 dBm into a 50 ohm antenna port. The stage is a class-F switch with two supplies: the receiver, OOK gate and driver run from VDD1 (0.8 V), and the switch's drain from VDD2 (0.25 V). The low drain supply cuts the impedance step-up that the output match must make from about a thousand to about fifty, which lossy off-chip coils can do efficiently. The technique follows "2.1 Times Increase of Drain Efficiency by Dual Supply Voltage Scheme in 315MHz Class-F Power Amplifier at Output Power of -20dBm" (Iguchi et al., sections II and III).

## Block diagram

```
                +---------------------------- stadua_core -----------------------------+
                |                                                                      |
 carrier - L_in +- carrier - C_in - stadua_rx - rx_out - stadua_ook - drv_in -         |
                |  C_pad                ^ en               ^ data, en        |         |
                |                                          stadua_driver - gate        |
                |                                                            |         |
                |                                                     stadua_switch    |
                |                                                            |         |
                |                                                          drain ------+- L_ch - VDD2
                |                                                           C_dc       |
                |                                                          trap -------+- L_3 -+
                |                                                     C_t   C_3        |       |
                |                                                     vss  out --------+-------+- L_1 - ground
                |                                                           C_1        |       +- L_4 - 50 ohm port
                |                                  out - C_2 - h2 ---------------------+- L_2 - ground
                |                                  out - C_h3 - h3 --------------------+- L_h3 - ground
                +----------------------------------------------------------------------+
```

An off-chip coil L_in (88 nH) and an on-chip capacitor C_pad (2.5 pF) step the -10 dBm carrier up to about 0.6 V at the pad, with a loaded Q of about 2.8, so the capacitor corner moves the gain little. The receiver couples it through C_in (0.18 pF) into an inverter whose input sits about 0.11 V above its own trip point. That bias comes from a replica of the same inverter units through a resistor divider toward VDD1 (ratio 0.29), so the inverter's output is high for about 41% of each period and low without a carrier. Two inverters then square the pulse for the OOK gate. While en is low the receiver draws no bias current, its input is precharged to VDD1 and rx_out is low. The OOK gate passes rx_out to the driver only while data and en are both high, and otherwise pulls the driver input low. A tapered inverter pair drives the NMOS switch. The choke L_ch (300 nH) and the DC block C_dc form a high-pass section that leaves the drain about 1.7 to 1.85 kohm and 21 to 28 degrees inductive at f0, so the drain has swung low before the switch turns on. The trap L_3 C_3 with C_t to ground holds the drain low at 2f0 and high at 3f0 at both capacitor corners. out is a tap at about 240 ohm, set by C_1 and L_1, and the off-chip L_4 (51 nH) steps it down to the 50 ohm port as a low-pass section, which keeps the harmonics from 4f0 up out of the load. Two series-resonant shorts at out (630 and 945 MHz) take the second and third harmonics to ground. The coils are off-chip lumped models with a Q of 15; the pad loads are 50 fF each in stadua_tx. The drain impedance and phase in this paragraph are the network bench's, and the duty the cw bench's, on the extracted core (runs/figures/extracted); the pad swing comes from the cw decks rerun with that node saved (runs/receiver-margin.md, "Kept cut") and the input's height above the trip point from the extracted cw_weak deck rerun with those nodes saved (runs/receiver-margin.md, "Drawn signal devices"); the loaded Q, the tap's 240 ohm and the divider ratio are design values, set by hand calculation and written beside the devices.

## Results

Each cell gives the figure on the extracted core first and on the schematic second. The extracted figures are from `signoff sim signoff/stadua.toml BENCH --corner CORNER --samples 0 --out build/signoff/e_BENCH_CORNER`, which runs the netlists, extracted core and seeds that `signoff run` configures. `.ci/run` on a clean clone of commit 9603458, with an empty HOME on 8 cores, printed the same extracted figures and the model's in its table (build/signoff/stadua/spec/table.md), ended SIGNOFF PASS on both configurations and took 1065 s; the schematic figures from the same command with `--schematic` (`--out build/signoff/s_BENCH_CORNER`). Both are of commit 4287ae8's circuits and layout, one bench at one corner a command, and the printed lines are kept in runs/figures and copied into this table. rx_loop and blocks rewrite the leaf cells' netlists, which the extracted core does not hold, so they run on the leaf schematics in both cases and print a line that says so; their rows show one figure. The margin is the distance to the nearer edge of the row at the corner where it is least, extracted first. sc_hc and fh_lc are slow_cold_high_cap and fast_hot_low_cap.

| Figure | Row | typical | slow_cold | sc_hc | fast_hot | fh_lc | Margin at the worst corner |
|---|---|---|---|---|---|---|---|
| Output power (dBm) (cw.pout_dbm) | -22 to -18 | -18.98 / -18.88 | -20.25 / -20.11 | -20.71 / -20.52 | -19.06 / -18.96 | -19.49 / -19.50 | 0.98 (typical) / 0.88 (typical) |
| Output power, carrier 3 dB low (dBm) (cw_weak.pout_dbm) | -22 to -18 | -19.10 / -18.97 | -20.91 / -20.38 | -21.10 / -20.70 | -19.23 / -19.12 | -19.55 / -19.49 | 0.90 (sc_hc) / 0.97 (typical) |
| Drain efficiency (%) (cw.de_pct) | at least 30 | 49.91 / 50.49 | 46.84 / 46.64 | 46.67 / 47.00 | 46.22 / 47.72 | 50.75 / 50.65 | 16.22 (fast_hot) / 16.64 (slow_cold) |
| Global efficiency (%) (cw.ge_pct) | at least 10; 18 at typical as a stretch | 23.05 / 25.23 | 20.86 / 23.23 | 19.57 / 22.16 | 17.53 / 19.00 | 17.17 / 18.13 | 7.17 (fh_lc) / 8.13 (fh_lc) |
| 2nd harmonic at the load (dBc) (cw.h2_dbc) | at most -30 | -50.57 / -50.16 | -41.23 / -40.96 | -40.38 / -41.20 | -40.35 / -41.11 | -41.24 / -40.72 | 10.35 (fast_hot) / 10.72 (fh_lc) |
| 3rd harmonic at the load (dBc) (cw.h3_dbc) | at most -30 | -46.64 / -46.95 | -56.79 / -53.16 | -46.41 / -45.45 | -42.54 / -42.84 | -54.99 / -52.32 | 12.54 (fast_hot) / 12.84 (fast_hot) |
| Largest of H4 to H10 at the load (dBc) (cw.h4_10_dbc) | at most -30 | -50.62 / -49.01 | -52.67 / -48.17 | -43.67 / -48.17 | -47.42 / -47.17 | -46.90 / -45.16 | 13.67 (sc_hc) / 15.16 (fh_lc) |
| Supply power while on (uW) (cw.p_on_uw) | at most 150, typical | 54.93 / 51.25 | 45.26 / 41.96 | 43.36 / 40.07 | 70.86 / 66.81 | 65.55 / 61.86 | 95.07 / 98.75 (typical, where the row applies) |
| VDD1 power (uW) (cw.p_vdd1_uw) |  | 29.57 / 25.64 | 25.10 / 21.06 | 25.18 / 21.17 | 43.98 / 40.21 | 43.38 / 39.71 |  |
| VDD2 power (uW) (cw.p_vdd2_uw) |  | 25.37 / 25.61 | 20.15 / 20.90 | 18.18 / 18.90 | 26.87 / 26.60 | 22.18 / 22.15 |  |
| Switch gate duty at VDD1/2 (%) (cw.duty_pct) | 35 to 45 | 41.86 / 41.74 | 41.85 / 41.97 | 41.90 / 42.11 | 40.59 / 40.42 | 40.61 / 40.31 | 3.10 (sc_hc) / 2.89 (sc_hc) |
| Gate duty, carrier 3 dB low (%) (cw_weak.duty_pct) |  | 37.91 / 38.14 | 35.02 / 37.32 | 34.50 / 37.26 | 36.26 / 36.13 | 36.28 / 35.97 |  |
| Drain voltage at switch turn-on (mV) (cw.drain_on_mv) |  | 166.0 / 136.1 | 78.29 / 46.78 | 172.4 / 162.3 | 227.5 / 195.6 | 90.49 / 46.34 |  |
| 1-0-1 pattern, bits right (tx.bits_ok) | 3 | 3 / 3 | 3 / 3 | 3 / 3 | 3 / 3 | 3 / 3 | all bits / all bits |
| On/off carrier ratio (dB) (tx.on_off_db) | at least 40 | 64.77 / 170.0 | 56.97 / 152.4 | 62.47 / 151.8 | 64.17 / 185.3 | 57.75 / 184.1 | 16.97 (slow_cold) / 111.8 (sc_hc) |
| VDD2 current in the off bit (% of on) (tx.idd2_off_pct) | at most 1 | 0.000349 / 0.000346 | 7.23e-07 / 7.06e-07 | 8.04e-07 / 7.8e-07 | 0.0243 / 0.0245 | 0.0254 / 0.0254 | 0.975 (fh_lc) / 0.975 (fh_lc) |
| Peak VDD2 current from the first bit start (uA) (tx.peak_idd2_ua) | at most 1500 | 849.3 / 851.5 | 629.0 / 665.7 | 637.3 / 657.6 | 957.1 / 954.2 | 864.0 / 860.0 | 542.9 (fast_hot) / 545.8 (fast_hot) |
| Receiver start-up (ns) (startup.ready_ns) | at most 2000 | 263.5 / 257.1 | 422.2 / 406.3 | 495.2 / 476.2 | 187.3 / 184.1 | 161.9 / 155.6 | 1505 (sc_hc) / 1524 (sc_hc) |
| Peak VDD2 current after enable (uA) (startup.peak_idd2_ua) | at most 1500 | 628.7 / 637.9 | 570.8 / 592.6 | 521.2 / 536.2 | 659.7 / 662.7 | 631.8 / 655.3 | 840.3 (fast_hot) / 837.3 (fast_hot) |
| VDD2 current without carrier (uA) (nocarrier.idd2_ua) | at most 1 | 0.000354 / 0.000354 | 6.14e-07 / 6.2e-07 | 6.15e-07 / 6.21e-07 | 0.0249 / 0.0249 | 0.0237 / 0.0237 | 0.975 (fast_hot) / 0.975 (fast_hot) |
| Replica loop phase margin (deg), leaf schematic (rx_loop.phase_margin_deg) | at least 60 | 97.42 | 150.9 | 152.9 | 94.72 | 94.72 | 34.72 (fast_hot) |
| Replica loop gain at 1 kHz (dB), leaf schematic (rx_loop.low_gain_db) |  | 21.56 | 6.43 | 6.43 | 23.01 | 23.01 |  |
| Network, load transfer at 2f0 against f0 (dB) (network.h2_rel_db) | at most -30 | -45.92 / -45.34 | -35.87 / -35.23 | -36.81 / -37.79 | -36.77 / -37.75 | -35.89 / -35.25 | 5.87 (slow_cold) / 5.23 (slow_cold) |
| Network, load transfer at 3f0 against f0 (dB) (network.h3_rel_db) | at most -30 | -34.68 / -33.29 | -34.55 / -25.53 | -35.62 / -34.60 | -35.60 / -34.59 | -34.57 / -25.59 | 4.55 (slow_cold) / missed by 4.47 (slow_cold, doc/failures/drain-third-harmonic-resonance.rst) |
| Drain impedance at f0 (ohm) (network.z_f0_ohm) |  | 1657 / 1633 | 1802 / 1795 | 1848 / 1800 | 1849 / 1801 | 1800 / 1794 |  |
| Drain impedance phase at f0 (deg) (network.z_f0_deg) |  | 23.36 / 24.79 | 25.53 / 27.58 | 21.22 / 23.25 | 21.28 / 23.29 | 25.57 / 27.58 |  |
| Receiver VDD1 power (uW), leaf schematic (blocks.p_rx_uw) |  | 9.26 | 7.27 | 7.27 | 17.89 | 17.95 |  |
| Driver VDD1 power (uW), leaf schematic (blocks.p_driver_uw) |  | 16.38 | 13.79 | 13.90 | 22.31 | 21.76 |  |
| Model, total supply current over 1-0-1 against the transistors (%) (model.current_error_pct) | at most 10 | 0.078 |  0.41 |  | 0.17 |  | 9.59 (slow_cold) |
| Model, output power in the first bit (dBm) (model.pout_dbm) | -22 to -18, our own | -18.98 | -20.29 |  | -19.06 |  | 0.98 (typical) |
| Model, energy per bit over 64 pseudo-random bits (pJ) (model.energy_pj_per_bit) | at most 45 at typical, stretch | 28.71 | 23.61 |  | 40.10 |  | 16.29 (typical) |
| Model, 99% occupied bandwidth of the pseudo-random sequence (MHz) (model.obw_mhz) |  | 28.97 | 27.59 |  | 24.98 |  |  |

Over ten fixed-seed mismatch samples (`signoff sim signoff/stadua.toml cw --corner CORNER --samples 10 -j 2`, extracted core first, schematic second):

| Corner | cw.duty_pct (row 35 to 45%) | cw.pout_dbm (row -22 to -18) | cw.de_pct (row at least 30%) | cw.ge_pct (row at least 10%) |
|---|---|---|---|---|
| typical | 41.11 to 42.93 / 40.77 to 42.40 | -19.01 to -18.94 / -18.92 to -18.87 | 49.40 to 50.15 / 50.26 to 50.67 | 22.98 to 23.11 / 25.16 to 25.31 |
| slow_cold | 40.30 to 44.18 / 39.97 to 43.43 | -20.33 to -20.18 / -20.20 to -20.09 | 46.38 to 47.14 / 46.02 to 46.87 | 20.62 to 21.04 / 22.95 to 23.30 |
| slow_cold_high_cap | 40.22 to 44.34 / 39.95 to 43.66 | -20.80 to -20.61 / -20.62 to -20.46 | 46.19 to 46.70 / 46.74 to 47.06 | 19.36 to 19.73 / 21.93 to 22.24 |

The closest approach to any row over the samples is the gate duty at slow_cold_high_cap, 0.66 points under 45% on the extracted core (sigma 1.45 points there). The mismatch spreads the other figures little: output power by at most 0.19 dB.

Design aims that are not rows, at every corner and over the samples, on the extracted core: output power at least 0.5 dB inside both edges of its window (met: 0.94 dB from -18 at typical over the samples and 1.20 dB from -22 at slow_cold_high_cap), drain efficiency at least 33% (met: 46.19% at least) and global efficiency at least 12% (met: 17.17% at least, at fast_hot_low_cap). With the carrier 3 dB low the output power keeps 0.90 dB from -22 dBm at slow_cold_high_cap.

Against the schematic, the wiring of the drawn core costs up to 0.19 dB of output power, 3.7 to 4.0 uW of VDD1 and 1.0 to 2.6 points of global efficiency. With the carrier 3 dB low it costs the gate 2.3 to 2.8 points of duty and 0.4 to 0.5 dB at the slow corners, because x1 still carries 7.6 fF of wiring (doc/failures/signal-drain-wiring.rst). The on/off ratio falls from over 150 dB on the schematic to 57 to 65 dB on the extracted core, where the carrier couples through the core's wiring to out during the off bit. The network's third-harmonic row is met on the extracted core with 4.55 dB of margin and missed on the schematic at slow_cold and fast_hot_low_cap, where the drain without its wiring comes to a parallel resonance just above 3f0 (doc/failures/drain-third-harmonic-resonance.rst). The rows run on the extracted core.

The crossings outside the locked corners are in doc/design_review.rst and runs/crossings.

The model rows come from the model bench (`signoff sim signoff/stadua.toml model --corner CORNER --samples 0 --out build/signoff/model_CORNER`, printed lines in runs/figures/model), at the three corners of model_supply_current. It fits the Verilog-A model to seven cw runs of the extracted stage at the corner, runs the 1-0-1 pattern on the transistors and on the model, and then 64 pseudo-random bits on the model alone. The model's mean supply current over the pattern lies within 0.5% of the transistors' at each corner, and it runs the pattern about 250 times faster. The [datasheet](doc/datasheet.md) gathers every row's figures with their runs, the model's spectrum and envelope, and the pins, passives and layout size.

## Output power against VDD2

`make steps` runs the cw bench at typical on the extracted core with VDD2 at 0.15, 0.20, 0.25, 0.30 and 0.35 V (`signoff sim ... --at vdd2=LEVEL`), and keeps the printed lines in runs/vdd2-steps. Output power goes from -23.40 to -16.06 dBm and follows VDD2 squared, as equation (1) of Iguchi et al. (section II) has it, within 0.02 dB. Drain efficiency stays at 49.7 to 50.0%. The model fitted at typical, evaluated at the same levels by model/steps.tcl, lies within 0.01 dB of the extracted core's output power at every level, although its fit spans only 0.225 to 0.275 V. runs/vdd2-steps.md holds the table and doc/vdd2_steps.png the plot. This is the groundwork for an integrated output-power step.

## Carrier margin

`make margin` finds how far below -10 dBm available the carrier can fall before the output power leaves its -22 to -18 dBm window. At each corner margin/carrier_margin.tcl runs the carrier_level deck, which is the cw deck with the carrier level as the parameter carrier_db, through `signoff sim margin/stadua_margin.toml carrier_level --at carrier_db=LEVEL`. It steps down 3 dB at a time from the nominal level and then bisects to 0.1 dB. A level at which the switch stops, and cw's measurement fails, counts as outside. Each step is kept in runs/carrier-margin/CORNER.txt, and runs/replica.md holds the results.

## Layout

![stadua_core as drawn](doc/stadua_core_layout.png)

The core is drawn by layout/stadua_core.py from the kit's PCells. `make layout` writes build/layout/stadua_core.gds, which is never committed. The core measures 117.5 by 164.5 um (19,327 um2), the bounding box of the GDS that `make layout` writes from commit 4287ae8's script, read with KLayout's module.

The receiver, OOK gate and driver share one row along the bottom edge. The NMOS devices sit on the vss rail, the PMOS devices hang from the vdd1 rail, and their nets run on seven Metal3 tracks in between. Each NMOS shares a column with the PMOS listed after it in the script's tables, for example the two devices of an inverter. NMOS pins drop to their tracks on Metal2 and PMOS pins on Metal4, so the two devices of a column never meet on one metal. The script uses the schematic's net names, except that the receiver's and the OOK gate's inner en_b are kept apart as rx.en_b and ook.en_b.

In the receiver, the replica and the two signal devices form one array of unit fingers in one orientation, with the replica in the middle and a dummy finger at each end. Each of the three is two unit fingers about one shared drain, which keeps x1's wiring light. The divider is one array of 0.5 um rhigh segments at a 1.4 um pitch just above the row, with XRC, XRA and XRB side by side. XRA lies over a gap in the row left of the array, so trip and inp drop from its two ends straight into the channel, and cfoot comes down just left of trip. The signal inverter's footer stands in that gap, with its gate strapped up to vdd1 on Metal1 and its drain joined to the signal NMOS by a Metal2 bar under the row. XCIN sits at the left end of the row and reaches the inp track on Metal5.

The switch's two halves are mirrored in one row right of the driver, inside a ring of substrate ties, with the gate strap fed from both ends. XCDC stands right of the switch, with XC3 and XCT above it. XCDEC1 lies above the row, right of the divider. XCPAD, XCDEC2 and XCH3A under XCH3B form the next row. out is a TopMetal1 bus between that row and the top one (XC1 and the two halves of XC2), with a strap down the right edge to XC3. The carrier runs up the left edge from XCIN to XCPAD on TopMetal1. Every device, resistor and capacitor is a table at the top of the script, and a new net needs a track in TRACKS.

Every port is labelled in the top cell, and so are three inner nets that benches probe.

| Net | Label |
|---|---|
| vdd1, vss | Metal1 rails of the row |
| carrier | TopMetal1, top plate of XCPAD |
| data, en, drv_in, rx_out | Metal3 tracks |
| gate | Metal1 gate strap of the switch |
| drain, trap, out | TopMetal1 |
| h2, h3 | Metal5, between the bottom plates of the two halves of XC2 and of XCH3 |

signoff/stadua_core.toml judges the drawn core on its own: DRC, LVS, capacitance extraction, the switch gate duty from benches/core.sp on the extracted netlist, and a planted fault. The fault removes the Via3 that joins the transmission gate's PMOS to the rx_out track, and LVS must catch it.

| Figure | Row | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Switch gate duty, extracted core (core.duty_pct) | 35 to 45% | 41.86 | 41.85 | 40.59 |
| Switch gate duty, schematic | | 41.74 | 41.96 | 40.42 |

These are from `signoff sim signoff/stadua_core.toml core --corner CORNER --samples 0`, with `--schematic` for the second line (runs/layout-core.md, layout 7). The extracted wiring puts 7.6 fF on x1, 4.1 fF on x2, 7.1 fF on rx_out, 12.0 fF on inp and 5.6 fF on trip.

signoff/stadua.toml lists stadua_core with its layout and parasitics = "c", so every deck that includes the core runs on the extracted netlist, the 1-0-1 pattern included. The leaf cells are listed beside it, because rx_loop and blocks rewrite the leaf cells' netlists. Those two benches run on the leaf schematics, since the extracted core holds no leaf subcircuits, and each prints a line that says so. The startup and nocarrier benches save the receiver's input under both its schematic name (xtx.xcore.xrx.inp) and its extracted one (xtx.xcore.xrx_inp), and their measurements take the one that the run holds.

Three planted faults are run by `signoff run`: the layout fault above, in signoff/stadua_core.toml, and two circuit faults in signoff/stadua.toml. One is tests/faults/weak_driver_pulldown.patch, a driver whose output NMOS is drawn at a tenth of its width in the schematic and the layout table. The switch gate then falls slowly and the switch stays on for most of the period, so the drain_efficiency row of the cw bench must fail; when the patch was first tried at typical (commit efaecd1), the faulty copy gave 22.6% drain efficiency at a gate duty of 68%. The other, tests/faults/oversized_dc_block.patch, draws the drain's DC block C_dc with the plate of a C_2 half (1.55 pF for 0.62 pF), which pulls the drain's load down to about 400 ohm (network bench at typical) and raises the output power. The model, fitted to that stage, must then fail model_output_power. At slow_cold, where the margin is least, the faulty copy gave -17.11 dBm on the model (runs/second-fault.md).

## Set-up

Two commands do all of the set-up on a machine with the tools below.

| Command | What it does |
|---|---|
| `make sim` | runs every bench of the whole stage at the typical corner, the model bench included |
| `make layout` | draws the core into build/layout/stadua_core.gds |
| `make model` | compiles model/stadua_tx.va with OpenVAF into build/model/stadua_tx.osdi |
| `make test` | draws the core, compiles the model, runs the measurement tests, `signoff run` on every configuration in signoff/ (all of them, even after one fails), and prints signoff/pending |
| `make picture` | redraws doc/stadua_core_layout.png from the layout |
| `make steps` | runs the cw bench at typical at five VDD2 levels, two at a time, then the model bench at typical and the fitted model at the same levels, into runs/vdd2-steps (not part of CI) |
| `make margin` | finds at each of the five corners how far the carrier can fall below -10 dBm before output power leaves its window, two corners at a time, into runs/carrier-margin (not part of CI) |
| `make plots` | installs gnuplot-nox when gnuplot is missing and redraws doc/vdd2_steps.png; `MODEL_RUN=FOLDER` adds the model bench's envelope and spectrum |

`make crossings` runs the benches at the crossings of the supply, temperature and capacitor ranges that the locked corners do not pair, and keeps the output under runs/crossings. CI (.ci/run) installs what it needs from Debian and then runs `make test`.

### Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and holds each figure to the specification |
| ngspice 45 with the kit's OSDI models | simulation |
| OpenVAF | compiling the Verilog-A model; it has no Debian package, so CI stops when it is missing |
| tclsh 8.6 with tcltest | measurements and their tests |
| IHP SG13G2 kit under $PDK_ROOT | devices, corner models and layout PCells |
| Python with KLayout's module ($PYTHON_EXE) | drawing the core and its picture |
| gnuplot (Debian's gnuplot-nox) | the datasheet's plots |

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints.

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: stadua_rx, stadua_ook, stadua_driver, stadua_switch, stadua_core, stadua_tx and the coil model |
| benches/ | ngspice testbenches (cw, cw_weak, carrier_level, tx, startup, nocarrier, network), and the command benches rx_loop, blocks and model |
| model/ | the Verilog-A model of the stage, its fit (fit.tcl) and the VDD2 steps on it (steps.tcl) |
| meas/ | Tcl measurements run after each bench |
| tests/ | tests of the measurements (`tclsh tests/all.tcl`), and the planted layout and circuit faults in tests/faults |
| signoff/ | the configurations of the stage and of the drawn core, the locked limits and the open items |
| crossings/ | the configuration of the crossing runs |
| margin/ | the configuration of the carrier-level deck and the carrier-margin search (carrier_margin.tcl) |
| doc/ | the datasheet and its plots (doc/plots.tcl), the design review table, notes on design failures and the picture of the layout |
| runs/ | records of design attempts |
