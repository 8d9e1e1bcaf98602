# Stadua

Stadua is the 315 MHz OOK transmitter output stage of a body-area sensor radio on IHP SG13G2. It takes the carrier from the radio's synthesiser and 1 Mb/s data, and delivers -20 dBm into a 50 ohm antenna port. The stage is a class-F switch with two supplies: the receiver, OOK gate and driver run from VDD1 (0.8 V), and the switch's drain from VDD2 (0.25 V). The low drain supply cuts the impedance step-up that the output match must make from about a thousand to about fifty, which lossy off-chip coils can do efficiently. The technique follows "2.1 Times Increase of Drain Efficiency by Dual Supply Voltage Scheme in 315MHz Class-F Power Amplifier at Output Power of -20dBm" (Iguchi et al., sections II and III).

## Block diagram

```
                    +------------------------- stadua_core -------------------------------+
                    |                                                                     |
 carrier -- L_in ---+-- pad -- stadua_rx -- rx_out -- stadua_ook -- drv_in --             |
                    |    C_pad     ^ en                  ^ data, en               |       |
                    |                                         stadua_driver -- gate       |
                    |                                                          |          |
                    |                                                   stadua_switch     |
                    |                                                          |          |
                    |                                                        drain -------+-- L_ch -- VDD2
                    |                                                         C_dc        |
                    |                                                        trap --------+-- L_3 --+
                    |                                                         C_3         |         |
                    |                                                        out ---------+---------+-- L_1 -- ground
                    |                                                         C_1         |         +-- 50 ohm load
                    |                                  out -- C_2 -- h2 ------------------+-- L_2 -- ground
                    |                                  out -- C_h3 - h3 ------------------+-- L_h3 - ground
                    +---------------------------------------------------------------------+
```

An off-chip coil L_in (88 nH) and an on-chip capacitor C_pad (2.5 pF) step the -10 dBm carrier up to about 0.6 V at the pad, with a loaded Q of about 2.8, so the capacitor corner moves the gain little. The receiver couples it through C_in into an inverter whose input sits about 0.1 V above its own trip point. That bias comes from a replica of the same inverter units through a resistor divider toward VDD1, so the inverter's output is high for about 43% of each period and low without a carrier. Two inverters then square the pulse for the OOK gate. While en is low the receiver draws no bias current, its input is precharged to VDD1 and rx_out is low. The OOK gate passes it to the driver only while data and en are both high, and otherwise pulls the driver input low. A tapered inverter pair drives the NMOS switch with a duty cycle of about 42%. The choke L_ch and the DC block C_dc form a high-pass L-section that steps the 50 ohm load up to about 2.5 kohm at the drain. The trap L_3 C_3 opens the drain at the third harmonic, and two series-resonant shorts at out (630 and 945 MHz) keep the harmonics out of the load. The coils are off-chip lumped models with a Q of 15.

## Results

All figures below come from the schematic (circuits/, with estimated wire loads and pad loads), from `signoff sim signoff/stadua.toml BENCH --corner CORNER` run once for each bench and corner. The commands and the mismatch runs are kept in runs/receiver-margin.md. The core is not drawn yet, so no figure comes from an extracted layout, and the behavioural model is not built yet. The corners sc_hc and fh_lc are slow_cold_high_cap and fast_hot_low_cap.

| Figure | Limit | typical | slow_cold | sc_hc | fast_hot | fh_lc |
|---|---|---|---|---|---|---|
| Output power (cw.pout_dbm) | -22 to -18 dBm | -19.29 | -21.20 | -20.15 | -18.27 | -20.18 |
| Output power, carrier 3 dB low (cw_weak.pout_dbm) | -22 to -18 dBm | -19.43 | -21.87 | -20.76 | -18.34 | -20.32 |
| Drain efficiency (cw.de_pct) | at least 30% | 39.3 | 41.4 | 31.6 | 32.7 | 43.0 |
| Global efficiency (cw.ge_pct) | at least 10% (18% stretch at typical) | 19.2 | 17.3 | 17.0 | 15.9 | 14.0 |
| 2nd harmonic (cw.h2_dbc) | at most -30 dBc | -52.8 | -44.6 | -37.5 | -39.2 | -47.2 |
| 3rd harmonic (cw.h3_dbc) | at most -30 dBc | -80.5 | -56.2 | -57.2 | -53.5 | -49.9 |
| Supply power while on (cw.p_on_uw) | at most 150 uW at typical | 61.4 | 43.8 | 56.8 | 93.7 | 68.4 |
| VDD1 power (cw.p_vdd1_uw) | | 31.4 | 25.5 | 26.2 | 48.1 | 46.1 |
| VDD2 power (cw.p_vdd2_uw) | | 30.0 | 18.3 | 30.6 | 45.6 | 22.3 |
| Switch gate duty at VDD1/2 (cw.duty_pct) | 35 to 45% | 43.1 | 42.1 | 42.2 | 42.2 | 42.0 |
| Gate duty, carrier 3 dB low (cw_weak.duty_pct) | | 39.9 | 37.8 | 37.9 | 38.5 | 38.3 |
| Drain voltage at switch turn-on (cw.drain_on_mv) | | 339 mV | 163 mV | 400 mV | 427 mV | 131 mV |
| 1-0-1 pattern (tx.bits_ok) | 3 bits | 3 | 3 | 3 | 3 | 3 |
| On/off carrier ratio (tx.on_off_db) | at least 40 dB | 171 | 151 | 156 | 183 | 174 |
| VDD2 current in the off bit (tx.idd2_off_pct) | at most 1% of the on bit | 0.0003 | 0.0000008 | 0.0000005 | 0.014 | 0.025 |
| Receiver start-up (startup.ready_ns) | at most 2000 ns | 241 | 397 | 467 | 171 | 146 |
| Peak VDD2 current after enable (startup.peak_idd2_ua) | at most 1500 uA | 947 | 799 | 828 | 1078 | 946 |
| VDD2 current without carrier (nocarrier.idd2_ua) | at most 1 uA | 0.0004 | 0.0000006 | 0.0000006 | 0.025 | 0.024 |
| Replica loop phase margin (rx_loop.phase_margin_deg) | at least 60 deg | 98.2 | 149.6 | 151.3 | 95.1 | 95.1 |
| Replica loop gain at 1 kHz (rx_loop.low_gain_db) | | 21.6 dB | 6.4 dB | 6.4 dB | 23.0 dB | 23.0 dB |
| Network, load transfer at 2f0 against f0 (network.h2_rel_db) | at most -30 dB | -44.5 | -37.2 | -31.7 | -31.7 | -37.2 |
| Network, load transfer at 3f0 against f0 (network.h3_rel_db) | at most -30 dB | -53.9 | -38.0 | -39.0 | -39.0 | -38.1 |

Over ten fixed-seed mismatch samples the gate duty spans 42.97 to 43.97% at typical, 41.09 to 43.94% at slow_cold and 41.11 to 44.16% at slow_cold_high_cap. In the same runs output power stays within -21.37 to -19.25 dBm, drain efficiency at or above 31.17% and global efficiency at or above 16.64%.

The split of VDD1 power between the blocks comes from the blocks bench, which feeds each block from its own source. At typical the receiver takes 11.4 uW and the driver with the switch gate 20.0 uW, and at fast_hot 20.7 and 27.4 uW. The OOK gate takes under 6 nW.

VDD1 power fell from 32.9 to 31.4 uW at typical and from 55.1 to 48.1 uW at fast_hot against the first cut, whose receiver alone took 15.0 and 30.6 uW.

The duty with the nominal carrier sits near the top of the 37 to 43% that the receiver aims for, and some mismatch samples reach 44%. It is set there because output power with the carrier 3 dB low at slow_cold has only 0.13 dB of margin. The offset that sets the duty costs 3.2 points of it at typical and 4.3 at the slow corners when the carrier falls by 3 dB, and with the present network slow_cold needs about 37.2% to reach -22 dBm.

## Layout

![stadua_core as drawn](doc/stadua_core_layout.png)

The core is drawn by layout/stadua_core.py from the kit's PCells. `make layout` writes build/layout/stadua_core.gds, which is never committed. The core measures 117.5 by 164.5 um (19,327 um2).

The receiver, OOK gate and driver share one row along the bottom edge. The NMOS devices sit on the vss rail, the PMOS devices hang from the vdd1 rail, and their nets run on seven Metal3 tracks in between. Each NMOS shares a column with the PMOS listed after it in the script's tables, for example the two devices of an inverter. NMOS pins drop to their tracks on Metal2 and PMOS pins on Metal4, so the two devices of a column never meet on one metal. The script uses the schematic's net names, except that the receiver's and the OOK gate's inner en_b are kept apart as rx.en_b and ook.en_b.

In the receiver, the replica unit and the four signal units stand side by side in one orientation. The divider is one array of 0.5 um rhigh segments at a 1.4 um pitch just above the row, with XRC, XRA and XRB side by side. XRA lies over a gap in the row next to the replica, so trip and inp drop from its two ends straight into the channel, and cfoot comes down between them. XCIN sits at the left end of the row and reaches the inp track on Metal5.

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

signoff/stadua_core.toml judges the drawn core on its own: DRC, LVS, capacitance extraction, the switch gate duty from benches/core.sp on the extracted netlist, and a planted fault. The fault removes the Via3 that joins the transmission gate's PMOS to the rx_out track, and LVS must catch it. In the last `signoff run signoff/stadua_core.toml -j 2`, DRC took 11 s, LVS and extraction 1 s each, the bench 73 s for three corners and the whole run 75 s.

| Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Switch gate duty, extracted core (core.duty_pct) | 35 to 45% | 42.46 | 42.17 | 41.58 |
| Switch gate duty, schematic | | 42.78 | 42.90 | 41.71 |

The extracted wiring puts 11.0 fF on x1, 4.6 fF on x2, 7.5 fF on rx_out, 15.9 fF on inp and 5.6 fF on trip. The replica-biased receiver loses less than 1 point of duty to it, where the first receiver lost 9 points at slow_cold to about as much (doc/failures/receiver-inner-node-load.rst).

signoff/stadua.toml lists stadua_core with its layout and parasitics = "c", so every deck that includes the core runs on the extracted netlist. The leaf cells are listed beside it, because rx_loop and blocks rewrite the leaf cells' netlists. Those two benches run on the leaf schematics, since the extracted core holds no leaf subcircuits, and each prints a line that says so. On the extracted core, cw gives -18.96 dBm, 22.55% global efficiency and 30.78 uW of VDD1 at typical, against -18.85 dBm, 25.05% and 26.02 uW on the schematic. The figures at the other corners are in runs/layout-core.md.

## Set-up

Two commands do all of the set-up on a machine with the tools below.

| Command | What it does |
|---|---|
| `make sim` | runs every bench of the whole stage at the typical corner |
| `make layout` | draws the core into build/layout/stadua_core.gds |
| `make test` | draws the core, runs the measurement tests, `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make picture` | redraws doc/stadua_core_layout.png from the layout |

`make crossings` runs the benches at the crossings of the supply, temperature and capacitor ranges that the locked corners do not pair, and keeps the output under runs/crossings. CI (.ci/run) installs what it needs from Debian and then runs `make test`.

### Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and holds each figure to the specification |
| ngspice 45 with the kit's OSDI models | simulation |
| tclsh 8.6 with tcltest | measurements and their tests |
| IHP SG13G2 kit under $PDK_ROOT | devices, corner models and layout PCells |
| Python with KLayout's module ($PYTHON_EXE) | drawing the core and its picture |

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints.

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: stadua_rx, stadua_ook, stadua_driver, stadua_switch, stadua_core, stadua_tx and the coil model |
| benches/ | ngspice testbenches (cw, cw_weak, tx, startup, nocarrier, network), and the command benches rx_loop and blocks |
| meas/ | Tcl measurements run after each bench |
| tests/ | tests of the measurements (`tclsh tests/all.tcl`), and the planted layout fault in tests/faults |
| signoff/ | the configurations of the stage and of the drawn core, the locked limits and the open items |
| crossings/ | the configuration of the crossing runs |
| doc/ | the design review table, notes on design failures and the picture of the layout |
| runs/ | records of design attempts |
