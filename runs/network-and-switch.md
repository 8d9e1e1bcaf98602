Class-F switch and output network, record of attempts

Two kinds of run are recorded here. Full-chain runs are the cw, tx and network benches through
signoff (run folders under build/signoff/). Network sweeps used a plain ngspice deck in /tmp with
the real driver and switch, the drv_in pin driven by an ideal 0 to VDD1 pulse of set duty, and
the output network with plain capacitors scaled by the corner's 0.9 or 1.1. They are quicker and
they reach slow_cold, where the receiver does not toggle yet. Their VDD1 power covers the driver
only, so their global efficiency is not comparable and is not given.

Duty is the gate duty at VDD1/2. "Driver 4u" means the driver's first PMOS widened from 1 to
4 um, which was used for evaluation only (41% duty at typical, 45% at fast_hot). The driver in
the tree is unchanged.

Starting point
--------------
Skeleton network, L_ch 215 nH, C_dc 1.0 pF, C_1 0.98 pF, one 32 um switch instance.
typical, driver as is (duty 49.4%): pout -20.07 dBm, DE 31.9%, GE 16.3%, H2 -55.8, H3 -60.4,
VDD2 30.8 uW, drain at turn-on 445 mV (pa_cw0).

Sweeps at gate duty near 40% (network deck)
-------------------------------------------
Same network, L_ch 215 nH, C_1 0.95 pF:
  slow_cold -22.60 dBm DE 37.7%, typical -20.38 DE 39.1%, fast_hot -19.11 DE 32.7%.
  Spread of 3.5 dB. Split at typical: cap bcs -0.87 dB, cap wcs +0.61 dB, VDD2 +-0.43 dB,
  ff +0.27 dB, ss with VDD1 0.75 V about -0.9 dB (shorter conduction, not on-resistance: a
  36 um switch changed nothing).
L_ch 225 nH: fast_hot DE 30.9%. L_ch 205 nH: fast_hot DE 34.7%, slow_cold 34.3%.
C_dc 1.1 pF: every corner +1.1 dB, same spread.
Trap 20 nH with 1.42 pF: slow_cold -23.05 dBm, H3 -41 dBc. Dropped.
C_1 2.9 pF (tank about 2 pF heavy), C_dc 1.1 pF: spread 3.3 dB, fast_hot DE 31.4%.
C_1 4.9 pF: spread 2.5 dB, fast_hot DE 26.6%. Dropped.
Series short of 4 nH and 16 pF at 630 MHz: H2 better by 5 dB, power -1.5 dB, fast_hot DE 26.5%.
Dropped.
Trap 60 nH with 0.47 pF: no gain in efficiency.
L_ch 185 nH: fast_hot DE 36.8%, slow_cold DE 32.5% (drain rings below ground before turn-on).
L_ch 190 nH, C_dc 1.10 pF, C_1 1.9 pF (chosen), drv_in duty 44%:
  slow_cold -21.68 dBm DE 38.4% H2 -44.9 H3 -53.3 duty 40.1%
  typical   -19.56 dBm DE 41.1% H2 -54.1 H3 -69.7 duty 41.7%
  fast_hot  -18.40 dBm DE 34.1% H2 -42.8 H3 -54.7 duty 42.4%
slow_cold of the chosen network against duty: 38.1% gives -22.11 dBm (DE 37.2%), 40.1% gives
-21.68, 44.0% gives -21.22 (DE 39.7%).

Full chain, chosen network
--------------------------
Driver 4u:
  typical  -19.58 dBm DE 40.9% GE 19.1% H2 -53.5 H3 -71.8 VDD2 26.9 uW duty 41.3% on 281 mV (pa_cw6t)
  fast_hot -18.34 dBm DE 31.7% GE 15.4% H2 -42.5 H3 -52.8 VDD2 46.2 uW duty 45.2% on 447 mV (pa_cw6f)
Driver with the first PMOS at 8 um (32% duty at typical, so not usable there):
  fast_hot -18.43 dBm DE 34.5% GE 15.4% H2 -41.6 H3 -53.6 VDD2 41.6 uW duty 41.1% on 392 mV (pa_cw7f)
Same network with L_ch 205 nH, driver 4u:
  typical  -19.48 dBm DE 37.1% duty 41.3% on 367 mV (pa_cw9t_205n)
  fast_hot -18.29 dBm DE 29.6% duty 45.2% on 486 mV (pa_cw9f_205n)
Driver as in the tree (duty near 49.5%):
  typical  -19.29 dBm DE 34.3% GE 18.1% H2 -63.9 H3 -65.8 VDD2 34.3 uW on 434 mV (pa_cw8t)
  fast_hot -18.27 dBm DE 26.2% GE 14.3% H2 -38.1 H3 -51.3 VDD2 56.9 uW on 552 mV (pa_cw8f)
  tx typical: bits_ok 3, on_off_db 250 (pa_tx)
slow_cold does not run in the full chain: the receiver does not toggle (pa_cw4s).

Network bench, chosen network (switch off)
------------------------------------------
corner     z_f0 ohm  phase deg  z_2f0 ohm  z_3f0 ohm  h2_rel dB  h3_rel dB
typical    1771      -19.5      74.4       7128       -45.0      -54.5
slow_cold  2120      +11.0      27.6       2415       -36.9      -37.8
fast_hot   1342      -39.2      121        1847       -32.5      -39.9
At L_ch 205 nH typical read 1550 ohm at -36.4 degrees (pa_net_205n).

Crossings
---------
ff, 85 C, VDD1 0.9 V, VDD2 0.2375 V, cap bcs, full chain, driver 4u (plain deck in /tmp):
  -20.39 dBm, DE 39.8%, GE 13.0%, H2 -50.1, H3 -47.6, duty 45.2%, on 182 mV.
ss, -20 C, VDD1 0.75 V, VDD2 0.2625 V, cap wcs: the full chain does not toggle. Network deck at
  40.1% duty: -19.64 dBm, DE 33.6%, H2 -39.0, H3 -59.3.

CPU, one thread, typical: cw 19.6 s (ngspice about 15 s), network 1.5 s, tx 73 s.

The network deck ties its test current to xtx.drain by the flattened name. Checked once against
a deck with stadua_core and the coils placed at the top level and the current on a plain drain
node: both gave 1668.6 - j592.4 ohm at 315 MHz at typical. A resistor case (1 kohm inside a
subcircuit) also read 999.0 ohm as expected.
