# Drive chain: receiver, OOK gate and driver

Record of the attempts on stadua_rx, stadua_ook and stadua_driver, with the figures each gave.
Block-level runs used a plain deck of the whole stage with the kit's corner libraries and
separate VDD1 sources for the receiver and driver, run outside signoff (not kept). Signoff runs
are under build/signoff/.

## Starting point

| Corner | Figure | Value | Run |
|---|---|---|---|
| typical | cw duty_pct, p_vdd1_uw | 49.4%, 29.5 uW | build/signoff/drive_cw0 |
| fast_hot | cw duty_pct, p_vdd1_uw, de_pct | 49.8%, 45.8 uW, 24.6% | build/signoff/drive_cw0f |
| slow_cold | cw | gate never crosses VDD1/2 | build/signoff/drive_cw0s |

## Attempts

1. Wider receiver (NMOS 4 and 8 um, minimum length) at slow_cold. Output swing 0.10 to 0.63 V,
   drv_in 0.15 to 0.47 V, no toggle. The stacked transmission gate filters a mid-rail signal
   (doc/failures/midrail-transmission-gate.rst).
2. Device sweep at Vgs 0.4 V. Longer NMOS is far stronger at slow_cold (0.26 um: 20x the
   current of 0.13 um), which explains the low trip point of the first driver stage and R8
   (doc/failures/long-channel-skew.rst). Receiver moved to L 0.5 um NMOS and 0.26 um PMOS.
3. Gain stage and buffer added inside the receiver, so rx_out is rail to rail. Skewed stages
   (stacked or narrow NMOS) to set the idle level and duty. Typical 33.8%, fast_hot 42.7%,
   slow_cold no toggle. DC sweeps showed skew alone gives only +15 to -4 mV of offset against
   the receiver's bias, and the skewed stages swallow the pulse at slow_cold.
4. Single transmission gate keyed by a NAND of data and en. slow_cold toggles at 28.9%.
5. Idle offset from a pull-up resistor at the receiver input (divider with R_fb), every later
   stage near balanced. Pull-up of 800 um: slow_cold 31.7%, typical 45.8%, fast_hot 46.8%.
6. Stage lengths chosen so that slow_cold widens the pulse (NMOS 0.26 um in the first driver
   stage, PMOS 0.26 um in the receiver buffer, minimum-length PMOS in the gain stage).
   slow_cold 33.2%, typical 42.2%, fast_hot 42.4%.
7. A long PMOS as the pull-up, to make the offset shrink at slow_cold. It stayed at about
   115 mV at all corners, and slow_cold stopped toggling. Dropped.
8. Pull-up of 1000 um and a smaller driver (first stage 1.2/0.8 um, output 5/3 um). slow_cold
   36.5%, typical 43.4%, fast_hot 43.3%, VDD1 33.5 and 55.9 uW (build/signoff/drive_cw1t,
   drive_cw1s, drive_cw1f). In the fast-transistor, 0.9 V, low-capacitance case global
   efficiency was 9.9%.
9. Receiver supply through rhigh (1 um by 2 and 5 um) with a 30 by 30 um cap_cmim, in that
   case. Receiver power fell from 33.1 to 30.3 and 27.6 uW, but at 5 um slow_cold no longer
   toggled, because x1's output then sits against a lower rail than the gain stage's trip
   point. Not kept.
10. Smaller first inverter (1.5/12 um). slow_cold duty 31.6%, not kept.
11. Smaller gain stage (3/0.4 um) and buffer (2/0.7 um). The buffer's weaker pull-down widens
    the slow_cold pulse: slow_cold 43.2%, typical 44.4%, fast_hot 43.6%. With the pull-up cut
    to 800 um: slow_cold 41.4%, typical 43.6%, fast_hot 43.0%. This is the cut that was kept.

## Kept cut, signoff runs

| Corner | Bench | Figures | Run |
|---|---|---|---|
| typical | cw | duty 43.6%, gate -4.2% to 102.8%, p_vdd1 31.8 uW, pout -20.32 dBm, de 38.1%, ge 16.6% | build/signoff/drive_cw2_typical |
| slow_cold | cw | duty 41.4%, gate -9.9% to 102.2%, p_vdd1 23.1 uW, pout -23.07 dBm, de 36.6%, ge 13.5% | build/signoff/drive_cw2_slow_cold |
| fast_hot | cw | duty 43.0%, gate -1.4% to 101.6%, p_vdd1 53.5 uW, pout -19.10 dBm, de 32.0%, ge 13.4% | build/signoff/drive_cw2_fast_hot |
| typical | startup | ready 209.5 ns, peak_idd2 840 uA (steady peak 840 uA) | build/signoff/drive_su2_typical |
| slow_cold | startup | ready 241.3 ns, peak_idd2 644 uA (steady peak 644 uA) | build/signoff/drive_su2_slow_cold |
| fast_hot | startup | ready 161.9 ns, peak_idd2 954 uA (steady peak 954 uA) | build/signoff/drive_su2_fast_hot |
| typical | nocarrier | idd2 0.00035 uA, p_vdd1 7.3 uW, gate peak 0.008% of VDD1 | build/signoff/drive_nc2_typical |
| slow_cold | nocarrier | idd2 0.0000006 uA, p_vdd1 0.56 uW | build/signoff/drive_nc2_slow_cold |
| fast_hot | nocarrier | idd2 0.025 uA, p_vdd1 38.0 uW | build/signoff/drive_nc2_fast_hot |
| typical | rx_loop | phase margin 82.1 deg at 15.5 MHz | build/signoff/drive_loop2_typical |
| slow_cold | rx_loop | phase margin 77.4 deg at 7.0 MHz | build/signoff/drive_loop2_slow_cold |
| fast_hot | rx_loop | phase margin 86.0 deg at 21.8 MHz | build/signoff/drive_loop2_fast_hot |
| typical | tx | bits_ok 3, on_off 173 dB | build/signoff/drive_tx2 |

The VDD2 current in the start-up run swings with the carrier, because the choke is the
L-section's shunt arm. Its peak after enable equals the steady peak at every corner, so the
switch is never held on.

## Crossings, block-level deck

| Case | Duty | Gate | VDD1 power | pout |
|---|---|---|---|---|
| ff, 85 C, VDD1 0.75 V, VDD2 0.2375 V, cap wcs | 42.6% | -1.9% to 101.8% | 31.9 uW | -20.18 dBm |
| ss, 85 C, VDD1 0.75 V, VDD2 0.2375 V, cap bcs | 42.7% | -7.9% to 103.0% | 25.8 uW | -22.08 dBm |
| ff, 85 C, VDD1 0.9 V, VDD2 0.2375 V, cap bcs | 42.9% | -2.5% to 101.7% | 52.1 uW | -21.44 dBm |

In the last case VDD2 draws 76 uA (18.1 uW), so global efficiency is 7.2 uW over 70.2 uW, 10.2%,
just above the 10% row.

## Open

- VDD1 power is 31.8 uW at typical and 53.5 uW at fast_hot, against about 29 and 40 uW. The
  receiver (first inverter, gain stage and buffer) takes 15.1 uW at typical and 31 uW at
  fast_hot, and the driver with the switch gate 16.7 and 22.7 uW.
- Output power at slow_cold is -23.1 dBm (row: -22 dBm) with a full gate swing at 41% duty,
  and -22.1 dBm in the slow, hot crossing.
