# Readout phase law

The readout adds its own phase to the sensor's. Its trend with temperature is the law P(T), which the
charge bench's `readout_phase_deviation_mdeg` and the datasheet take from `scripts/readout_law.txt`. It is set
from three nominal charge runs at tt and at -40, 25 and 125 C, as the quadratic through their phases:

    P(T) = 8.973 - 0.1884 T + 0.001461 T^2 mdeg, T in C

| Temperature (C) | Readout phase (mdeg) | In kelvin at 0.132 deg/K |
|---|---|---|
| -40 | 18.8 | 0.143 |
| 25 | 5.2 | 0.039 |
| 125 | 8.2 | 0.062 |

Each phase is the charge run's steady-state mean against the analytic mean at the run's temperature,
through the analytic mean's slope per degree of extra lag (an extra lag of n times the phase on harmonic n).
A positive phase is a lag. The figures include the bench sensor's own departure from the law, 30.5, 12.3
and 8.8 mdeg at -40, 25 and 125 C with an ideal heater and ideal demodulation (tests/test_charge_startup.py
prints them).

The record was made with `make readout-law`, which runs

    signoff sim signoff/tdsense.toml charge --corner tt --samples 0 --at temp=-40,25,125 -j 2 --out build/readout_law

on commit 493e4a8 and took 538 CPU seconds for the three runs. Run it again whenever the
readout's circuit changes, and commit both files.
