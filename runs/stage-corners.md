# Whole stage at the corners: output power window

Record of the attempts to hold output power inside -22 to -18 dBm at slow_cold and fast_hot
with the drive chain and network joined. Each line is a cw run through `signoff sim` at the
three locked corners with `--samples 0`, from a scratch copy of the tree with only the change
named. The scratch copies were not kept; the chosen attempt is the tree as committed.

| Attempt | Change from the joined first cuts | slow_cold pout, duty | typical pout, duty | fast_hot pout, DE, duty |
|---|---|---|---|---|
| 0 | none (C_dc 1.10 pF, C_1 1.9 pF, driver 1.2/0.8 then 5/3 um) | -22.57 dBm, 41.4% | -19.56 dBm, 43.5% | -18.42 dBm, 33.7%, 43.0% |
| 1 | driver output stage 8/5 um | -24.50 dBm, 38.8% (gate reaches only 93% of VDD1) | -19.51 dBm, 43.8% | -18.41 dBm, 33.8%, 42.8% |
| 2 | first-stage NMOS 1.2 um, output PMOS 6.5 um | -21.17 dBm, 49.0% | -19.40 dBm, 47.1% | -18.36 dBm, 32.1%, 45.1% |
| 3 | C_1 2.3 pF | -22.57 dBm, 41.4% | -19.62 dBm, 43.5% | -18.54 dBm, 33.3%, 43.0% |
| B | C_1 2.3 pF, C_dc 1.14 pF, first NMOS 1.0 um, output PMOS 5.5 um | -21.32 dBm, 45.1% | -19.17 dBm, 45.3% | -18.11 dBm, 32.3%, 44.0% |
| C | C_1 2.3 pF, C_dc 1.14 pF, first NMOS 0.95 um | -21.61 dBm, 43.5% | -19.20 dBm, 44.6% | -18.12 dBm, 32.5%, 43.6% |
| D | C_1 2.7 pF, C_dc 1.12 pF, first NMOS 0.95 um | -21.77 dBm, 43.4% | -19.46 dBm, 44.5% | -18.44 dBm, 32.2%, 43.6% |
| E | C_1 2.7 pF, C_dc 1.14 pF, first NMOS 0.95 um | -21.62 dBm, 43.5% | -19.27 dBm, 44.6% | -18.24 dBm, 32.0%, 43.6% |

Attempt 0 missed the row at slow_cold by 0.57 dB. A stronger output stage (1) slowed its own
input at slow_cold. Widening the pulse (2) met the power rows but left the duty window. E was
kept: its margins are 0.38 dB at slow_cold and 0.24 dB at fast_hot, with the duty inside 35 to
45% at every corner. The spread of about 3.4 dB comes from VDD2 (0.9 dB), the capacitor corner
in the high-pass L-section (about 1.5 dB) and the shorter conduction at ss with VDD1 at 0.75 V.
