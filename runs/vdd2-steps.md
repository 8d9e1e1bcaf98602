# Output power against VDD2 on the extracted core

Record of the cw bench at typical with VDD2 stepped from 0.15 to 0.35 V, as groundwork for an
output-power step that switches between VDD2 levels. `make steps` runs, two at a time,

    signoff sim signoff/stadua.toml cw --corner typical --samples 0 --at vdd2=LEVEL --out build/signoff/step.LEVEL

on the drawn core of this tree (circuits and layout as in runs/figures, comments aside), and
keeps each run's printed lines in runs/vdd2-steps/cw_typical_vdd2_LEVEL.txt. VDD1 stays at
0.8 V and the carrier at -10 dBm. The output power row (-22 to -18 dBm) is missed at 0.15, 0.30
and 0.35 V, as it must be away from the design's 0.25 V, so signoff exits 1 for those runs and
`make steps` judges each run by whether it printed its cw line instead.

Equation (1) of "2.1 Times Increase of Drain Efficiency by Dual Supply Voltage Scheme in 315MHz
Class-F Power Amplifier at Output Power of -20dBm" (Iguchi et al., section II) makes output power
proportional to VDD2 squared at a fixed transformer ratio. The column for it scales the 0.25 V
step by 20 log10(VDD2 / 0.25 V), because the stage's own ratio and losses are not in the equation.

| VDD2 (V) | Run | Output power (dBm) | Equation (1) (dBm) | Difference (dB) | Drain efficiency (%) | Global efficiency (%) | VDD1 power (uW) | VDD2 power (uW) | Model output power (dBm) | Model VDD1 power (uW) | Model VDD2 power (uW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | `--at vdd2=0.15` | -23.40 | -23.42 | +0.02 | 49.68 | 11.94 | 29.09 | 9.199 | -23.40 | 29.09 | 9.22 |
| 0.20 | `--at vdd2=0.20` | -20.91 | -20.92 | +0.01 | 49.81 | 17.79 | 29.33 | 16.29 | -20.91 | 29.33 | 16.29 |
| 0.25 | `--at vdd2=0.25` | -18.98 | -18.98 | 0.00 | 49.91 | 23.05 | 29.57 | 25.37 | -18.98 | 29.57 | 25.37 |
| 0.30 | `--at vdd2=0.30` | -17.40 | -17.40 | 0.00 | 49.98 | 27.49 | 29.81 | 36.43 | -17.40 | 29.80 | 36.44 |
| 0.35 | `--at vdd2=0.35` | -16.06 | -16.06 | 0.00 | 50.03 | 31.13 | 30.04 | 49.47 | -16.07 | 30.04 | 49.51 |

The model's columns come from the card that the model bench fitted at typical
(`signoff sim signoff/stadua.toml model --corner typical --samples 0 --out build/signoff/model_typical`,
printed lines in runs/vdd2-steps/model_typical.txt), evaluated with data held high at each
level by `tclsh model/steps.tcl build/signoff/model_typical/spec/model/typical 0.8 0.15 0.20 0.25 0.30 0.35`
(runs/vdd2-steps/model_typical_steps.txt). The fit spans only 0.225 to 0.275 V, so the outer
levels are extrapolated along the fitted VDD2 slopes. `make steps` makes the same two steps under
build/signoff/step.model. The model's output power lies within 0.01 dB of the extracted stage
at every level, and its supply powers within 0.05 uW.

Output power follows VDD2 squared within 0.02 dB over the whole range, 7.3 dB in all. The
VDD2 power follows it too (its current rises from 61 to 141 uA in proportion to VDD2), so the
drain sees a fixed load and drain efficiency stays at 49.7 to 50.0%. VDD1 power barely moves
(29.1 to 30.0 uW), so global efficiency falls from 23.1% to 11.9% at 0.15 V and rises to 31.1%
at 0.35 V. The gate duty stays at 41.8 to 41.9%, the second and third harmonics within 0.15 dB of
their 0.25 V levels, and the drain at switch turn-on rises from 119 to 209 mV. The 0.25 V step repeats the
typical cw figures of runs/figures/extracted/cw_typical.txt exactly. doc/vdd2_steps.png plots
these figures (`make plots`).
