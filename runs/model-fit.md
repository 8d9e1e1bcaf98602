# Fit of the behavioural model at the locked corners

model/fit.tcl runs seven cw decks on the extracted core about the corner's point: the centre, VDD1 at 0.96 and 1.04 of its value, VDD2 at 0.9 and 1.1, and the carrier at -12 and -8 dBm. Each run holds data high until 600 ns and lets it fall in 5 ns, so it gives the on state (32 periods before 600 ns), the ring-down and the off state (the last 8 periods before 770 ns). Each run takes 48 to 59 s of one ngspice thread, against 44 s for the cw bench. The figures below were made with a bench entry in signoff/stadua.toml that ran the script alone (`name = "fit"`, `command = "tclsh model/fit.tcl"`, `cell = ["stadua_core"]`), by `signoff sim signoff/stadua.toml fit --corner CORNER --samples 0 --out build/signoff/fit_CORNER`. The fit is meant to run inside the model bench, so that entry is not kept in the configuration. The printed tables and the model cards are kept in runs/model-fit/fit_CORNER.txt.

## Attempts at the ring-down

| Attempt | Ring-down time constant | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| 1 | 50% to 10% of the on amplitude, one-period windows | 1.929 to 1.944 ns | | | `signoff sim signoff/stadua.toml fit --corner typical --samples 0 --out build/signoff/fit_typical` |
| 2 | the same, the logarithm averaged over half a period (doc/failures/ring-down-window-ripple.rst) | 1.965 to 1.990 ns | 2.021 to 5.228 ns | 6.711 to 6.727 ns | the same at each corner, with `--out build/signoff/fit_CORNER` |
| 3 | 50% to 20% (doc/failures/ring-down-tail.rst), kept | 2.406 to 2.453 ns | 2.351 to 3.718 ns | 3.504 to 3.628 ns | the same at each corner, with `--out build/signoff/fit_CORNER` |

The other figures were the same in all three attempts.

## Centre point against the cw bench

| Corner | pout (dBm), fit / cw | VDD1 power (uW), fit / cw | VDD2 power (uW), fit / cw |
|---|---|---|---|
| typical | -18.98 / -18.98 | 29.57 / 29.57 | 25.37 / 25.37 |
| slow_cold | -20.25 / -20.25 | 25.10 / 25.10 | 20.15 / 20.15 |
| fast_hot | -19.06 / -19.06 | 43.98 / 43.98 | 26.87 / 26.87 |

The cw figures are those of runs/figures/extracted. At typical the cw bench was also rerun from this tree (`signoff sim signoff/stadua.toml cw --corner typical --samples 0 --out build/signoff/cw_typical`) and printed the same three figures.

## Fitted parameters

| Parameter | typical | slow_cold | fast_hot |
|---|---|---|---|
| a_on (mV) | 35.56 | 30.59 | 35.22 |
| a_on_dvdd1 (mV/V) | 10.88 | 33.34 | 2.26 |
| a_on_dvdd2 (mV/V) | 141.9 | 129.8 | 133.6 |
| a_on_dpin (mV/dB) | 0.143 | 0.211 | 0.189 |
| idd1_on (uA) | 36.96 | 33.39 | 48.94 |
| idd1_on_dvdd1 (uA/V) | 51.57 | 45.27 | 83.76 |
| idd2_on (uA) | 101.46 | 84.44 | 102.46 |
| idd2_on_dvdd2 (uA/V) | 399.9 | 365.0 | 376.5 |
| idd2_on_dpin (uA/dB) | 1.62 | 0.64 | 3.95 |
| idd1_off (uA) | 11.96 | 10.57 | 19.55 |
| idd2_off (nA) | 0.343 | 0.0043 | 24.88 |
| tau (ns) | 2.427 | 2.677 | 3.569 |

The output amplitude follows VDD2 at 0.13 to 0.14 V/V, close to a_on / VDD2 (0.142 V/V at typical), as a class-F stage should. The carrier's power moves it little: 2 dB more carrier gives 0.8 to 1.4% more amplitude.

## Residuals

The largest residual over the seven points, in percent of the centre value:

| Quantity | typical | slow_cold | fast_hot |
|---|---|---|---|
| a_on | 0.062 | 0.441 | -0.110 |
| idd1_on | -0.116 | 0.229 | -0.136 |
| idd2_on | 0.170 | 0.485 | 0.333 |
| idd1_off | 0.178 | -0.029 | 0.499 |
| idd2_off | 0.377 | -64.2 | 0.0023 |
| tau spread over the points | 1.9% | 51% | 3.5% |

In a star the two points of an axis have the same residual, and its distance from the centre's residual is that axis's curvature. Every quantity but idd2_off stays under 0.5% at every corner, so no term was added to the first-order fit. The most curved axes are VDD1 and the carrier at slow_cold, by 0.84 and 0.69 points on a_on and 0.93 and 0.75 points on idd2_on, while VDD2 is straight there.

With data low, VDD2 carries only the switch's leakage. At slow_cold this is 0.61 pA (nocarrier bench), but the fit reads 6.8 pA at the centre and -11 pA at VDD1 4% high, because the choke's ring-down current has not died out in the off window 145 ns after data falls. The off window ends where the run must end, so idd2_off at slow_cold holds that ring rather than the leakage. It is less than 1e-7 of idd2_on, and the fit does not fail on it. At typical the same effect makes idd2_off 0.342 nA against the nocarrier bench's 0.354 nA.

The time constant at slow_cold is 2.35 to 2.44 ns at five points, 3.01 ns with VDD1 4% high and 3.72 ns with the carrier 2 dB high, where the stage's envelope falls more slowly to 20%.
