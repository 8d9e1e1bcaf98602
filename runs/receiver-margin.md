# Receiver with carrier margin

Record of the attempts on the carrier step-up, stadua_rx and the resizing of stadua_ook and stadua_driver, with the figure that decided each. Lines marked *scratch* come from a whole-stage deck that uses the cw bench's stimulus and the corner's models but feeds the receiver from its own source (not kept). On cut F at slow_cold_high_cap it gave the same output power and gate duty as `signoff sim signoff/stadua.toml cw` to 0.01 dB and 0.1 points. All other lines are `signoff sim signoff/stadua.toml BENCH --corner CORNER --samples 0` (or `--samples 10 -j 2`), run on the cut named, from the tree or from a scratch copy of it. The scratch copies were not kept. The kept cut is the tree as committed.

"Weak" is the cw_weak bench, the cw deck with the carrier 3 dB low (0.1416 V open circuit). The duty is the switch gate's at VDD1/2. The "weak drop" is the nominal duty less the weak one at the same corner. x1 is the signal inverter's output.

## Attempts

| Cut | Change | Deciding figure | Run |
|---|---|---|---|
| A | L_in 75 nH, pad capacitor 2.9 pF (gain 2.6 at the pad). Unit of NMOS 0.3 um and PMOS 1.2 um at L 1 um. One replica unit, three signal units, divider of 138 and 322 um toward VDD1, a NAND with en after x1, then a buffer | typical 40.7% and 28.4 uW of VDD1, but weak at slow_cold_high_cap the gate never crosses VDD1/2 (x1 reaches 0.47 V). The replica node sits at 0.377 V against a 0.338 V trip point (doc/failures/divider-loads-replica.rst) | cw, cw_weak |
| B | unit at L 0.5 um, balancing resistor XRC of 390 um | weak slow_cold_high_cap fails the measurement (drain efficiency 247%): the gate peaks at 0.32 V and pass_b is kicked to 0.31 V (doc/failures/pass-gate-kickback.rst) | cw_weak |
| D | OOK NAND NMOS 1 um at L 0.26 um, stronger receiver buffer, wider pass gate, driver 2 and 1.2 um then 7 and 3.5 um | weak slow_cold_high_cap -21.25 dBm at 36.7%, but nominal 48.0% there (the driver adds 10 points at slow corners, doc/failures/slow-corner-driver-skew.rst) and VDD1 34.5 uW at typical | cw, cw_weak, blocks |
| H | chain at L 0.13 um and balanced, driver 1.2 and 0.7 um then 5 and 3 um | slow_cold_high_cap 39.4%, -21.97 dBm, drain efficiency 26.9%. Weak there -35.4 dBm, the gate peaks at 0.59 V | scratch |
| I | H with the driver at 2 and 1.2 um then 8 and 4.8 um | slow_cold_high_cap 41.5%, -20.19 dBm, drain efficiency 31.6%. Weak there the gate reaches 29.7% and -27.1 dBm | scratch |
| J2 | unit at L 0.26 um, four signal units, driver of I | weak drop 6.7 points at slow_cold_high_cap. Ten samples there 42.66 to 49.10% (sigma 1.92) | scratch, cw with 10 samples |
| M | every chain device at L 0.26 um | ten samples at slow_cold_high_cap 42.69 to 46.45% (sigma 1.20), VDD1 30.2 uW there | cw with 10 samples |
| R2 | chain PMOS at 0.13 um and NMOS at 0.26 um, small offset (divider ratio 0.196) and a buffer skewed to narrow the pulse | weak drop 2.5 to 3.4 points, but typical 43.2% against 41.1% at slow_cold_high_cap, and sigma 1.14 there | scratch, cw with 10 samples |
| R8 | R2 with ratio 0.235 | ten samples at slow_cold 40.15 to 43.30% (sigma 1.19). With mismatch in one block only: receiver 0.97 (replica and signal inverter 0.40, NAND and buffer 0.81), OOK gate 0.37, driver 0.67 (doc/failures/chain-mismatch.rst). Weak slow_cold -22.08 dBm at 36.9% | cw with 10 samples, mm_ok=0 on the other devices |
| T | enable moved into the headers, x1 into two plain inverters, no skew, signal header 3 um | ten samples at slow_cold 39.00 to 41.75% (sigma 0.74) | cw with 10 samples |
| T2 | signal header 6 um | x1 at slow_cold 41.8 to 43.0%, weak slow_cold -21.84 dBm | scratch |
| T4 | L_in 85 nH, pad capacitor 2.5 pF (gain 2.9) | weak drop at slow_cold 3.6 points, against 4.3 at gain 2.6 | scratch |
| T5 | ratio 0.261 | weak slow_cold -21.89 dBm at 37.7%, but start-up at slow_cold_high_cap 673 ns, close to the 740 ns that the 1.5 us startup run can show | scratch, startup |
| U | divider and XRC 0.7 times as long, C_in 0.25 pF | start-up 422 ns, but rx_loop low-frequency gain at slow_cold only 3.2 dB (doc/failures/replica-loop-gain.rst) | startup, rx_loop |
| W | two replica units | rx_loop 8.7 dB at slow_cold, VDD1 at fast_hot 52.2 uW (48.2 with one) | rx_loop, cw |
| X | one replica unit at L 0.5 um, five signal units | rx_loop 8.4 dB, VDD1 at fast_hot 48.4 uW, but weak slow_cold -22.58 dBm at 35.1% | rx_loop, cw, cw_weak |
| V | W with ratio 0.273 | typical 42.67%, but weak slow_cold -21.98 dBm | cw, cw_weak |
| Y | one replica unit, divider and XRC 1.5 times as long as U with C_in 0.18 pF, L_in 88 nH, ratio 0.261 | rx_loop 6.4 dB at slow_cold, VDD1 48.1 uW at fast_hot and 31.4 uW at typical, typical 42.68%, but weak slow_cold -22.03 dBm at 37.1% | rx_loop, cw, cw_weak, startup |
| Y2 | Y with ratio 0.248 (XRA 120 um, XRB 363 um, XRC 410 um) | kept (below) | all benches |

Cut A failed because the signal inverter, at L 1 um, cannot pull x1 up at slow_cold when the carrier dips only 0.2 V below the trip point. Cuts B to I showed that the rest of the chain decided as much as the receiver. The pass gate's control node was kicked by its own signal, the driver's skew depended on the corner, and slow gate edges cost drain efficiency at slow_cold_high_cap. From J2 on the limit was the trade between the weak drop and the duty's spread. The offset alone loses about 3 points of duty when the carrier falls 3 dB, and the slow corners lose about one more because the signal inverter's edges slow down. Mismatch in the chain then spread the duty by up to 3 points at slow_cold. Skewing a stage to narrow the pulse lets the offset shrink and cuts the weak drop, but the skewed stage's slow edge raised the spread. T took the skew out and cut the spread to a sigma of 0.74.

## Kept cut

Every figure below is from `signoff sim signoff/stadua.toml BENCH --corner CORNER --samples 0 -j 2 --out build/signoff/F2_BENCH_CORNER`, and the mismatch lines from `signoff sim signoff/stadua.toml cw --corner CORNER --samples 10 -j 2 --out build/signoff/F2_cw_CORNER_mm`.

| Figure | typical | slow_cold | slow_cold_high_cap | fast_hot | fast_hot_low_cap |
|---|---|---|---|---|---|
| cw.pout_dbm | -19.29 | -21.20 | -20.15 | -18.27 | -20.18 |
| cw_weak.pout_dbm | -19.43 | -21.87 | -20.76 | -18.34 | -20.32 |
| cw.duty_pct | 43.05 | 42.08 | 42.20 | 42.16 | 41.99 |
| cw_weak.duty_pct | 39.89 | 37.81 | 37.85 | 38.47 | 38.27 |
| cw.de_pct | 39.25 | 41.40 | 31.56 | 32.68 | 43.00 |
| cw.ge_pct | 19.17 | 17.33 | 17.01 | 15.90 | 14.02 |
| cw.p_vdd1_uw | 31.42 | 25.45 | 26.19 | 48.10 | 46.08 |
| blocks.p_rx_uw | 11.41 | 9.01 | 9.34 | 20.73 | 20.30 |
| blocks.p_driver_uw | 20.01 | 16.44 | 16.85 | 27.37 | 25.77 |
| startup.ready_ns | 241.3 | 396.8 | 466.7 | 171.4 | 146.0 |
| startup.peak_idd2_ua | 946.6 | 799.3 | 827.7 | 1078 | 945.9 |
| nocarrier.idd2_ua | 0.0003545 | 6.211e-07 | 6.206e-07 | 0.02486 | 0.02373 |
| nocarrier.p_vdd1_uw | 1.069 | 0.1678 | 0.1678 | 9.774 | 9.774 |
| tx.bits_ok | 3 | 3 | 3 | 3 | 3 |
| tx.on_off_db | 170.6 | 151.4 | 156.1 | 182.8 | 174.2 |
| rx_loop.phase_margin_deg | 98.22 | 149.6 | 151.3 | 95.13 | 95.13 |
| rx_loop.low_gain_db | 21.56 | 6.429 | 6.429 | 23.01 | 23.01 |

Ten mismatch samples:

| Corner | cw.duty_pct | cw.pout_dbm | cw.de_pct | cw.ge_pct |
|---|---|---|---|---|
| typical | 42.97 to 43.97 (sigma 0.37) | -19.29 to -19.25 | 38.81 to 39.29 | 19.10 to 19.25 |
| slow_cold | 41.09 to 43.94 (sigma 0.77) | -21.37 to -21.02 | 40.92 to 41.75 | 16.94 to 17.80 |
| slow_cold_high_cap | 41.11 to 44.16 (sigma 0.81) | -20.32 to -20.03 | 31.17 to 31.61 | 16.64 to 17.25 |

Every row that these benches feed is met at the five corners and over the samples. The gate duty does not stay within the 37 to 43% that the receiver aims for: the nominal corners give 42.0 to 43.1% and the samples reach 44.16%. Cut Y shows the trade. Its larger offset moved the duty down by 0.4 points at typical and took the weak-carrier output at slow_cold to -22.03 dBm, under its row, so the offset was left where the weak carrier keeps 0.13 dB.

In the kept cut the replica node sits at 0.385 V (typical), 0.363 V (slow_cold) and 0.435 V (fast_hot), and the receiver's input 0.103, 0.096 and 0.116 V above it. The pad swings 0.60, 0.58 and 0.57 V, and the input peaks at 0.98, 0.94 and 1.03 V, under the thin-oxide devices' 1.2 V (from the cw decks rerun with those nodes saved).

## With the retuned output network

After the receiver was joined with the retuned output network (and the core lost its estimated
wire loads, since it is now drawn), slow_cold gained about 1 dB of output power, which left room
for a larger offset. Each line is `signoff sim signoff/stadua.toml BENCH --corner CORNER
--samples 0` on the schematic, from the joined tree (ratio 0.248) or a scratch copy with only the
divider changed (XRA and XRB of the same total length).

| Divider ratio | XRA, XRB | cw.duty_pct at typical, slow_cold_high_cap, fast_hot_low_cap | cw.pout_dbm at the same | cw_weak at slow_cold |
|---|---|---|---|---|
| 0.248 | 120, 363 um | 42.78, 43.10, 41.62 | -18.85, -20.48, -19.48 | -20.24 dBm, 38.77% |
| 0.29 | 140, 343 um | 41.59, 41.80, 40.23 | -18.89, -20.53, -19.50 | -20.50 dBm, 36.44% |
| 0.31 | 150, 333 um | 40.98, 41.15, 39.54 | -18.91, -20.55, -19.51 | -20.76 dBm, 35.15% |

The ratio of 0.29 was kept. It centres the duty near 41%, about 1.3 points further from the
45% edge under mismatch, and the carrier 3 dB low still gives 36.4% and 1.5 dB of margin in
output power. The ratio of 0.31 would have brought the weak carrier's duty within 0.2 points of 35%.

## Drawn signal devices

On the drawn core (four single-finger signal units, ratio 0.29) the carrier 3 dB low gave no
output at slow_cold and 1747% drain efficiency at slow_cold_high_cap in the CI run of
commit 852c03e, while the nominal carrier gave 40.2 to 41.2% at the five corners. The cause
and the fix are in doc/failures/signal-drain-wiring.rst. The lines below come from copies of
that run's extracted netlist (build/signoff/stadua/spec/cw_weak/CORNER/cells.spice), edited
as the first column says and run by ngspice on the run's own deck, with the gate duty and
output power from meas/cw.tcl or, where only the duty was read, from the saved gate.

| Copy of the extracted netlist | x1 duty at VDD1/2 | rx_out duty | gate duty, slow_cold | gate duty, slow_cold_high_cap | cw_weak.pout_dbm, slow_cold |
|---|---|---|---|---|---|
| as extracted | 32.5 | 14.4 | 0.0 | 0.0 | no output |
| x1 to inp capacitor deleted | 36.4 | 32.0 | 33.3 | | |
| x1's other wiring deleted | 36.6 | 34.3 | 35.9 | | |
| all x1 wiring deleted | 38.4 | 36.8 | 38.3 | | |
| all inp wiring deleted | 37.9 | 35.2 | 36.5 | | |
| ratio 0.27 | 34.6 | 25.0 | 18.4 | 20.9 | |
| ratio 0.26 | 35.5 | 28.0 | 29.2 | 28.4 | -23.48 |
| five units (the fifth without wiring) | 33.4 | 23.2 | 0.0 | 5.2 | |
| six units | 33.5 | 25.9 | 25.6 | 25.5 | |
| six units, ratio 0.27 | 35.2 | 30.0 | 31.7 | 30.9 | -21.94 |
| eight units | 33.0 | 26.9 | 28.0 | 27.4 | |
| eight units, ratio 0.27 | 35.0 | 30.2 | 31.9 | 31.2 | -21.85 |
| redrawn: two two-finger devices a side, ratio 0.29 | | | 35.0 | 34.5 | -20.91 |

In the copy as extracted, at slow_cold with the carrier 3 dB low, the receiver's input averaged
0.477 V against 0.363 V at trip, 0.114 V above it, and the pad swung 0.41 V about ground. The
nominal carrier leaves the bias where it is, since C_in passes no DC.

Units added in a copy carry no wiring of their own, so those lines are better than a drawing
of them would be. Only the redrawn devices took the weak carrier clear of its row. Every
figure of the kept cut below is from `signoff sim signoff/stadua.toml BENCH --corner CORNER
--samples 0 --out build/signoff/e_BENCH_CORNER` on the extracted core of commit 4287ae8, and
the mismatch lines from `signoff sim signoff/stadua.toml cw --corner CORNER --samples 10 -j 2
--out build/signoff/e_cwmm_CORNER`.

| Figure | typical | slow_cold | slow_cold_high_cap | fast_hot | fast_hot_low_cap |
|---|---|---|---|---|---|
| cw.pout_dbm | -18.98 | -20.25 | -20.71 | -19.06 | -19.49 |
| cw.duty_pct | 41.86 | 41.85 | 41.90 | 40.59 | 40.61 |
| cw.de_pct | 49.91 | 46.84 | 46.67 | 46.22 | 50.75 |
| cw.ge_pct | 23.05 | 20.86 | 19.57 | 17.53 | 17.17 |
| cw.p_vdd1_uw | 29.57 | 25.10 | 25.18 | 43.98 | 43.38 |
| cw_weak.pout_dbm | -19.10 | -20.91 | -21.10 | -19.23 | -19.55 |
| cw_weak.duty_pct | 37.91 | 35.02 | 34.50 | 36.26 | 36.28 |
| startup.ready_ns | 263.5 | 422.2 | 495.2 | 187.3 | 161.9 |

| Corner | cw.duty_pct | cw.pout_dbm | cw.de_pct | cw.ge_pct |
|---|---|---|---|---|
| typical | 41.11 to 42.93 (sigma 0.57) | -19.01 to -18.94 | 49.40 to 50.15 | 22.98 to 23.11 |
| slow_cold | 40.30 to 44.18 (sigma 1.37) | -20.33 to -20.18 | 46.38 to 47.14 | 20.62 to 21.04 |
| slow_cold_high_cap | 40.22 to 44.34 (sigma 1.45) | -20.80 to -20.61 | 46.19 to 46.70 | 19.36 to 19.73 |

The lighter x1 raised the nominal duty by about 0.7 points at the slow corners, so the highest
sample now lies 0.66 points under the 45% edge, against 1.39 with the single-finger units.
The ratio was left at 0.29, because on the schematic each 0.01 of ratio took about 0.3 points off the nominal duty and
0.65 off the weak carrier's, whose output power has 0.90 dB of margin at slow_cold_high_cap
(34.5%).
