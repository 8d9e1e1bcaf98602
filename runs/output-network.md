# Output network at both capacitor corners

Record of the retuning of the output network so that the drain stays resistive to slightly
inductive at f0, output power hardly moves with the MIM corner, and the harmonics above the third
stay out of the load. Two kinds of run are recorded. AC figures come from a nodal model of the
passives in a scratch script, not kept: cap_cmim with its area term scaled by the corner and its
side term fixed, coils with their loss fixed at 315 MHz, wire and pad loads scaled with the
corner, and 20 fF of off switch on the drain. On the first cut it gives what the network bench
gives (1609 ohm at -27.2 degrees at typical, 2052 ohm at +0.3 and 1205 ohm at -44.5 degrees at the
low and high corner). Transient figures are cw runs of
`signoff sim signoff/stadua.toml cw --corner CORNER --samples 0` from a scratch copy of the tree
with only the change named. The copies were not kept; the chosen network is the tree as
committed.

## Starting point

The first cut (commit c8a3469) with the harmonic measurement extended to the 10th, through
`signoff sim signoff/stadua.toml network|cw --corner CORNER --samples 0`:

| Corner | z_f0 | H4-H10 transfer | pout | DE | GE | H2, H3 | H4-H10 at load | drain at turn-on |
|---|---|---|---|---|---|---|---|---|
| typical | 1609 ohm, -27.2 deg | -14.4 dB (7th) | -19.27 dBm | 38.9% | 18.7% | -53.0, -75.2 dBc | -23.0 dBc (6th) | 361 mV |
| slow_cold | 2050 ohm, +0.4 deg | -15.6 dB (7th) | -21.62 dBm | 40.0% | 16.6% | -44.2, -60.8 dBc | -32.3 dBc (7th) | 196 mV |
| slow_cold_high_cap | 1205 ohm, -44.5 deg | -12.3 dB (6th) | -20.36 dBm | 30.8% | 16.7% | -37.5, -57.5 dBc | -27.3 dBc (5th) | 400 mV |
| fast_hot | 1205 ohm, -44.5 deg | -12.3 dB (6th) | -18.24 dBm | 32.0% | 14.7% | -39.5, -53.1 dBc | -19.2 dBc (6th) | 443 mV |
| fast_hot_low_cap | 2050 ohm, +0.3 deg | -15.6 dB (7th) | -20.13 dBm | 42.2% | 12.7% | -48.1, -48.9 dBc | -25.8 dBc (7th) | 162 mV |

"H4-H10 transfer" is network.h4_10_rel_db, the largest transfer from drain current to the load
from 4f0 to 10f0 against f0. The model splits the drain admittance's move with the corner by
capacitor (dY/dC_k is j w (V_k/V_drain) squared). For +10% on every MIM capacitor the first cut
moves G by +9.5% and B by +52% of G, and C_dc alone gives +16% and +58%. The capacitors at out
pull the other way, but at only 0.12 to 0.16 of the drain voltage they cancel under a fifth of it.

## Attempts

| Attempt | Network | Model at low, typical, high capacitance | cw figures |
|---|---|---|---|
| A | first-cut elements, all values free, with and without a capacitor from trap to ground, fitted from four random starts each | without it, the best fit swings the phase from +34 to -12 deg and passes 4 to 10f0 at up to -24 dB. With it, the phase holds (+4 to +17 deg) only with the drain at about 1 kohm at 2f0 and 0.5 kohm at 3f0, the reverse of the class-F terminations, and the power 1 dB low | not run |
| B | L_4 added from out to the port, so out becomes a tap at about 350 ohm, with two sections of equal Q (2.5); values by hand. Two equal sections cancel the common MIM move to first order | Rp 2455, 2342, 2447 ohm, +7, +1, -8 deg, network efficiency 63 to 65%, but 4 to 10f0 transfer up to -7 dB from a resonance of the large short coils | not run |
| G | B with C_1, L_1 and C_t at the trap node, values fitted over both corners and 1 to 10f0 | Rp 2306, 2083, 2283 ohm, +10, +8, +3 deg, network efficiency 56 to 58%, H4-H10 transfer at most -35.5 dB | at 40% duty: -21.79 dBm (slow_cold) to -19.47 dBm (fast_hot), DE 43.6 to 51.1%; with the present receiver -21.22 to -19.37 dBm |
| I | G fitted for 0.55 dB more power and more phase | Rp 2037, 1820, 1993 ohm, +14, +12, +8 deg | at 40% duty: -21.47 to -19.00 dBm, DE 44.5 to 50.9%, drain at turn-on 135 to 287 mV |
| I300 | I with L_ch 300 nH instead of 315 nH | Rp 2015, 1802, 1972 ohm, +22, +19, +16 deg | at 40% duty: -21.29 to -19.03 dBm, DE 43.8 to 50.7%, drain at turn-on 91 to 261 mV |
| K | I300 refitted without C_t (trap moved to 1.3 GHz) | Rp 2043, 1859, 2009 ohm, +27, +22, +16 deg, H3 transfer -35.7 dB | fast_hot_low_cap DE 33.1%, H3 -32.8 dBc; slow_cold_high_cap -22.53 dBm. Dropped |

I300 was kept. After the fit the tap sits at about 240 ohm rather than 350 ohm (L_4 into the
port has a Q of 1.8), because the shorts' capacitors see more than the tap voltage and weigh
more than plain capacitors. The model's first-order split for it is G -1.2% and B +1.5% of G for +10% on every
MIM capacitor. C_dc still gives +17% and +21%, and C_2, C_1 and C_h3 at the tap, now at 0.29 to
0.39 of the drain voltage and about 70 degrees ahead of it, take it back. Output power still falls
by about 0.5 dB (model) at both corners against the nominal capacitance, because the second-order
term is left.

## Gate duty for the 40% runs

The receiver is being redesigned for a duty of about 40%. The 40% runs above stand in for it
with a narrower first driver NMOS in the scratch copy only (the driver in the tree is
unchanged):

| First driver NMOS (L 0.26 um) | Corners | Duty |
|---|---|---|
| 0.95 um (the tree) | all five | 43.4 to 45.6% |
| 0.75 um | typical | 43.2% |
| 0.5 um | typical, fast_hot, fast_hot_low_cap | 40.3 to 41.0% |
| 0.5 um | slow_cold | 29.8%, gate reaches only 78% of VDD1 |
| 0.75 um | slow_cold, slow_cold_high_cap | 40.2%, 42.1% |

The 40% figures use 0.5 um at typical and both fast corners and 0.75 um at both slow corners.

## Chosen network at the five corners

With the present receiver, from the tree as committed
(`signoff sim signoff/stadua.toml network|cw --corner CORNER --samples 0`):

| Corner | z_f0 | z_2f0, z_3f0 | H2, H3, H4-H10 transfer | pout | DE | GE | H2, H3 | H4-H10 at load | duty | drain at turn-on |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1702 ohm, +19.1 deg | 58, 1514 ohm | -45.8, -37.2, -37.5 dB | -18.93 dBm | 48.4% | 21.6% | -51.4, -47.0 dBc | -48.2 dBc | 44.5% | 255 mV |
| slow_cold | 1869 ohm, +21.9 deg | 75, 3316 ohm | -35.8, -37.6, -34.5 dB | -20.62 dBm | 46.5% | 20.3% | -41.0, -58.5 dBc | -51.8 dBc | 43.4% | 110 mV |
| slow_cold_high_cap | 1893 ohm, +16.0 deg | 163, 1021 ohm | -37.4, -37.5, -35.0 dB | -20.79 dBm | 46.7% | 19.4% | -41.6, -48.8 dBc | -44.5 dBc | 45.6% | 228 mV |
| fast_hot | 1894 ohm, +16.1 deg | 163, 1021 ohm | -37.3, -37.5, -34.9 dB | -18.93 dBm | 40.9% | 14.9% | -41.1, -41.7 dBc | -43.8 dBc | 43.6% | 340 mV |
| fast_hot_low_cap | 1868 ohm, +21.9 deg | 75, 3312 ohm | -35.8, -37.6, -34.5 dB | -19.48 dBm | 48.3% | 14.7% | -41.7, -54.1 dBc | -43.5 dBc | 43.6% | 196 mV |

With the 40% stand-in (scratch copy, same network):

| Corner | pout | DE | GE | H2, H3 | H4-H10 | duty | drain at turn-on |
|---|---|---|---|---|---|---|---|
| typical | -19.11 dBm | 50.7% | 21.8% | -50.7, -48.8 dBc | -57.3 dBc | 40.3% | 152 mV |
| slow_cold | -21.29 dBm | 43.8% | 18.4% | -40.4, -57.3 dBc | -47.1 dBc | 40.2% | 91 mV |
| slow_cold_high_cap | -21.17 dBm | 46.1% | 18.5% | -40.8, -49.8 dBc | -46.3 dBc | 42.1% | 166 mV |
| fast_hot | -19.03 dBm | 45.1% | 15.3% | -41.6, -43.1 dBc | -47.3 dBc | 40.9% | 261 mV |
| fast_hot_low_cap | -19.58 dBm | 50.3% | 14.8% | -41.4, -55.0 dBc | -46.1 dBc | 41.0% | 128 mV |

The capacitor corner now moves output power by about 0.3 dB. With the present receiver
slow_cold and slow_cold_high_cap differ by 0.17 dB, and fast_hot and fast_hot_low_cap by 0.55 dB,
of which 0.87 dB is VDD2 (0.2625 against 0.2375 V), so the high capacitance gives 0.3 dB less.
The gate_duty row of our own still misses at slow_cold_high_cap (45.61%), which comes from the
receiver.

Output power is highest where fast transistors meet the high VDD2 and the low capacitance, a
crossing that no locked corner pairs. From a scratch copy with that corner added to
crossings/stadua_crossings.toml (ff, 85 C, VDD1 0.9 V, VDD2 0.2625 V, cap bcs,
`signoff sim crossings/stadua_crossings.toml cw --corner fast_hot_low_cap_high_vdd2 --samples 0`)
it gives -18.62 dBm, DE 48.4%, GE 16.8%, H4-H10 -43.6 dBc with the present receiver.

Other benches on the tree as committed: tx gives bits_ok 3 and on_off_db 174, 154 and 189 at
typical, slow_cold and fast_hot (`signoff sim signoff/stadua.toml tx --corner CORNER --samples 0`).
The start-up peak of VDD2 current is 505 to 690 uA over the five corners (741 to 1092 uA at three
corners before), because the choke is larger. nocarrier at fast_hot is unchanged (0.025 uA).

`make crossings` was rerun on the tree as committed (runs/crossings). Every locked row and row
of our own holds at the four crossings, except the gate_duty row at slow_cold_high_cap (45.61%)
and the stretch row of global efficiency, which applies at typical only. The two crossings that
are not locked corners give -20.02 dBm and DE 43.1% (fast_hot_low_supply) and -20.16 dBm and
DE 47.8% (slow_hot).

## Time step against the 10th harmonic

The cw, tx, startup and nocarrier benches run with a 20 ps maximum step, which is 16 points a
period at 3.15 GHz. Straight segments at that step read a pure 10th harmonic 0.11 dB low
(tests/meas.test, upper-3). The fast_hot cw deck was also rerun by hand with a 5 ps step
(ngspice, one thread). H4 to H10 at the load moved by at most 0.5 dB on the first cut (H6
-19.2 against -19.4 dBc) and by at most 0.2 dB on the chosen network, except H4, which lies 3.4 dB
under the largest and moved from -47.2 to -49.7 dBc. The largest of H4 to H10 moved by 0.2 dB.
waveform::harmonics now refuses a step longer than a tenth of the highest harmonic's period.
