Design review
=============

The plan of Stadua was reviewed before any circuit was drawn, by reading and hand calculation
against the specification. Findings R1 to R8 came from that review and were fixed in the plan.
Findings S1 and S2 came from a second reading of the plan and the specification. Findings R9 to
R16 came from the review of the first cut, R17 to R21 from the review of the signed-off
stage, which found that a real package would break it, and R27 to R36 from the review of the
stage in its package and of the plan for output-power steps. R22 to R26 concern the plan for
output-power steps alone and enter this table with that work. Each finding names the test or
run that covers it and that run's present result.

Unless a row says otherwise, the results are on the extracted core in its package with the
bonds coupled, from the clean-clone CI of commit 60d8149: ``signoff run signoff/stadua.toml``
over the five locked corners and the mismatch samples, whose printed figures
runs/figures/collect.tcl copied into runs/figures/coupled. The README's results table sets them
beside the uncoupled package of commit f450559 (runs/figures/package). The crossings below were
run on the uncoupled package and have not been run again.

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
     - Series-resonant short at 630 MHz from out to ground (C_2 3.09 pF, L_2 17.5 nH with the
       bond and pad of h2, R19), gate duty 35 to 45%.
     - Row second_harmonic (cw.h2_dbc): -50.76 to -40.47 dBc, 10.47 dB of margin at fast_hot.
       Row network_second_harmonic (network.h2_rel_db): -46.56 to -36.63 dB.
   * - R2
     - The third-harmonic trap has only about 2% bandwidth and detunes with the capacitor corner,
       for H3 of -21 to -26 dBc.
     - serious
     - Trap L_3 C_3 (47 nH with two bonds, 0.32 pF) with C_t (0.27 pF) from the trap node to
       ground, and a series short at 945 MHz at out (C_h3 1.38 pF, L_h3 18 nH with its bond and
       pad).
     - Row third_harmonic (cw.h3_dbc): -51.16 to -38.93 dBc, 8.93 dB of margin at fast_hot.
       Row network_third_harmonic (network.h3_rel_db): -37.75 to -33.86 dB. On the schematic
       of commit 4287ae8, without the drain's wiring or the package, it read -25.5 dB at
       slow_cold and fast_hot_low_cap (doc/failures/drain-third-harmonic-resonance.rst); the
       row runs on the extracted core.
   * - R3
     - A receiver sized for low current at fast_hot cannot toggle at slow_cold, where the carrier
       drives it only 0.1 V past threshold.
     - serious
     - A resonant step-up at the carrier pad (about 0.6 V) and a receiver whose inverter is
       biased about 0.12 V above its trip point from a replica, so it switches hard at every
       corner (R9).
     - Row receiver_startup (startup.ready_ns): 158.7 to 441.3 ns, worst at slow_cold_high_cap.
       cw.ge_pct: 14.44% at least (fast_hot_low_cap). The receiver takes 23.4 uW at fast_hot
       (blocks bench, leaf schematic), 5.5 uW more than before its replica was doubled (R20).
   * - R4
     - At 50% duty the switch discharges the drain from about 0.36 V at each turn-on, and drain
       efficiency falls to 27 to 29% at typical.
     - serious
     - Gate duty near 41% at every corner, switch of 32 um, and a drain left inductive at f0
       (R11, doc/failures/drain-off-capacitance.rst).
     - Row gate_duty (cw.duty_pct): 39.99 to 41.11%. Row drain_efficiency (cw.de_pct): 42.59%
       (fast_hot) to 46.60% (typical). The drain at switch turn-on (cw.drain_on_mv): 84 to
       212 mV, 35 to 81% of VDD2.
   * - R5
     - The capacitor corner moves output power by about 1 dB in the high-pass section, and the
       first locked corners paired it so that the effects cancelled.
     - serious
     - Locked corners with both capacitor corners at each extreme. out is a tap set by C_1 and
       L_1, stepped down to 50 ohm by L_4, so that a rise of every MIM capacitance lowers the
       drain resistance through C_dc and raises it through the tap by about as much.
     - Row output_power (cw.pout_dbm): -20.94 (slow_cold_high_cap) to -19.27 dBm (typical),
       1.27 dB from the top edge and 1.06 dB from the bottom. Crossings below.
   * - R6
     - A 175 nH choke loads the drain with its own loss, and output power goes past -18 dBm at a
       fast crossing.
     - serious
     - Drain load counted with the choke's loss (Q of 15). The choke is now 275 nH, because the
       drain's own capacitance with its pad must be resonated and the drain left inductive at
       f0 (R11, R17).
     - Row output_power at every corner and crossing, as under R5 and in the crossings below.
       network.z_f0_ohm: 1657 to 1817 ohm.
   * - R7
     - With the supply currents swapped, drain efficiency reads 118% and global efficiency 11.3%,
       and both pass.
     - serious
     - Voltage and current of each supply read from the same named source, voltage checked
       against SIGNOFF_VDD or SIGNOFF_VDD2, both efficiencies in (0, 100%], global below drain.
     - tests/meas.test cases cw-2, cw-3 and cw-4 (swapped supplies, swapped corner voltages,
       swapped current vectors) fail the measurement, as they must. Row off_bit_supply
       (tx.idd2_off_pct): at most 0.0253% of the on bit. In the package the zero bit's VDD2
       current is taken by its size (doc/failures/off-bit-supply-sign.rst, tests/meas.test tx-1b).
   * - R8
     - Raising en with data high, or running with no carrier, can leave the switch on and draw
       2.5 to 3.6 mA from VDD2.
     - moderate
     - While en is low the receiver's input is precharged to VDD1, above its trip point, and
       rx_out is low. After en the input falls to its bias, which stays about 0.12 V above the
       trip point, so without a carrier the switch stays off. The OOK gate is keyed by a NAND of
       data and en with pull-downs from both.
     - Row enable_vdd2_peak (startup.peak_idd2_ua): 549 to 705 uA, within 0.2 uA of the steady
       carrier peak at every corner. Row no_carrier_vdd2 (nocarrier.idd2_ua): at most 0.0249 uA.
       Both read the receiver input under its extracted name as well
       (doc/failures/extracted-probe-name.rst).
   * - R9
     - At slow_cold the first cut sent nothing once the carrier was 1 dB low. Its self-biased
       inverter ran in weak inversion with a gain near one. The first drawn core of the new
       receiver failed the same way (doc/failures/signal-drain-wiring.rst).
     - serious
     - Series coil L_in (86 nH, about 87.2 nH with the carrier's two coupled bonds) with 2.5 pF
       on chip at the pad,
       and an inverter AC-coupled and biased from a replica through a resistor divider toward
       VDD1 (runs/receiver-margin.md). The signal devices are drawn as two fingers about a
       shared drain to keep x1's wiring light.
     - Row output_power_weak_carrier (cw.pout_dbm with carrier_amplitude 0.1416 V): -21.65
       (slow_cold_high_cap) to -19.42 dBm, 0.35 dB of margin, against 0.90 dB without the
       package. The carrier-margin search put the edge 3.10 dB below -10 dBm at
       slow_cold_high_cap on the uncoupled package (runs/carrier-margin). Row receiver_stability
       (rx_loop.phase_margin_deg, leaf schematic): 91.75 degrees at least (fast_hot). Row
       receiver_startup as under R3. R27 keeps this finding open.
   * - R10
     - Mismatch at slow_cold moved output power down to -27.0 dBm and both efficiencies under
       their rows.
     - serious
     - The receiver of R9. The enable moved into the receiver's headers so that no stack or
       skewed stage is left in the chain (doc/failures/chain-mismatch.rst).
     - Locked mismatch rows, ten samples at typical, slow_cold and slow_cold_high_cap
       in CI: output power -21.10 to -19.25 dBm, drain efficiency at least 43.20%, global
       efficiency at least 18.11%.
   * - R11
     - With the high MIM capacitance drain efficiency was 30.8 to 33%, because the drain was
       capacitive at f0 and the switch turned on at 360 to 470 mV.
     - serious
     - Locked corners slow_cold_high_cap and fast_hot_low_cap. L_ch raised to 300 nH and the
       network refitted, so the drain is inductive at f0 at both capacitor corners
       (doc/failures/capacitor-corner-drain-phase.rst).
     - network.z_f0_deg: 23.1 to 29.7 degrees inductive in the package. Row drain_efficiency at
       slow_cold_high_cap: 43.61%, with the drain at 157 mV at turn-on (cw.drain_on_mv).
   * - R12
     - Gate duty over 45% at -20 C crossings and in mismatch samples at typical.
     - serious
     - Duty set near 41% by the divider's ratio (0.29) and the step-up gain, a driver balanced
       at every corner (doc/failures/slow-corner-driver-skew.rst), and XMN3 at 1.7 um, which
       ends rx_out's pulse early and centres the duty (runs/replica.md).
     - Row gate_duty: 39.99 to 41.11% at the five corners. Row gate_duty_mismatch, ten samples:
       39.78 to 41.82% (typical), 38.62 to 42.12% (slow_cold), 38.33 to 42.03%
       (slow_cold_high_cap), 2.88 points under the 45% edge. At the ten crossings (uncoupled
       package) 39.81 to 41.67%.
   * - R13
     - H4 to H9 at the load were -19 to -39 dBc; H5 and H6 reached -21 and -19 dBc at fast_hot.
     - serious
     - out made a tap at about 240 ohm and stepped down to the port by the off-chip L_4
       (51 nH), a low-pass section; the trap, which blocks at about 1.3 GHz, keeps the 4th out
       (doc/failures/upper-harmonics.rst).
     - Row upper_harmonics (cw.h4_10_dbc): -54.77 to -48.36 dBc, 18.36 dB of margin at
       fast_hot_low_cap. network.h4_10_rel_db: -43.26 to -40.31 dB.
   * - R14
     - The peak VDD2 current was taken after enable only, while the start of the third bit of
       the pattern drew more (1495 uA at fast_hot).
     - moderate
     - tx prints the peak from the first bit start on (tx.peak_idd2_ua), under a row of its own.
     - Row pattern_vdd2_peak (tx.peak_idd2_ua): 661 to 1015 uA, 485 uA of margin at fast_hot.
       tests/meas.test tx-7 (peak at the first or the third bit start, none before the pattern).
   * - R15
     - The on/off figure passed at about 50 dB when no on bit carried a carrier.
     - moderate
     - The measurement counts a one below -26 dBm as a wrong bit and reads the ratio as 0 dB.
     - tests/meas.test tx-3 (a one at -27 dBm) and tx-6 (a silent one bit, first or last), both
       passing. Row on_off_ratio (tx.on_off_db): 71.68 dB at least (slow_cold_high_cap), on the
       extracted core in its package with the bonds coupled.
   * - R16
     - Comments stating reasons that did not hold (the receiver's current spread, the drain's
       tuning).
     - minor
     - The comments of stadua_rx, stadua_driver and stadua_tx were rewritten with figures
       measured on the present design; the drain's tuning comment now gives the network bench's
       21 to 28 degrees.
     - Read against runs/figures when the comments were written; not a test.
   * - R17
     - No pad ring: each pad carried only 50 fF and the grounds were ideal. The kit's ESD pair
       adds about 65 fF a pad. With the pair on every pad and the coils unchanged, drain
       efficiency at fast_hot fell from 46.2 to 40.9% and H4 to H10 rose from -47.4 to
       -38.7 dBc; the carrier pad swings about 0.57 V on each side of ground into thin-oxide
       gates and the ESD diode to vss.
     - serious
     - stadua_tx models every pad (circuits/pad.spice): a 1 nH, 0.07 ohm bond on every pad,
       the supplies and grounds included, 50 fF of pad metal through 1 kohm of substrate, and
       the kit's diodevss_2kv and diodevdd_2kv on each signal pad. The coils were retuned
       (L_ch 275 nH, L_3 47, L_1 56, L_4 49, L_in 86 nH; runs/package.md), and vss has four bonds
       (doc/failures/ground-bond-resonance.rst, package-detuned-network.rst,
       pad-metal-timestep.rst, network-operating-point.rst, off-bit-supply-sign.rst).
     - Every locked row and every row of our own with the package at the five corners (README,
       runs/figures/coupled): drain efficiency 42.59% at least (fast_hot), H4 to H10
       -48.36 dBc at most (fast_hot_low_cap), the drain 23.1 to 29.7 degrees inductive at f0
       (network). The carrier pad (meas/pad.tcl on the cw runs, runs/figures/coupled/pad.txt)
       swings 547 to 584 mV on each side of ground, and its ESD diode to vss conducts at most
       4.7 uA at the crest (fast_hot_low_cap).
       tests/stage.test (pad-1 to pad-7) holds the measurement.
   * - R18
     - Shared ground bond: C_pad returns about 3 mA of carrier current through the core's one
       vss bond, and C_1 couples the carrier it puts on vss into out in the off bit. The on/off
       ratio came to 34.4 dB at typical on the schematic with the old coils, against the locked
       40 dB.
     - serious
     - XCPAD's bottom plate is a pin of its own (vss_carrier) with its own pad and bond,
       returned at board ground. Its plate is Metal5 and taps no substrate, so it
       extracts as a net of its own. The receiver stays on the core's vss, because a second
       ground that taps the substrate would extract as one net with the switch's
       (runs/package-grounds.md).
     - Row on_off_ratio (tx.on_off_db): 71.68 dB at least (slow_cold_high_cap). The kept extracted tx
       run with XCPAD moved back onto the core's vss in a scratch copy gave 47.11 dB at typical
       and 41.91 dB at slow_cold, against 65.34 and 57.66 dB kept (runs/package.md, "Carrier
       ground").
   * - R19
     - Bond wires detune the series shorts: 1 nH in series with L_2 and L_h3 moved each notch
       by about 2.5%, beyond its half-bandwidth, and the network's 3f0 transfer read -29.6 dB
       against the -30 dB row of our own.
     - moderate
     - L_2 17.5 nH and L_h3 18 nH: the bond's inductance is taken off, and the pad's capacitance
       across each short's bond and coil as well (runs/package.md, P2 and P3).
     - Rows network_second_harmonic and network_third_harmonic: -36.63 and -33.86 dB at worst.
       Rows second_harmonic and third_harmonic: -40.47 and -38.93 dBc at worst (fast_hot).
   * - R20
     - The replica did not sit in the signal units' conditions: it alone had a footer, its
       header was 0.6 um for one unit against 6 um for four, and it was a single finger at the
       edge of a gap. The comment "trip sits at the unit's trip point" was not true by
       construction.
     - moderate
     - The replica is two units and the signal inverter four, with 1.5 um of header and 2.4 um
       of footer a unit on both, each device two unit fingers about a shared drain, drawn as one
       array with the replica in the middle and a dummy finger at each end. The comment of
       stadua_rx states the tracking from rx_loop's loop gain: trip follows 0.95 of a shift of
       the unit's trip point at typical and 0.80 at slow_cold, the signal inverter's bias 0.67
       and 0.57 (runs/replica.md, doc/failures/signal-footer-edge.rst,
       duty-centring-weak-carrier.rst).
     - gate_duty at the crossings sf_cold_low_supply, fs_cold_low_supply and
       slow_cold_high_supply (below, uncoupled package): 40.85, 41.67 and 39.81%. Row
       gate_duty_mismatch: 38.33 to 42.12% over the three corners' samples.
   * - R21
     - Resistance that the extraction leaves out: the switch's sources returned through one
       0.4 um Metal2 bar with one Via1 a stripe, and the drain ran on a 0.5 um Metal1 bar to six
       single-via stacks, about 1 ohm and 2 to 3 ohm by hand estimate.
     - moderate
     - The sources drop into one Metal1 plate on the vss rail under the switch, which is the vss
       pin, and the drains rise into a plate on Metal1 to Metal5 with 364 vias on each of Via1
       to Via4 and 84 TopVia1s. The estimates beside the straps in layout/stadua_core.py are
       0.035 ohm (source) and 0.17 ohm (drain), from the SG13G2 Process Specification's target
       values (runs/layout-package.md). The gate is now a poly bar under both halves, fed from
       both ends, about 50 ohm at the middle fingers by the same estimate. The receiver shares
       the core's vss with the switch (R18).
     - The estimates, read in the script; the script stops if the drain plate holds fewer vias
       than its estimate counts. Scratch cw runs with the estimates as resistors in series with
       the switch's fingers: the old straps cost 0.1 to 0.2 points of drain efficiency, not the
       review's 1 to 2 (runs/layout-package.md). cw with the package: 42.59% at fast_hot and
       43.61% at slow_cold_high_cap.
   * - R27
     - The weak-carrier row holds only at its nominal point. With the carrier 3 dB low, output
       power at slow_cold_high_cap was -21.67 dBm, 0.33 dB inside its row, and 0.09 dB less
       carrier cost 2.6 points of duty and about 1 dB of output. Over the locked ten mismatch
       seeds at slow_cold_high_cap four samples fell below -22 dBm (worst -23.49 dBm at 26.1%
       duty), and one at slow_cold (-22.04 dBm). The duty is acos(d/A)/pi of the period for a
       fixed offset d and a swing A, so it follows the carrier and the receiver's offset.
     - serious
     - A duty loop in the receiver holds the duty against a ratio of VDD1, with the offset
       clamped so the stage stays off without a carrier. Not built yet.
     - Not covered yet. Rows with the carrier 6 dB low and 6 dB high, and the weak-carrier row
       over the ten samples, come with the duty loop. Present figures: output_power_weak_carrier
       -21.65 dBm at slow_cold_high_cap (0.35 dB inside), carrier margin 3.10 dB there on the
       uncoupled package (runs/carrier-margin). The weak carrier over the samples is not run.
   * - R28
     - The carrier's upper side. 6 dB above -10 dBm the gate duty reached 45.5% at
       fast_hot_low_cap and 44.6% at fast_hot, at the edge of its row, and the carrier pad's
       ESD diode to vss already conducted 5.3 uA at its peak at the nominal level at
       fast_hot_low_cap, rising exponentially with the swing.
     - moderate
     - The duty loop of R27. Not built yet.
     - Not covered yet; gate duty and the pad diode's current with the carrier 6 dB high come
       with the duty loop. Present figures at the nominal level: gate duty 39.99 to 41.11%, the
       pad diode's peak 4.7 uA at fast_hot_low_cap (runs/figures/coupled/pad.txt).
   * - R29
     - cw passed a gate that skips periods. It accepted as few as half the expected turn-ons in
       its window and reads the spectrum only at multiples of f0, so a gate that fires every
       other period near the weak-carrier edge would print an output power and pass.
     - moderate
     - meas/cw.tcl fails unless the switch gate turns on once in every carrier period of its
       64-period window, within one. The carrier-margin search counts such a level as outside.
     - tests/meas.test cw-6 (a gate that fires every other period, 32 turn-ons, fails) and cw-7
       (63 turn-ons pass, 62 fail), both passing in CI. Every cw run of the CI, the samples and
       the weak carrier included, passed the check.
   * - R30
     - Stated values and reasons that no longer held: stadua_core gave the trap as across
       53 nH and tuned near 1.2 GHz, stadua_tx said 1.31 GHz, the shorts were given as 20 and
       21.5 nH, and stadua_tx said the drain has swung low before the switch turns on, while the
       switch turns on at 66 to 82% of VDD2 at typical and fast_hot. The package model had no
       mutual inductance between bonds. Two folders of printed figures of the package gave
       different figures for the same benches.
     - minor
     - The comments give the coils as built (L_3 47 nH, 49 nH with its two bonds; L_2 17.5 nH
       and L_h3 18 nH with their bonds), one frequency for the trap (about 1.3 GHz at typical)
       and the drain's voltage at switch turn-on at each corner as cw measures it. The bonds of
       each side of the die are coupled as the pad order places them, with k from parallel
       filaments at a 100 um pitch over 1 mm (README, Package; pad.spice). runs/figures holds
       one folder for each state; the superseded runs/package is removed.
     - Read at review. With the bonds coupled every row holds at the five corners and over the
       samples: H3 -38.93 dBc at fast_hot (8.93 dB of margin), on/off ratio 71.68 dB at least,
       network_third_harmonic -33.86 dB at worst. The first pad order failed
       network_third_harmonic (doc/failures/notch-bypass-by-bond-coupling.rst). An AC run puts
       the notches at 628 MHz at the load and 938 MHz at the out pad and the trap's block at
       1.3 GHz (runs/bond-coupling.md). The drain at turn-on: 84 to 212 mV.
   * - R31
     - CI took 2,804 to 2,901 s on 8 cores and 7,872 s pinned to two, for 217 CPU-minutes. The
       model bench cost about 15 CPU-minutes a corner and its planted fault ran it again at
       three corners; nocarrier ran 2 us at a 20 ps step with no carrier in it.
     - serious
     - Decks sized from what they hold: reltol 1e-3 with the 20 ps step, cw and the core bench
       400 ns, tx and startup steps of up to 50 ps, nocarrier 1 ns. The model bench fits from
       seven 300 ns decks and compares the transistors over one keyed bit (2.55 us of the whole
       stage a corner, against 8.5 us). No row, corner, sample or fault was removed
       (runs/ci-budget.md).
     - ``.ci/run`` on a clean clone of commit e0d1ea1, empty HOME, idle 8 cores: SIGNOFF PASS on
       both configurations in 732 s and 59.9 CPU-minutes (user and system), within 25 minutes
       and 110 CPU-minutes. At most 8 ngspice processes ran at once, counted every 5 s.
   * - R32
     - In the plan for output-power steps, mode 00's loop target is VDD2 itself, so an
       amplifier offset of one sign makes it regulate 10 mV (3 sigma) low, 0.37 dB, more than
       its 0.3 dB budget.
     - serious
     - In code 00 the decode drives the pass gate to VDD1, with the pass device sized at ss,
       -20 C, VDD1 0.75 V and VDD2 0.2375 V with body effect (plan).
     - Not built yet. Mode 00 within 0.3 dB of the stage without the block at slow_cold over
       the samples comes with the output-power steps.
   * - R33
     - The pass device of about 560 um leaks about 0.4 uA at fast_hot in sleep, twenty times
       the plan's 20 nA; left to float, vdd2_pa charges to near VDD2 and the first bits after
       wake come 3 to 9 dB high.
     - serious
     - Sleep draw of at most 20 nA a supply at typical and slow_cold, the pass device's stated
       off-current at fast_hot, and a keeper, pull-down or data held off until the level is
       ready (plan).
     - Not built yet. The level bench's wake and sleep-current runs come with that block.
   * - R34
     - The plan left VDD2 off the die, which the pass device needs.
     - moderate
     - vdd2 and vdd2_pa each get a pad, bond and ESD pair, with new pins vdd2, vdd2_pa, att1
       and att0 (plan).
     - Not built yet. LVS of the core and the pads of stadua_tx come with the block.
   * - R35
     - Comparing VDD2's mean current with L_ch's also counts the reference string, so the
       settled check fails a settled level at low codes.
     - moderate
     - Check the bypass capacitor's mean current against L_ch's instead (plan).
     - Not built yet. The check comes with the benches that judge efficiency at each code.
   * - R36
     - Plan numbers against the stage: the load on the level is 2.45 to 3.04 kohm and up to
       106 uA, 33 nF falls in about 165 us, and drain efficiency at the lower codes would be
       about 30, 22 and 15% in the package.
     - minor
     - Numbers corrected in the plan.
     - Not built yet. The level bench and the cw runs by code come with the block.
   * - S1
     - Fast transistors at 85 C with VDD1 at 0.9 V, VDD2 at 0.2375 V and low capacitance, a
       crossing that no locked corner covers, could bring global efficiency under 10%.
     - serious
     - The case is a corner of crossings/stadua_crossings.toml (fast_hot_high_res), where every
       locked row and every row of our own applies.
     - make crossings, below: 14.58% global efficiency in the package.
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
29.58 pJ at typical over 64 pseudo-random bits in the package with the bonds coupled
(runs/figures/coupled/model.txt; 28.71 pJ without the package), and 46.20 pJ at fast_hot,
where the row does not apply. It estimated about 12 minutes of CI on 8
cores. The model bench has since added its fit, a comparison with the transistors and its
planted fault at three corners each, and with the package ``.ci/run`` on a clean clone of
commit b26fe20 took 2804 s. R31 brought it back within its budget.

Crossings
---------

``make crossings`` was run once on the stage in its package, on the circuits and layout of
commit f450559, outside CI; its thirty commands ran three at a time. It runs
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
   * - fast_hot_low_supply: ff, 85 C, VDD1 0.75 V, VDD2 0.2625 V, res bcs, cap wcs
     - -19.4
     - 42.26
     - 19.93
     - -40.07, -40.5, -45.51
     - 41.07
     - 177.8
     - every row met
   * - slow_hot: ss, 85 C, VDD1 0.75 V, VDD2 0.2375 V, res wcs, cap bcs
     - -20.49
     - 44.31
     - 19.55
     - -41.36, -51.92, -57.58
     - 40.6
     - 257.1
     - every row met
   * - typical_cold_high_cap: tt, -20 C, VDD1 0.75 V, VDD2 0.2375 V, cap wcs
     - -20.51
     - 43.63
     - 19.23
     - -40.2, -42.03, -48.76
     - 41.27
     - 311.1
     - every row met
   * - fast_cold: ff, -20 C, VDD1 0.9 V, VDD2 0.2625 V, res bcs, cap wcs
     - -19.16
     - 43.46
     - 16.89
     - -39.88, -40.03, -43.23
     - 40.29
     - 234.9
     - every row met
   * - slow_cold_low_res: ss, -20 C, VDD1 0.75 V, VDD2 0.2375 V, res bcs, cap bcs
     - -20.61
     - 43.79
     - 19.27
     - -41.13, -51.76, -55.52
     - 41.24
     - 247.6
     - every row met
   * - fast_hot_high_res (S1): ff, 85 C, VDD1 0.9 V, VDD2 0.2375 V, res wcs, cap bcs
     - -19.84
     - 46.6
     - 14.58
     - -41.1, -49.7, -45.41
     - 40.4
     - 260.3
     - every row met
   * - fast_hot_low_cap_high_vdd2: ff, 85 C, VDD1 0.9 V, VDD2 0.2625 V, res bcs, cap bcs
     - -18.98
     - 46.66
     - 16.59
     - -41.07, -49.74, -45.87
     - 40.31
     - 158.7
     - every row met
   * - sf_cold_low_supply: sf, -20 C, VDD1 0.75 V, VDD2 0.2375 V, res wcs, cap wcs
     - -20.62
     - 43.36
     - 19.06
     - -40.24, -42.43, -48.12
     - 40.85
     - 377.8
     - every row met
   * - fs_cold_low_supply: fs, -20 C, VDD1 0.75 V, VDD2 0.2375 V, res wcs, cap wcs
     - -20.42
     - 43.89
     - 19.38
     - -40.16, -41.77, -49.39
     - 41.67
     - 390.5
     - every row met
   * - slow_cold_high_supply: ss, -20 C, VDD1 0.9 V, VDD2 0.2375 V, res wcs, cap wcs
     - -20.26
     - 44.84
     - 16.35
     - -39.98, -41.49, -46.93
     - 39.81
     - 396.8
     - every row met

The network rows hold at every crossing: network.h2_rel_db -36.29 dB and network.h3_rel_db
-34.42 dB at worst. Only the stretch row of global efficiency (18%) is printed as missed at the
fast crossings and at slow_cold_high_supply, and it applies at typical only. The output power
comes closest to its top edge at fast_hot_low_cap_high_vdd2 (1.02 dB) and to its bottom edge at
sf_cold_low_supply (1.38 dB). At the three crossings of R20 the gate duty is 39.81 to
41.67%. Drain efficiency is at least 42.26% over the ten (fast_hot_low_supply).
