# Stadua

Stadua is the 315 MHz OOK transmitter output stage of a body-area sensor radio on IHP SG13G2. It takes the carrier from the radio's synthesiser and 1 Mb/s data, and delivers -20 dBm into a 50 ohm antenna port. The stage is a class-F switch with two supplies: the receiver, OOK gate and driver run from VDD1 (0.8 V), and the switch's drain from VDD2 (0.25 V). The low drain supply cuts the impedance step-up that the output match must make from about a thousand to about fifty, which lossy off-chip coils can do efficiently. The technique follows "2.1 Times Increase of Drain Efficiency by Dual Supply Voltage Scheme in 315MHz Class-F Power Amplifier at Output Power of -20dBm" (Iguchi et al., sections II and III).

## Block diagram

```
 +------------------------- stadua_core -------------------------------+
 |                                                                     |
 | carrier -- stadua_rx -- rx_out -- stadua_ook -- drv_in --           |
 |               ^ en                  ^ data, en               |      |
 |                                          stadua_driver -- gate      |
 |                                                          |          |
 |                                                   stadua_switch     |
 |                                                          |          |
 |                                                        drain -------+-- L_ch -- VDD2
 |                                                         C_dc        |
 |                                                        trap --------+-- L_3 --+
 |                                                    C_3, C_t to vss  |         |
 |                                                        out ---------+---------+-- L_1 -- ground
 |                                                         C_1         |         +-- L_4 -- 50 ohm port
 |                                  out -- C_2 -- h2 ------------------+-- L_2 -- ground
 |                                  out -- C_h3 - h3 ------------------+-- L_h3 - ground
 +---------------------------------------------------------------------+
```

The receiver is a self-biased, AC-coupled inverter that squares the -10 dBm carrier. The OOK gate passes it to the driver only while data and en are both high, and otherwise pulls the driver input low. A tapered inverter chain drives the NMOS switch with a duty cycle of 35 to 45%. The output network steps the 50 ohm port up to about 1.9 kohm at the drain in two sections. The choke L_ch and the DC block C_dc form a high-pass section from the drain down to a tap at the core's out pad, at about 240 ohm, and L_4 with the capacitance at the tap forms a low-pass section from the tap down to the port. The sections have a Q of about 2.6 and 1.8. The two shorts at the tap (630 and 945 MHz) keep H2 and H3 out of the load, and the trap L_3 C_3, tuned near 1.2 GHz, and L_4 keep out the harmonics above. The coils are off-chip lumped models with a Q of 15.

## Results

All figures below come from the schematic (circuits/, with estimated wire loads and pad loads). The core is not drawn yet, so no figure comes from an extracted layout, and the behavioural model is not built yet. After the output network was retuned, the benches that it touches were rerun one corner at a time with `signoff sim signoff/stadua.toml BENCH --corner CORNER --samples 0` (runs/output-network.md). The nocarrier and rx_loop rows, which do not depend on the network, and the mismatch samples are from the last `signoff run signoff/stadua.toml`, made before the retuning (runs/schematic-corners.md). No whole `signoff run` has been made since.

| Figure | Limit | typical | slow_cold | slow_cold_high_cap | fast_hot | fast_hot_low_cap |
|---|---|---|---|---|---|---|
| Output power (cw.pout_dbm) | -22 to -18 dBm | -18.93 | -20.62 | -20.79 | -18.93 | -19.48 |
| Drain efficiency (cw.de_pct) | at least 30% | 48.4 | 46.5 | 46.7 | 40.9 | 48.3 |
| Global efficiency (cw.ge_pct) | at least 10% (18% stretch at typical) | 21.6 | 20.3 | 19.4 | 14.9 | 14.7 |
| 2nd harmonic (cw.h2_dbc) | at most -30 dBc | -51.4 | -41.0 | -41.6 | -41.1 | -41.7 |
| 3rd harmonic (cw.h3_dbc) | at most -30 dBc | -47.0 | -58.5 | -48.8 | -41.7 | -54.1 |
| Largest of 4th to 10th harmonic (cw.h4_10_dbc) | at most -30 dBc | -48.2 | -51.8 | -44.5 | -43.8 | -43.5 |
| Supply power while on (cw.p_on_uw) | at most 150 uW at typical | 59.2 | 42.8 | 43.1 | 86.0 | 76.8 |
| VDD1 power (cw.p_vdd1_uw) | | 32.7 | 24.1 | 25.2 | 54.8 | 53.5 |
| VDD2 power (cw.p_vdd2_uw) | | 26.5 | 18.7 | 17.9 | 31.3 | 23.3 |
| Switch gate duty at VDD1/2 (cw.duty_pct) | 35 to 45% | 44.5 | 43.4 | 45.6 | 43.6 | 43.6 |
| Drain voltage at switch turn-on (cw.drain_on_mv) | | 255 mV | 110 mV | 228 mV | 340 mV | 196 mV |
| 1-0-1 pattern (tx.bits_ok) | 3 bits | 3 | 3 | not run | 3 | not run |
| On/off carrier ratio (tx.on_off_db) | at least 40 dB | 174 | 154 | not run | 189 | not run |
| VDD2 current in the off bit (tx.idd2_off_pct) | at most 1% of the on bit | 0.0003 | 0.0000008 | not run | 0.021 | not run |
| Receiver start-up (startup.ready_ns) | at most 2000 ns | 210 | 238 | 279 | 162 | 133 |
| Peak VDD2 current after enable (startup.peak_idd2_ua) | at most 1500 uA | 631 | 538 | 505 | 690 | 639 |
| VDD2 current without carrier (nocarrier.idd2_ua) | at most 1 uA | 0.0004 | 0.0000006 | not run | 0.025 | not run |
| Bias loop phase margin (rx_loop.phase_margin_deg) | at least 60 deg | 82.1 | 77.4 | not run | 86.0 | not run |
| Drain impedance at f0 (network.z_f0_ohm, z_f0_deg) | | 1702 ohm, +19.1 deg | 1869 ohm, +21.9 deg | 1893 ohm, +16.0 deg | 1894 ohm, +16.1 deg | 1868 ohm, +21.9 deg |
| Network, load transfer at 2f0 against f0 (network.h2_rel_db) | at most -30 dB | -45.8 | -35.8 | -37.4 | -37.3 | -35.8 |
| Network, load transfer at 3f0 against f0 (network.h3_rel_db) | at most -30 dB | -37.2 | -37.6 | -37.5 | -37.5 | -37.6 |
| Network, largest load transfer from 4f0 to 10f0 (network.h4_10_rel_db) | | -37.5 | -34.5 | -35.0 | -34.9 | -34.5 |

Before the retuning, global efficiency over five fixed-seed mismatch samples at typical was 18.62 to 18.69%. The split of VDD1 power between the blocks comes from the blocks bench, which feeds each block from its own source (`signoff sim signoff/stadua.toml blocks --corner typical --samples 0`): at typical the receiver takes 15.0 uW and the driver with the switch gate 17.8 uW. At fast_hot they took 30.6 and 24.4 uW before the retuning (runs/schematic-corners.md). The OOK gate takes well under 1 nW.

The MIM corner now moves output power by about 0.3 dB and the drain phase by about 6 degrees, and the drain stays 16 to 22 degrees inductive at f0. Output power spans -20.79 to -18.93 dBm, 1.2 dB inside the row at the bottom and 0.9 dB at the top. With a gate duty of 40%, which the receiver is being redesigned for, the same network gives -21.29 to -19.03 dBm and a drain efficiency of 43.8 to 50.7% (runs/output-network.md). The gate duty row of our own misses at slow_cold_high_cap (45.6%), as it did before the retuning, because of the receiver.

VDD1 power at typical is 33 uW, 4 uW over the plan's budget of 29 uW, because the receiver had to be sized for slow_cold.

Open items are listed in signoff/pending: the Verilog-A model and its row, the whole stage's rows on the extracted core, the planted circuit faults, the crossing that misses the duty window, and the datasheet.

## Layout

![stadua_core as drawn](doc/stadua_core_layout.png)

The core is drawn by layout/stadua_core.py from the kit's PCells (`make layout` writes build/layout/stadua_core.gds, which is never committed). The receiver, OOK gate and driver share one row, with the NMOS devices along the vss rail, the PMOS devices under the vdd1 rail and their nets on Metal3 tracks in between. The receiver's input capacitor is at the left end of the row and its two rhigh resistors sit just above its devices. The driver's stages run in line toward the switch, whose two halves are mirrored in one row inside a ring of substrate ties, with the gate strap fed from both ends. The capacitors of the output network and the VDD1 decoupling fill the rows above, and out is a TopMetal1 bus between the top two rows. The receiver's devices and resistors and every capacitor are tables at the top of the script, so a resized receiver needs an edited table and, for a new net, a track.

Every port is labelled in the top cell, and so are three inner nets that benches probe.

| Net | Label |
|---|---|
| vdd1, vss | Metal1 rails of the row |
| carrier | TopMetal1, top plate of the input capacitor |
| data, en, drv_in, rx_out | Metal3 tracks |
| gate | Metal1 gate strap of the switch |
| drain, trap, out | TopMetal1 |
| h2, h3 | Metal5, between the bottom plates of the two halves of C_2 and of C_h3 |

signoff/stadua_core.toml judges the drawn core on its own: DRC, LVS, capacitance extraction, the switch gate duty from benches/core.sp on the extracted netlist, and a planted open via on rx_out that LVS must catch. In one run DRC took 10 to 33 s, LVS and extraction about 1 s each, and the bench 54 s for three corners.

| Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Switch gate duty, extracted core (core.duty_pct) | 35 to 45% | 43.15 | 35.34 | 42.69 |
| Switch gate duty, schematic without wire loads | | 44.62 | 44.34 | 44.18 |

The rows of signoff/stadua.toml still run on the schematic, which no longer holds wire loads. Run on the extracted core, the whole stage misses output power (-24.96 dBm) and global efficiency (9.87%) at slow_cold, because the receiver's duty collapses with a few fF of wiring on x1 and x2 (doc/failures/receiver-inner-node-load.rst, runs/layout-core.md).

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
| layout/ | the script that draws stadua_core, and the one that draws its picture |
| benches/ | ngspice testbenches (cw, tx, startup, nocarrier, network, core), and the command benches rx_loop and blocks |
| meas/ | Tcl measurements run after each bench |
| tests/ | tests of the measurements (`tclsh tests/all.tcl`), and the planted layout fault in tests/faults |
| signoff/ | the configurations of the stage and of the drawn core, the locked limits and the open items |
| crossings/ | the configuration of the crossing runs |
| doc/ | the design review table, notes on design failures and the picture of the layout |
| runs/ | records of design attempts |
