# Schematic of the first cut at the three first locked corners

This is the record of the first cut, kept as it was. The last design's figures are in runs/figures.

Figures printed by `signoff run signoff/stadua.toml` on the schematic at the three locked corners, copied from its run folder (build/signoff/stadua/spec). The table at the end is that run's spec/table.md. The same run of `.ci/run` on a clean clone of the committed tree printed the same figures.

cw typical: pout_dbm=-19.27 h2_dbc=-52.99 h3_dbc=-75.16 de_pct=38.85 ge_pct=18.66 p_on_uw=63.36 p_vdd1_uw=32.93 p_vdd2_uw=30.43 duty_pct=44.55 gate_low_pct=-3.722 gate_high_pct=102.6 drain_on_mv=360.8 settle_db=-6.466e-05 
cw slow_cold: pout_dbm=-21.62 h2_dbc=-44.23 h3_dbc=-60.83 de_pct=39.97 ge_pct=16.62 p_on_uw=41.44 p_vdd1_uw=24.21 p_vdd2_uw=17.23 duty_pct=43.49 gate_low_pct=-8.143 gate_high_pct=102.6 drain_on_mv=196.2 settle_db=1.49e-06 
cw fast_hot: pout_dbm=-18.24 h2_dbc=-39.54 h3_dbc=-53.13 de_pct=32.03 ge_pct=14.71 p_on_uw=101.9 p_vdd1_uw=55.08 p_vdd2_uw=46.78 duty_pct=43.63 gate_low_pct=-1.318 gate_high_pct=101.5 drain_on_mv=443.2 settle_db=-3.083e-07 
tx typical: bits_ok=3 on_off_db=174.5 weakest_one_dbm=-19.27 strongest_zero_dbm=-193.8 idd2_on_ua=121.7 idd2_off_ua=0.0003545 idd2_off_pct=0.0002912 p_off_uw=11.62 
tx slow_cold: bits_ok=3 on_off_db=152.9 weakest_one_dbm=-21.62 strongest_zero_dbm=-174.5 idd2_on_ua=72.55 idd2_off_ua=6.205e-07 idd2_off_pct=8.554e-07 p_off_uw=7.718 
tx fast_hot: bits_ok=3 on_off_db=210.3 weakest_one_dbm=-18.24 strongest_zero_dbm=-228.5 idd2_on_ua=178.2 idd2_off_ua=0.02486 idd2_off_pct=0.01395 p_off_uw=25.99 
startup typical: ready_ns=209.5 peak_idd2_ua=952.8 steady_peak_idd2_ua=952.8 bias_mv=425.5 settled_ns=209.5 duty_pct=42.86 
startup slow_cold: ready_ns=234.9 peak_idd2_ua=741.4 steady_peak_idd2_ua=741.4 bias_mv=380.1 settled_ns=187.3 duty_pct=41.28 
startup fast_hot: ready_ns=161.9 peak_idd2_ua=1092 steady_peak_idd2_ua=1092 bias_mv=500 settled_ns=161.9 duty_pct=42.46 
nocarrier typical: idd2_ua=0.0003545 p_vdd1_uw=7.332 peak_idd2_ua=0.0008413 gate_max_pct=0.007764 bias_mv=391.9 
nocarrier slow_cold: idd2_ua=6.207e-07 p_vdd1_uw=0.5642 peak_idd2_ua=0.001382 gate_max_pct=0.008407 bias_mv=350.4 
nocarrier fast_hot: idd2_ua=0.02486 p_vdd1_uw=37.96 peak_idd2_ua=0.02515 gate_max_pct=0.006232 bias_mv=486.8 
network typical: z_f0_ohm=1609 z_f0_deg=-27.19 z_2f0_ohm=81.09 z_3f0_ohm=7070 h2_rel_db=-44.48 h3_rel_db=-53.93 
network slow_cold: z_f0_ohm=2050 z_f0_deg=0.3543 z_2f0_ohm=34.57 z_3f0_ohm=2411 h2_rel_db=-37.15 h3_rel_db=-38.02 
network fast_hot: z_f0_ohm=1205 z_f0_deg=-44.54 z_2f0_ohm=126.8 z_3f0_ohm=1837 h2_rel_db=-31.66 h3_rel_db=-38.97 
rx_loop typical: phase_margin_deg=82.09 crossover_mhz=15.48 low_gain_db=29.72 
rx_loop slow_cold: phase_margin_deg=77.36 crossover_mhz=6.975 low_gain_db=28.85 
rx_loop fast_hot: phase_margin_deg=85.95 crossover_mhz=21.8 low_gain_db=28.56 

Power of each block, from `signoff sim signoff/stadua.toml blocks --corner CORNER --samples 0` at each corner (the blocks bench is used by no row, so `signoff run` does not run it):

blocks typical: p_rx_uw=14.95 p_ook_nw=-0.04822 p_driver_uw=17.98 p_vdd1_uw=32.93 p_vdd2_uw=30.43 pout_dbm=-19.27
blocks slow_cold: p_rx_uw=9.757 p_ook_nw=-0.01702 p_driver_uw=14.45 p_vdd1_uw=24.21 p_vdd2_uw=17.23 pout_dbm=-21.62
blocks fast_hot: p_rx_uw=30.63 p_ook_nw=4.464 p_driver_uw=24.44 p_vdd1_uw=55.08 p_vdd2_uw=46.78 pout_dbm=-18.24

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1-0-1 at 1 Mb/s sent, bits right of 3, typical | at least 3 | 3 | bits | typical | 3 | 3 | met on the schematic |
| 1-0-1 at 1 Mb/s sent, bits right of 3 | at least 3 | 3 | bits | typical | 3 | 3 | met on the schematic |
| Output power into 50 ohm | at least -22, at most -18 | -18.24 | dBm | fast_hot | -21.62 | -18.24 | met on the schematic |
| Drain efficiency from VDD2 | at least 30 | 32.03 | % | fast_hot | 32.03 | 39.97 | met on the schematic |
| Global efficiency from VDD1 and VDD2 | at least 10 | 14.71 | % | fast_hot | 14.71 | 18.66 | met on the schematic |
| 2nd harmonic at the load | at most -30 | -39.54 | dBc | fast_hot | -52.99 | -39.54 | met on the schematic |
| 3rd harmonic at the load | at most -30 | -53.13 | dBc | fast_hot | -75.16 | -53.13 | met on the schematic |
| Carrier at the load, on bit against off bit | at least 40 | 152.9 | dB | slow_cold | 152.9 | 210.3 | met on the schematic |
| Total supply power while on, typical | at most 150 | 63.36 | uW | typical | 63.36 | 63.36 | met on the schematic |
| Receiver self-bias settled, from enable | at most 2000 | 234.9 | ns | slow_cold | 161.9 | 234.9 | met on the schematic |
| Phase margin of the receiver's bias loop | at least 60 | 77.36 | deg | slow_cold | 77.36 | 85.95 | met on the schematic |
| Global efficiency over mismatch samples | at least 10 | 18.62 | % | typical sample 2 | 18.62 | 18.69 | met on the schematic |
| Model total supply current against transistors | at most 10 |  | % |  |  |  | not measured |
| Global efficiency, typical (stretch) | at least 18 | 18.66 | % | typical | 18.66 | 18.66 | met on the schematic (stretch) |
| Energy per bit over a 64-bit pseudo-random sequence, model, typical (stretch) | at most 45 |  | pJ |  |  |  | not measured (stretch) |
| Switch gate duty cycle at VDD1/2, which keeps the turn-on loss low | at least 35, at most 45 | 44.55 | % | typical | 43.49 | 44.55 | met on the schematic |
| VDD2 current in the off bit, against the on bit | at most 1 | 0.01395 | % | fast_hot | 8.554e-07 | 0.01395 | met on the schematic |
| Peak VDD2 current after enable with data high; a switch held on draws 2.5 mA or more | at most 1500 | 1092 | uA | fast_hot | 741.4 | 1092 | met on the schematic |
| VDD2 current with en and data high and the carrier absent | at most 1 | 0.02486 | uA | fast_hot | 6.207e-07 | 0.02486 | met on the schematic |
| Transfer from drain current to the load at 2f0, against f0 | at most -30 | -31.66 | dB | fast_hot | -44.48 | -31.66 | met on the schematic |
| Transfer from drain current to the load at 3f0, against f0 | at most -30 | -38.02 | dB | slow_cold | -53.93 | -38.02 | met on the schematic |
