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
 |                                                         C_3         |         |
 |                                                        out ---------+---------+-- L_1 -- ground
 |                                                         C_1         |         +-- 50 ohm load
 |                                  out -- C_2 -- h2 ------------------+-- L_2 -- ground
 |                                  out -- C_h3 - h3 ------------------+-- L_h3 - ground
 +---------------------------------------------------------------------+
```

The receiver is a self-biased, AC-coupled inverter that squares the -10 dBm carrier. The OOK gate passes it to the driver only while data and en are both high, and otherwise pulls the driver input low. A tapered inverter chain drives the NMOS switch with a duty cycle of 35 to 45%. The choke L_ch and the DC block C_dc form a high-pass L-section that steps the 50 ohm load up to about 2.5 kohm at the drain. The trap L_3 C_3 opens the drain at the third harmonic, and two series-resonant shorts at out (630 and 945 MHz) keep the harmonics out of the load. The coils are off-chip lumped models with a Q of 15.

## Results

All figures below come from the schematic (circuits/, with pad loads and the estimated wire loads that it held before the core was drawn), from one `signoff run signoff/stadua.toml` whose figures are kept in runs/schematic-corners.md. The figures of the drawn core are under Layout below. The behavioural model is not built yet.

| Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Output power (cw.pout_dbm) | -22 to -18 dBm | -19.27 | -21.62 | -18.24 |
| Drain efficiency (cw.de_pct) | at least 30% | 38.9 | 40.0 | 32.0 |
| Global efficiency (cw.ge_pct) | at least 10% (18% stretch at typical) | 18.7 | 16.6 | 14.7 |
| 2nd harmonic (cw.h2_dbc) | at most -30 dBc | -53.0 | -44.2 | -39.5 |
| 3rd harmonic (cw.h3_dbc) | at most -30 dBc | -75.2 | -60.8 | -53.1 |
| Supply power while on (cw.p_on_uw) | at most 150 uW at typical | 63.4 | 41.4 | 101.9 |
| VDD1 power (cw.p_vdd1_uw) | | 32.9 | 24.2 | 55.1 |
| VDD2 power (cw.p_vdd2_uw) | | 30.4 | 17.2 | 46.8 |
| Switch gate duty at VDD1/2 (cw.duty_pct) | 35 to 45% | 44.6 | 43.5 | 43.6 |
| Drain voltage at switch turn-on (cw.drain_on_mv) | | 361 mV | 196 mV | 443 mV |
| 1-0-1 pattern (tx.bits_ok) | 3 bits | 3 | 3 | 3 |
| On/off carrier ratio (tx.on_off_db) | at least 40 dB | 174 | 153 | 210 |
| VDD2 current in the off bit (tx.idd2_off_pct) | at most 1% of the on bit | 0.0003 | 0.0000009 | 0.014 |
| Receiver start-up (startup.ready_ns) | at most 2000 ns | 210 | 235 | 162 |
| Peak VDD2 current after enable (startup.peak_idd2_ua) | at most 1500 uA | 953 | 741 | 1092 |
| VDD2 current without carrier (nocarrier.idd2_ua) | at most 1 uA | 0.0004 | 0.0000006 | 0.025 |
| Bias loop phase margin (rx_loop.phase_margin_deg) | at least 60 deg | 82.1 | 77.4 | 86.0 |
| Network, load transfer at 2f0 against f0 (network.h2_rel_db) | at most -30 dB | -44.5 | -37.2 | -31.7 |
| Network, load transfer at 3f0 against f0 (network.h3_rel_db) | at most -30 dB | -53.9 | -38.0 | -39.0 |

Global efficiency over five fixed-seed mismatch samples at typical is 18.62 to 18.69% (same run). The split of VDD1 power between the blocks comes from the blocks bench, which feeds each block from its own source (`signoff sim signoff/stadua.toml blocks` at each corner, kept in runs/schematic-corners.md): at typical the receiver takes 15.0 uW and the driver with the switch gate 18.0 uW, and at fast_hot 30.6 and 24.4 uW. The OOK gate takes well under 1 nW.

VDD1 power at typical is 33 uW, 4 uW over the plan's budget of 29 uW, because the receiver had to be sized for slow_cold. Output power sits 0.38 dB inside the row at slow_cold and 0.24 dB at fast_hot (runs/stage-corners.md).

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
