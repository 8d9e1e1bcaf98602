# Printed figures of the design at the locked corners

Each file is the output of one `signoff sim` command, one bench at one corner. The file's name
is BENCH_CORNER.txt; cwmm_CORNER.txt is cw with ten mismatch samples.

package/ holds the stage in its package (circuits/pad.spice), on the circuits and layout of
commit f450559: `signoff sim signoff/stadua.toml BENCH --corner CORNER --samples 0 --out
build/signoff/p_BENCH_CORNER`, the mismatch runs with `--samples 10 -j 2 --out
build/signoff/p_cwmm_CORNER`, model_CORNER.txt from the model bench with the fit's shunt option
(doc/failures/fit-operating-point.rst), core_CORNER.txt from `signoff sim
signoff/stadua_core.toml core` with the schematic's line below it, and pad.txt from
meas/pad.tcl (its head names the runs). rx_loop and blocks run on the leaf schematics. These are
the figures that the README and the datasheet give first.

The other folders hold the stage before the package, on the circuits and layout of commit
4287ae8 (layout 7 of runs/layout-core.md):

| Folder | Command |
|---|---|
| extracted/ | `signoff sim signoff/stadua.toml BENCH --corner CORNER --samples 0 --out build/signoff/e_BENCH_CORNER`; core_CORNER.txt from signoff/stadua_core.toml |
| schematic/ | the same with `--schematic` and `--out build/signoff/s_BENCH_CORNER` |
| both, cwmm | `signoff sim signoff/stadua.toml cw --corner CORNER --samples 10 -j 2`, with `--schematic` in schematic/ |
| model/ | `signoff sim signoff/stadua.toml model --corner CORNER --samples 0 --out build/signoff/model_CORNER`, at typical, slow_cold and fast_hot |

The extracted nocarrier files come from runs made after the nocarrier bench was given
`as_printed = ["idd2_ua"]`; before it, signoff read the figure as one that lacks its unit's
prefix and left the row unmeasured at typical and the slow corners. The rx_loop and blocks files
sit in schematic/ only, because those two benches run on the leaf schematics either way.

The model files come from the model bench of commit 5293939, on the same circuits and layout.
The typical run was made while the model still had a leakage parameter, a_off, that the fit
never set. It stood at zero, and commit c33632e removed it, so the figures are those of the
model as committed.
