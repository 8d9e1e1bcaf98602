Design review
=============

The plan of Stadua was reviewed before any circuit was drawn, by reading and hand calculation
against the specification. Findings R1 to R8 came from that review and were fixed in the plan.
Findings S1 and S2 came from a second reading of the plan and the specification. Findings R9 to
R16 came from the review of the first cut. Each finding names the test or run that covers it and
that run's present result.

Unless a row says otherwise, the results are on the extracted core of commit 4287ae8 (layout 7),
from ``signoff sim signoff/stadua.toml BENCH --corner CORNER --samples 0``, one bench at one
corner a command, over the five locked corners. The printed lines are in runs/figures, with the
schematic's beside them; the README's results table sets the two side by side.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and current result
   * - R1
     - A parallel tank alone at out lets about half of the switch's second-harmonic current into
       the load, for H2 of -23 to -26 dBc against the -30 dBc row.
     - serious
     - Series-resonant short at 630 MHz from out to ground (C_2 3.09 pF, L_2 20 nH), gate duty
       35 to 45%.
     - Row second_harmonic (cw.h2_dbc): -50.57 to -40.35 dBc, 10.35 dB of margin at fast_hot.
       Row network_second_harmonic (network.h2_rel_db): -45.92 to -35.87 dB.
   * - R2
     - The third-harmonic trap has only about 2% bandwidth and detunes with the capacitor corner,
       for H3 of -21 to -26 dBc.
     - serious
     - Trap L_3 C_3 (53 nH, 0.32 pF) with C_t (0.27 pF) from the trap node to ground, and a
       series short at 945 MHz at out (C_h3 1.38 pF, L_h3 21.5 nH).
     - Row third_harmonic (cw.h3_dbc): -56.79 to -42.54 dBc, 12.54 dB of margin at fast_hot.
       Row network_third_harmonic (network.h3_rel_db): -35.62 to -34.55 dB. On the schematic,
       without the drain's wiring, it reads -25.5 dB at slow_cold and fast_hot_low_cap
       (doc/failures/drain-third-harmonic-resonance.rst); the row runs on the extracted core.
   * - R3
     - A receiver sized for low current at fast_hot cannot toggle at slow_cold, where the carrier
       drives it only 0.1 V past threshold.
     - serious
     - A resonant step-up at the carrier pad (about 0.6 V) and a receiver whose inverter is
       biased about 0.12 V above its trip point from a replica, so it switches hard at every
       corner (R9).
     - Row receiver_startup (startup.ready_ns): 161.9 to 495.2 ns, worst at slow_cold_high_cap.
       cw.ge_pct: 17.17% at least (fast_hot_low_cap). The receiver takes 17.9 uW at fast_hot
       (blocks bench, leaf schematic).
   * - R4
     - At 50% duty the switch discharges the drain from about 0.36 V at each turn-on, and drain
       efficiency falls to 27 to 29% at typical.
     - serious
     - Gate duty near 41% at every corner, switch of 32 um, and a drain left inductive at f0
       (R11, doc/failures/drain-off-capacitance.rst).
     - Row gate_duty (cw.duty_pct): 40.59 to 41.90%. Row drain_efficiency (cw.de_pct): 46.22%
       (fast_hot) to 50.75% (fast_hot_low_cap). The drain at switch turn-on (cw.drain_on_mv):
       78 to 228 mV.
   * - R5
     - The capacitor corner moves output power by about 1 dB in the high-pass section, and the
       first locked corners paired it so that the effects cancelled.
     - serious
     - Locked corners with both capacitor corners at each extreme. out is a tap set by C_1 and
       L_1, stepped down to 50 ohm by L_4, so that a rise of every MIM capacitance lowers the
       drain resistance through C_dc and raises it through the tap by about as much.
     - Row output_power (cw.pout_dbm): -20.71 (slow_cold_high_cap) to -18.98 dBm (typical),
       0.98 dB from the top edge and 1.29 dB from the bottom. Crossings below.
   * - R6
     - A 175 nH choke loads the drain with its own loss, and output power goes past -18 dBm at a
       fast crossing.
     - serious
     - Drain load counted with the choke's loss (Q of 15). The choke is now 300 nH, because the
       drain's own 0.1 pF must be resonated and the drain left inductive at f0 (R11).
     - Row output_power at every corner and crossing, as under R5: -18.62 dBm at the fast_hot
       crossing with low capacitance and VDD2 at 0.2625 V. network.z_f0_ohm: 1657 to 1849 ohm.
   * - R7
     - With the supply currents swapped, drain efficiency reads 118% and global efficiency 11.3%,
       and both pass.
     - serious
     - Voltage and current of each supply read from the same named source, voltage checked
       against SIGNOFF_VDD or SIGNOFF_VDD2, both efficiencies in (0, 100%], global below drain.
     - tests/meas.test cases cw-2, cw-3 and cw-4 (swapped supplies, swapped corner voltages,
       swapped current vectors) fail the measurement, as they must. Row off_bit_supply
       (tx.idd2_off_pct): at most 0.0254% of the on bit.
   * - R8
     - Raising en with data high, or running with no carrier, can leave the switch on and draw
       2.5 to 3.6 mA from VDD2.
     - moderate
     - While en is low the receiver's input is precharged to VDD1, above its trip point, and
       rx_out is low. After en the input falls to its bias, which stays about 0.12 V above the
       trip point, so without a carrier the switch stays off. The OOK gate is keyed by a NAND of
       data and en with pull-downs from both.
     - Row enable_vdd2_peak (startup.peak_idd2_ua): 521 to 660 uA, equal to the steady carrier
       peak at every corner. Row no_carrier_vdd2 (nocarrier.idd2_ua): at most 0.0249 uA.
       Both read the receiver input under its extracted name as well
       (doc/failures/extracted-probe-name.rst).
   * - R9
     - At slow_cold the first cut sent nothing once the carrier was 1 dB low. Its self-biased
       inverter ran in weak inversion with a gain near one. The first drawn core of the new
       receiver failed the same way (doc/failures/signal-drain-wiring.rst).
     - serious
     - Series coil L_in (88 nH) with 2.5 pF on chip at the pad, and an inverter AC-coupled and
       biased from a replica through a resistor divider toward VDD1 (runs/receiver-margin.md).
       The signal devices are drawn as two fingers about a shared drain to keep x1's wiring
       light.
     - Row output_power_weak_carrier (cw_weak.pout_dbm, carrier 0.1416 V open circuit): -21.10
       (slow_cold_high_cap) to -19.10 dBm, 0.90 dB of margin. The schematic gives -20.70 to
       -18.97 dBm. Row receiver_stability (rx_loop.phase_margin_deg, leaf schematic): 94.72
       degrees at least (fast_hot). Row receiver_startup as under R3.
   * - R10
     - Mismatch at slow_cold moved output power down to -27.0 dBm and both efficiencies under
       their rows.
     - serious
     - The receiver of R9. The enable moved into the receiver's headers so that no stack or
       skewed stage is left in the chain (doc/failures/chain-mismatch.rst).
     - Locked mismatch rows, ten samples at typical, slow_cold and slow_cold_high_cap
       (``--samples 10 -j 2``): output power -20.80 to -18.94 dBm, drain efficiency at least
       46.19%, global efficiency at least 19.36%.
   * - R11
     - With the high MIM capacitance drain efficiency was 30.8 to 33%, because the drain was
       capacitive at f0 and the switch turned on at 360 to 470 mV.
     - serious
     - Locked corners slow_cold_high_cap and fast_hot_low_cap. L_ch raised to 300 nH and the
       network refitted, so the drain is inductive at f0 at both capacitor corners
       (doc/failures/capacitor-corner-drain-phase.rst).
     - network.z_f0_deg: 21.2 to 25.6 degrees inductive. Row drain_efficiency at
       slow_cold_high_cap: 46.67%, with the drain at 172 mV at turn-on (cw.drain_on_mv).
   * - R12
     - Gate duty over 45% at -20 C crossings and in mismatch samples at typical.
     - serious
     - Duty set near 41% by the divider's ratio (0.29) and the step-up gain, and a driver
       balanced at every corner (doc/failures/slow-corner-driver-skew.rst).
     - Row gate_duty: 40.59 to 41.90% at the five corners. Row gate_duty_mismatch, ten samples:
       41.11 to 42.93% (typical), 40.30 to 44.18% (slow_cold), 40.22 to 44.34%
       (slow_cold_high_cap), 0.66 points under the edge. At the seven crossings 40.61 to 42.01%.
   * - R13
     - H4 to H9 at the load were -19 to -39 dBc; H5 and H6 reached -21 and -19 dBc at fast_hot.
     - serious
     - out made a tap at about 240 ohm and stepped down to the port by the off-chip L_4
       (51 nH), a low-pass section; the trap tuned near 1.2 GHz keeps the 4th harmonic out
       (doc/failures/upper-harmonics.rst).
     - Row upper_harmonics (cw.h4_10_dbc): -52.67 to -43.67 dBc, 13.67 dB of margin at
       slow_cold_high_cap. network.h4_10_rel_db: -36.85 to -32.69 dB.
   * - R14
     - The peak VDD2 current was taken after enable only, while the start of the third bit of
       the pattern drew more (1495 uA at fast_hot).
     - moderate
     - tx prints the peak from the first bit start on (tx.peak_idd2_ua), under a row of its own.
     - Row pattern_vdd2_peak (tx.peak_idd2_ua): 629 to 957 uA, 543 uA of margin at fast_hot.
       tests/meas.test tx-7 (peak at the first or the third bit start, none before the pattern).
   * - R15
     - The on/off figure passed at about 50 dB when no on bit carried a carrier.
     - moderate
     - The measurement counts a one below -26 dBm as a wrong bit and reads the ratio as 0 dB.
     - tests/meas.test tx-3 (a one at -27 dBm) and tx-6 (a silent one bit, first or last), both
       passing. Row on_off_ratio (tx.on_off_db): 56.97 dB at least (slow_cold), against over
       150 dB on the schematic; the carrier couples through the core's wiring to out in the off
       bit.
   * - R16
     - Comments stating reasons that did not hold (the receiver's current spread, the drain's
       tuning).
     - minor
     - The comments of stadua_rx, stadua_driver and stadua_tx were rewritten with figures
       measured on the present design; the drain's tuning comment now gives the network bench's
       21 to 28 degrees.
     - Read against runs/figures when the comments were written; not a test.
   * - S1
     - Fast transistors at 85 C with VDD1 at 0.9 V, VDD2 at 0.2375 V and low capacitance, a
       crossing that no locked corner covers, could bring global efficiency under 10%.
     - serious
     - The case is a corner of crossings/stadua_crossings.toml (fast_hot_high_res), where every
       locked row and every row of our own applies.
     - make crossings, below: 17.22% global efficiency.
   * - S2
     - Rows that the specification requires on the extracted netlist would run on the schematic,
       which without its wire loads reads better than the layout.
     - serious
     - The core is drawn, and signoff/stadua.toml lists it with its layout and parasitics = "c",
       so every row of the whole stage runs on the extracted core. rx_loop and blocks run on the
       leaf schematics and say so.
     - ``signoff run signoff/stadua.toml`` in CI, and the runs above.

The plan's review also worked through cases that it found sound, and two of them concern the
model. It estimated about 30 pJ a bit against the 45 pJ stretch row. The model bench gives
28.71 pJ at typical over 64 pseudo-random bits (runs/figures/model/model_typical.txt), and
40.10 pJ at fast_hot, where the row does not apply. It estimated about 12 minutes of CI on 8
cores. The model bench has since added its fit, the 1-0-1 pattern on the transistors and its
planted fault at three corners each. ``.ci/run`` on a clean clone of commit 9603458 took
1065 s on 8 cores, with the model bench's eight transistor runs three at a time.

Crossings
---------

``make crossings`` was run once on commit 4287ae8's circuits and layout, outside CI. It runs
cw, startup and network on the extracted core at each corner of crossings/stadua_crossings.toml,
where every locked row and every row of our own applies, and keeps the output under
runs/crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pout (dBm)
     - DE (%)
     - GE (%)
     - H2, H3, H4-10 (dBc)
     - duty (%)
     - ready (ns)
     - Result
   * - fast_hot_low_supply: ff, 85 C, VDD1 0.75 V, VDD2 0.2625 V, cap wcs
     - -19.22
     - 45.25
     - 21.83
     - -40.6, -42.8, -48.2
     - 41.94
     - 184
     - every row met
   * - slow_hot: ss, 85 C, VDD1 0.75 V, VDD2 0.2375 V, cap bcs
     - -20.10
     - 47.36
     - 21.31
     - -41.4, -56.4, -53.0
     - 41.44
     - 270
     - every row met
   * - typical_cold_high_cap: tt, -20 C, VDD1 0.75 V, VDD2 0.2375 V, cap wcs
     - -20.34
     - 46.60
     - 20.30
     - -40.6, -44.3, -47.0
     - 42.01
     - 327
     - every row met
   * - fast_cold: ff, -20 C, VDD1 0.9 V, VDD2 0.2625 V, cap wcs
     - -19.02
     - 46.57
     - 18.56
     - -40.3, -42.5, -47.3
     - 40.87
     - 241
     - every row met
   * - slow_cold_low_res: ss, -20 C, VDD1 0.75 V, VDD2 0.2375 V, res bcs, cap bcs
     - -20.25
     - 46.85
     - 20.82
     - -41.2, -56.8, -52.8
     - 41.92
     - 283
     - every row met
   * - fast_hot_high_res (S1): ff, 85 C, VDD1 0.9 V, VDD2 0.2375 V, res wcs, cap bcs
     - -19.49
     - 50.73
     - 17.22
     - -41.3, -55.0, -46.8
     - 40.69
     - 264
     - every row met
   * - fast_hot_low_cap_high_vdd2: ff, 85 C, VDD1 0.9 V, VDD2 0.2625 V, cap bcs
     - -18.62
     - 50.74
     - 19.48
     - -41.2, -55.0, -46.9
     - 40.61
     - 162
     - every row met

The network rows hold at every crossing: network.h2_rel_db -35.87 dB and network.h3_rel_db
-34.55 dB at worst. Only the stretch row of global efficiency (18%) is printed as missed at the
fast crossings, and it applies at typical only. The output power comes closest to its top edge
at fast_hot_low_cap_high_vdd2 (0.62 dB) and to its bottom edge at typical_cold_high_cap
(1.66 dB).
