Design review
=============

The plan of Stadua was reviewed before any circuit was drawn, by reading and hand calculation
against the specification. Findings R1 to R8 came from that review and were fixed in the plan.
Findings S1 and S2 came from a second reading of the plan and the specification. Findings R9 to
R16 came from the review of the first cut, and the rows below list those that concern the receiver
and the gate duty. Each finding
names the test or run that covers it, and that test's result on the schematic in the run named
under the table.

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
     - Series-resonant short at 630 MHz (8 nH, 8 pF) from out to ground, fundamental tank retuned,
       gate duty 35 to 45%.
     - cw.h2_dbc at every corner: -52.8 to -37.5 dBc. network.h2_rel_db (row
       network_second_harmonic): -44.5 to -31.7 dB, worst at fast_hot.
   * - R2
     - The third-harmonic trap has only about 2% bandwidth and detunes with the capacitor corner,
       for H3 of -21 to -26 dBc.
     - serious
     - Trap centred at 945 MHz (40 nH, 0.71 pF) and a series short at 945 MHz (4 nH, 7.1 pF) at out.
     - cw.h3_dbc at every corner: -80.5 to -49.9 dBc. network.h3_rel_db (row
       network_third_harmonic): -53.9 to -38.0 dB, worst at slow_cold.
   * - R3
     - A receiver sized for low current at fast_hot cannot toggle at slow_cold, where the carrier
       drives it only 0.1 V past threshold.
     - serious
     - A resonant step-up at the carrier pad (about 0.6 V) and a receiver whose inverter is
       biased about 0.1 V above its trip point from a replica, so it switches hard at every
       corner (R9).
     - startup.ready_ns at every corner: 146 to 467 ns, worst at slow_cold_high_cap. cw.ge_pct
       at fast_hot: 15.9%. The receiver takes 20.7 uW at fast_hot (blocks bench).
   * - R4
     - At 50% duty the switch discharges the drain from about 0.36 V at each turn-on, and drain
       efficiency falls to 27 to 29% at typical.
     - serious
     - Gate duty of 35 to 45% at every corner, switch of 32 um, network values rebuilt. The choke
       was lowered to 190 nH so that it also resonates the drain's own capacitance
       (doc/failures/drain-off-capacitance.rst).
     - Row gate_duty (cw.duty_pct): 42.0 to 43.1% at the five corners. cw.de_pct: 31.6%
       (slow_cold_high_cap) to 43.0% (fast_hot_low_cap). cw prints the drain voltage at switch
       turn-on (drain_on_mv).
   * - R5
     - The capacitor corner moves output power by about 1 dB in the high-pass L-section, and the
       first locked corners paired it so that the effects cancelled.
     - serious
     - Slow corner with low capacitance, fast corner with high. The fundamental tank is left about
       1.8 pF heavy so that the low capacitor corner pulls it back into tune.
     - cw.pout_dbm: -21.20 dBm (slow_cold), -19.29 (typical), -18.27 (fast_hot). The margins to the
       row are 0.80 and 0.27 dB. Crossings below.
   * - R6
     - A 175 nH choke loads the drain with its own loss, and output power goes past -18 dBm at a
       fast crossing.
     - serious
     - Drain load counted with the choke's loss. The choke ended at 190 nH with C_dc at 1.14 pF,
       below the plan's 205 to 225 nH, because the drain's own 0.1 pF must be resonated too.
     - cw.pout_dbm at every corner, as under R5. network.z_f0_ohm is printed at every corner.
   * - R7
     - With the supply currents swapped, drain efficiency reads 118% and global efficiency 11.3%,
       and both pass.
     - serious
     - Voltage and current of each supply read from the same named source, voltage checked
       against SIGNOFF_VDD or SIGNOFF_VDD2, both efficiencies in (0, 100%], global below drain.
     - tests/meas.test cases cw-2, cw-3 and cw-4 (swapped supplies, swapped corner voltages,
       swapped current vectors) fail the measurement, as they must. Row off_bit_supply
       (tx.idd2_off_pct): at most 0.025% of the on bit.
   * - R8
     - Raising en with data high, or running with no carrier, can leave the switch on and draw
       2.5 to 3.6 mA from VDD2.
     - moderate
     - While en is low the receiver's input is precharged to VDD1, above its trip point, and
       rx_out is low. After en the input falls to its bias, which stays about 0.1 V above the
       trip point, so without a carrier the switch stays off. The OOK gate is keyed by a NAND of
       data and en with pull-downs from both.
     - Row enable_vdd2_peak (startup.peak_idd2_ua): 799 to 1078 uA, equal to the steady carrier
       peak at every corner. Row no_carrier_vdd2 (nocarrier.idd2_ua): at most 0.025 uA.
   * - R9
     - At slow_cold the first cut sent nothing once the carrier was 1 dB low. Its self-biased
       inverter ran in weak inversion with a gain near one.
     - serious
     - Series coil L_in (88 nH) with 2.5 pF on chip at the pad, and an inverter AC-coupled and
       biased from a replica through a resistor divider toward VDD1 (runs/receiver-margin.md).
     - Row output_power_weak_carrier (cw_weak.pout_dbm, carrier 0.1416 V open circuit): -21.87
       (slow_cold) to -18.34 dBm (fast_hot). Only 0.13 dB of margin at slow_cold.
   * - R10
     - Mismatch at slow_cold moved output power down to -27.0 dBm and both efficiencies under
       their rows.
     - serious
     - The receiver of R9. The enable moved into the receiver's headers so that no stack or
       skewed stage is left in the chain (doc/failures/chain-mismatch.rst).
     - Locked mismatch rows, ten samples at typical, slow_cold and slow_cold_high_cap: output
       power -21.37 to -19.25 dBm, drain efficiency at least 31.17%, global efficiency at least
       16.64%.
   * - R12
     - Gate duty over 45% at -20 C crossings and in mismatch samples at typical.
     - serious
     - Duty set by the divider's ratio and the step-up gain, and a driver balanced at every
       corner (doc/failures/slow-corner-driver-skew.rst).
     - Row gate_duty: 42.0 to 43.1% at the five corners. Ten samples: 42.97 to 43.97%
       (typical), 41.09 to 43.94% (slow_cold), 41.11 to 44.16% (slow_cold_high_cap), above the
       43% that the receiver aims for. The crossings have not been run again.
   * - R16
     - Comments stating reasons that did not hold (the receiver's current spread, the drain's
       tuning).
     - minor
     - The comments of stadua_rx and stadua_driver were rewritten with figures measured on the
       present cut. The drain's tuning comment in stadua_tx was left for the network's retuning.
     - Read at review.
   * - S1
     - Fast transistors at 85 C with VDD1 at 0.9 V, VDD2 at 0.2375 V and low capacitance, a
       crossing that no locked corner covers, could bring global efficiency under 10%.
     - serious
     - The case is a corner of crossings/stadua_crossings.toml, where every locked row applies,
       together with slow transistors at -20 C with high capacitance.
     - make crossings, results below.
   * - S2
     - Rows that the specification requires on the extracted netlist sit in the configuration of
       kind models, and drawing the core removes its estimated wire loads from the schematic,
       which would then look better than the layout.
     - serious
     - The core is drawn and its wire loads have left the schematic, which now reads better than
       the layout. At slow_cold the extracted core gives -24.96 dBm and 9.87% global efficiency,
       against -21.11 dBm and 18.94% on the schematic (runs/layout-core.md). The rows still run
       on the schematic.
     - Listed in signoff/pending (extracted-rows).

The results in the table come from `signoff sim signoff/stadua.toml BENCH --corner CORNER` on
the schematic, one bench at one corner, as listed in runs/receiver-margin.md. The network rows
and the crossings below are from the first cut, whose network is unchanged.

Crossings
---------

The crossings were run once with ``make crossings`` on the first cut (crossings/stadua_crossings.toml, every
locked row and every row of our own applies). The figures below are from runs/crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pout (dBm)
     - DE (%)
     - GE (%)
     - H2, H3 (dBc)
     - duty (%)
     - ready (ns)
     - Result
   * - ff, 85 C, VDD1 0.75 V, VDD2 0.2375 V, cap wcs
     - -19.35
     - 32.2
     - 16.8
     - -39.1, -54.0
     - 43.5
     - 165
     - every row met
   * - ss, 85 C, VDD1 0.75 V, VDD2 0.2375 V, cap bcs
     - -20.85
     - 41.7
     - 17.7
     - -45.6, -53.6
     - 44.3
     - 168
     - every row met
   * - ff, 85 C, VDD1 0.9 V, VDD2 0.2375 V, cap bcs (S1)
     - -20.13
     - 42.2
     - 12.7
     - -48.1, -48.9
     - 43.5
     - 133
     - every row met; VDD1 takes 53.6 uW
   * - ss, -20 C, VDD1 0.75 V, VDD2 0.2375 V, cap wcs (S1)
     - -20.36
     - 30.8
     - 16.7
     - -37.5, -57.5
     - 45.7
     - 283
     - gate_duty missed by 0.7 points; listed in signoff/pending

Only the stretch row of global efficiency (18% at typical) misses at the crossings, and it
applies at typical only. S1's case holds with 2.7 points of margin. With low capacitance the
network bench reads the drain as resistive at f0 (0.3 degrees, against -44 degrees with high
capacitance), and drain efficiency rises to 42%. The high-capacitance slow case stands closest
to the drain efficiency row (30.8%), and its gate duty runs just past 45%. Its cause has not
been looked into yet.
