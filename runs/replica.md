# Replica in the signal units' conditions

The receiver's replica now sits in the same conditions as the signal inverter's units. Both
are built from one unit finger (PMOS 1.2/0.26 um over NMOS 0.3/0.26 um) with 1.5 um of header
and 2.4 um of footer a unit, and each device is two unit fingers about a shared drain. The
replica is one such pair of fingers (two units), the signal inverter two pairs (four units).
They are drawn as one array in one orientation, the replica between the two signal devices
and a dummy finger at each end. The replica's header and footer switch it off while en is low.
The signal inverter's footer (XMFS) has its gate on VDD1, because with en low inp sits at VDD1
and the signal NMOS must then hold x1 low while the header is off.

The buffer after the signal inverter keeps its sizes, except XMN3, which is 1.7 um in place of
1.35 um. Its stronger pull-down ends the pulse earlier and brings the gate duty about 1.2 points
lower, so that the ten mismatch samples stay inside 36.5 to 43.5%.

Unless a line says otherwise, every figure below is from `signoff sim signoff/stadua.toml
BENCH --corner CORNER --samples 0 --out build/signoff/f_BENCH_CORNER` on the extracted core of
the tree as committed, and the mismatch lines from `signoff sim signoff/stadua.toml cw --corner
CORNER --samples 10 -j 2 --out build/signoff/f_cwmm_CORNER`. "Before" is the same command on
commit 4f51e21, the starting point of this work. Both have the package model of that commit,
whose coils are not yet retuned for it, so the output power at slow_cold_high_cap and
fast_hot lies about 1 dB under the figures in the README's results table. rx_loop and blocks
run on the leaf schematics, as the README says.

## Attempts

"Schematic" lines are the same command with `--schematic`. Lines on a copy of the tree were
run from a scratch copy with only the named change, which was not kept.

| Cut | Change | Deciding figure | Run |
|---|---|---|---|
| R1 | replica of two units, 1.5 um of header and 0.6 um of footer a unit on both, signal footer gate on VDD1 | gate duty at slow_cold_high_cap 43.97% against 42.08% before, typical 42.74% against 41.86% (doc/failures/signal-footer-edge.rst) | cw, schematic |
| R2 | footers of 1.2 um a unit | slow_cold_high_cap 42.90% | cw, schematic, copy |
| R3 | footers of 2.4 um a unit | slow_cold_high_cap 42.40%, typical 42.10%, slow_cold 42.50% (before: 42.08, 41.86, 42.14) | cw, schematic |
| L1 | R3 drawn: array with x1 on the channel's lowest track, next to trip | x1 carries 8.75 fF of wiring (7.56 fF before), 0.54 fF of it to trip | `signoff extract signoff/stadua_core.toml stadua_core` |
| L2 | x1 on the track next to the PMOS, trip shares the lowest track with cfoot | x1 7.79 fF, 0.58 fF of it to inp (0.88 fF before) | extraction |
| M | L2, mismatch in one group of devices only (mm_ok=0 on the rest) | sigma of the duty at slow_cold_high_cap 1.09 with all devices; 0.37 from the replica, signal inverter and divider, 1.00 from the buffer (x2 and rx_out), 0.38 from the OOK gate, 0.88 from the driver and switch | cw, schematic, ten samples, copies |
| S | gate offset of 10 mV on one device at a time | duty moves by 0.53 (XMN2), 0.81 (XMP2), 0.37 (XMN3), 0.68 (XMP3), 0.61 (driver XMN1), 0.94 (driver XMP1) points, and 0.2 to 0.3 for each replica and signal device | the slow_cold_high_cap deck of M rerun by ngspice with the offset |
| X1 | x2 at twice its size | sigma 0.86 against 1.09, nominal unchanged (42.42%) | cw, schematic, ten samples, copy |
| X2 | x2 and x3 at twice their size | sigma 0.82, nominal 43.67% | cw, schematic, ten samples, copy |
| X3 | X1 with XMN3 at 2.7 um | nominal 39.51%, sigma 0.82 | cw, schematic, ten samples, copy |
| X4 | X1 with XMN3 at 2.0 um, one dummy finger at each end | 38.84 to 41.58% over the samples at slow_cold_high_cap, but cw_weak there 24.80% and -23.77 dBm (before: 32.16%, -22.41 dBm), x1 peaking at 0.65 V against 0.77 V (doc/failures/duty-centring-weak-carrier.rst) | cw ten samples, cw_weak |
| V1 | x2 as before, divider ratio 0.32 | nominal 41.06% at slow_cold_high_cap, but with the carrier 3 dB low the gate stops (cw_weak: drain efficiency 2074%) | cw, cw_weak, copy |
| V2 | x2 as before, XMN3 1.7 um | kept (below) | all benches |

The spread of the duty comes mostly from the buffer and the driver's first stage, whose
inputs have the slowest edges at slow_cold (20 to 80% in 170 to 390 ps). Twice the x2 took a
fifth off the spread, but its gate load held x1 back with the weak carrier. The divider's
ratio moves the weak carrier's duty about twice as far as the nominal one, and lost the weak
carrier altogether. The pull-down of rx_out moves both about equally at slow_cold, so it was
used to centre the duty.

## Kept cut

| Figure | typical | slow_cold | slow_cold_high_cap | fast_hot | fast_hot_low_cap |
|---|---|---|---|---|---|
| cw.pout_dbm | -19.79 | -20.54 | -21.79 | -20.23 | -19.72 |
| before | -19.77 | -20.50 | -21.75 | -20.22 | -19.71 |
| cw.duty_pct | 41.38 | 41.55 | 41.06 | 39.88 | 40.48 |
| before | 41.98 | 42.23 | 41.78 | 40.27 | 40.88 |
| cw.de_pct | 45.27 | 47.71 | 43.21 | 36.97 | 47.45 |
| before | 44.63 | 47.68 | 42.89 | 36.35 | 47.03 |
| cw.ge_pct | 19.48 | 20.17 | 16.29 | 12.52 | 14.79 |
| before | 19.74 | 20.33 | 16.40 | 13.47 | 16.02 |
| cw.p_vdd1_uw | 30.69 | 25.28 | 25.35 | 50.06 | 49.63 |
| before | 29.81 | 25.12 | 25.19 | 44.43 | 44.02 |
| cw.h2_dbc | -37.19 | -48.84 | -32.23 | -31.34 | -49.01 |
| cw.h3_dbc | -38.85 | -44.47 | -42.95 | -36.47 | -40.32 |
| cw.h4_10_dbc | -43.16 | -42.36 | -45.39 | -40.75 | -32.81 |
| cw_weak.pout_dbm | -19.98 | -20.94 | -22.59 | -20.43 | -19.89 |
| before | -19.95 | -20.86 | -22.41 | -20.42 | -19.88 |
| cw_weak.duty_pct | 37.30 | 34.75 | 30.27 | 35.42 | 36.38 |
| before | 37.91 | 35.78 | 32.16 | 35.70 | 36.68 |
| startup.ready_ns | 257.1 | 377.8 | 441.3 | 184.1 | 158.7 |
| before | 263.5 | 422.2 | 495.2 | 190.5 | 161.9 |
| startup.peak_idd2_ua | 593.9 | 525.7 | 483.3 | 637.9 | 601.2 |
| nocarrier.idd2_ua | 0.000354 | 3.40e-07 | 3.40e-07 | 0.0249 | 0.0237 |
| nocarrier.p_vdd1_uw | 1.678 | 0.189 | 0.189 | 13.86 | 13.86 |
| before | 0.976 | 0.166 | 0.166 | 8.454 | 8.454 |
| rx_loop.phase_margin_deg | 93.18 | 120.2 | 120.2 | 91.76 | 91.76 |
| rx_loop.low_gain_db | 25.35 | 12.09 | 12.09 | 25.36 | 25.36 |
| before (rx_loop.low_gain_db) | 21.56 | 6.43 | | | |

Ten mismatch samples:

| Corner | cw.duty_pct | before | cw.pout_dbm | cw.de_pct | cw.ge_pct |
|---|---|---|---|---|---|
| typical | 40.08 to 42.18 (sigma 0.63) | | -19.86 to -19.76 | 44.38 to 46.50 | 19.34 to 19.64 |
| slow_cold | 38.93 to 42.61 (sigma 1.23) | | -20.69 to -20.48 | 47.50 to 47.73 | 19.79 to 20.28 |
| slow_cold_high_cap | 38.35 to 42.19 (sigma 1.26) | 40.07 to 44.23 (sigma 1.48) | -21.97 to -21.72 | 42.64 to 44.08 | 16.02 to 16.34 |

Every sample lies at least 0.89 points inside 36.5 to 43.5% (the highest, 42.61% at
slow_cold). The "before" line is `signoff sim signoff/stadua.toml cw --corner
slow_cold_high_cap --samples 10 -j 2` on commit 4f51e21.

The receiver takes 10.05 uW at typical and 23.42 uW at fast_hot (blocks.p_rx_uw, against 9.24
and 17.95 uW before). Nearly all of the rise is the second replica unit's current, which
nocarrier.p_vdd1_uw shows at fast_hot (5.4 uW). Global efficiency keeps at least 12.52%
(fast_hot), inside the 12% aim, with the coils not yet retuned.

With the carrier 3 dB low at slow_cold_high_cap the output power misses its -22 dBm row, as it
did before this change (-22.41 dBm), because the coils are not yet retuned for the package.
The change costs the weak carrier 0.18 dB and 1.9 points of duty there.

## Tracking

The replica node settles where the replica sinks what the resistors feed it, so a shift of
the unit's trip point moves trip by T/(1+T) of itself, where T is rx_loop's low-frequency
gain, and inp, 0.29 of the way from trip to VDD1, by 0.71 of that.

| | T, typical | T, slow_cold | trip follows, typical | slow_cold | inp follows, typical | slow_cold |
|---|---|---|---|---|---|---|
| one replica unit (before) | 21.56 dB | 6.43 dB | 0.92 | 0.68 | 0.66 | 0.48 |
| two units (kept) | 25.35 dB | 12.09 dB | 0.95 | 0.80 | 0.67 | 0.57 |

## Enable low

A deck of the cw stage with en held at 0 V and the carrier present (scratch, not kept), run by
`signoff sim` on the extracted core, averaged from 1.5 to 2 us:

| Corner | VDD1 current (nA) | inp (V) | rx_out (V) |
|---|---|---|---|
| typical | 69 (before 64) | 0.799 | 0.0000002 |
| fast_hot | 121 (before 115) | 0.895 | 0.0000083 |

The current is the whole stage's leakage. The receiver's input sits at VDD1 and rx_out at vss.

## Crossings

`signoff sim crossings/stadua_crossings.toml cw --corner CORNER --samples 0 --out
build/signoff/x_cw_CORNER` on the extracted core, VDD2 at 0.2375 V and both passives at
their wcs corner:

| Crossing | cw.duty_pct | before | cw.pout_dbm | before |
|---|---|---|---|---|
| sf_cold_low_supply (sf, -20 C, VDD1 0.75 V) | 40.86 | 41.58 | -21.52 | -21.48 |
| fs_cold_low_supply (fs, -20 C, VDD1 0.75 V) | 41.70 | 42.16 | -21.34 | -21.32 |
| slow_cold_high_supply (ss, -20 C, VDD1 0.9 V) | 39.86 | 40.41 | -21.22 | -21.19 |

## Layout

The array, the signal footer and the bar under the row widen the row. The core's bounding box
is now 119.6 by 164.5 um (117.5 by 164.5 um before), from `make layout` read with KLayout's module. In the extraction x1 carries 7.77 fF of wiring, 0.58 fF of it to inp, and x2 4.22 fF. `signoff run
signoff/stadua_core.toml --only drc,lvs,pex -j 2` passes, and the layout fault
open_rx_out_via (its script applied to a copy of the built GDS, then `--only lvs`) still
fails LVS, on rx_out.
