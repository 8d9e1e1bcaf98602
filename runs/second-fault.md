# Second planted circuit fault: output power

Record of the search for a slip in one block of the core that moves the output power of the
extracted stage outside -22 to -18 dBm while the stage still sends a settled carrier. Each
slip changes the schematic and the layout table alike. Every figure is from
`signoff sim signoff/stadua.toml cw --corner CORNER --samples 0 --out build/signoff/OUT`,
with OUT given in the line. Candidates A to D were first run at typical from scratch copies of
the tree with only the slip applied, which were not kept. The kept slip was then run at the
three corners in the tree with tests/faults/oversized_dc_block.patch applied after `make layout`,
and `signoff extract signoff/stadua_core.toml stadua_core` matched the patched schematic.

| Slip | Runs (OUT) | typical pout | slow_cold pout | fast_hot pout | Outcome |
|---|---|---|---|---|---|
| none, tree as committed | base_cw_typical | -18.98 dBm, DE 49.9%, duty 41.9% | not run | not run | reference |
| A: XCDC at XCT's side, 13.44 um (0.27 pF) | A_typ, scratch copy | -22.21 dBm, DE 11.8% | not run | not run | dropped: 0.21 dB outside at typical, and drain efficiency falls too, as with the driver fault |
| B: XC1 at 3.704 um, a slipped decimal point | B_typ, scratch copy | no value | not run | not run | dropped: the smaller plate pulls XC2A over the Metal5 strap from XC1 to XCPAD, and extraction stops on vss shorted to h2 |
| C: XCH3A and XCH3B at XC2A's side, 32.02 um | C_typ, scratch copy | -22.88 dBm, DE 35.5%, H3 -30.4 dBc | not run | not run | dropped: 0.88 dB outside at typical, and H3 comes within 0.4 dB of its row |
| D: XCDC at XC2A's side, 32.02 um (1.55 pF) | D_typ, scratch copy | -13.92 dBm | not run | not run | kept, run in the tree below |
| D, tests/faults/oversized_dc_block.patch | fault_cw_typical, fault_cw_slow_cold, fault_cw_fast_hot | -13.92 dBm, DE 47.5%, duty 41.9% | -16.97 dBm, DE 33.1%, duty 42.1% | -13.18 dBm, DE 49.2%, duty 40.6% | kept |

D puts the output power 4.08, 1.03 and 4.82 dB above the window at typical, slow_cold and
fast_hot, and misses no other row of the cw bench at those corners. Supply power while on is
114.9 uW at typical, under its 150 uW row. The output settles (settle_db at most 0.0006 dB)
and the gate duty stays inside 35 to 45%. The larger series arm lowers the step-up of the
high-pass section, so the drain sees 401.6 ohm at -12.3 degrees at f0 on the network bench at
typical (`--out build/signoff/fault_network_typical`). Without the slip the README's table
gives 1657 ohm at +23.4 degrees there (not rerun).

With the model bench in place, the kept slip was run once more at slow_cold, the corner of
least margin, on the model bench in a worktree with the patch applied after
`make layout model`: `signoff sim signoff/stadua.toml model --corner slow_cold --samples 0
--out build/signoff/fault_model_slow_cold`. The fit followed the faulty stage (-16.97 dBm at
its centre, against -20.25 dBm without the slip), and the model printed model.pout_dbm =
-17.11 dBm, 0.89 dB above its row, so model_output_power fails there. Its current still
agreed with the transistors within 1.22%. typical and fast_hot were not run on the model bench
with the slip; their cw figures above are 4.1 and 4.8 dB outside the window.
