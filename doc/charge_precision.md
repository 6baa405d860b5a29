# Charge bench precision

The charge bench runs at reltol 1e-3 and xtrtol 1. This record holds one nominal run at tt at those
tolerances against one at reltol 1e-4, the rest of the deck unchanged.

| Figure | reltol 1e-3 | reltol 1e-4 | Difference |
|---|---|---|---|
| Reference step, phi0 (mV) | -78.413 | -78.467 | +0.054 |
| Reference step, phi1 (mV) | 75.585 | 75.646 | -0.061 |
| Offset step, heater running (mV) | -0.1381 | -0.1460 | +0.0079 |
| Offset step, heater off (mV) | -0.1394 | -0.1460 | +0.0067 |
| Mean | 0.509182 | 0.509152 | +0.000029 |
| Offset shift, heater running | 0.000897 | 0.000947 | -0.000050 |
| Offset shift, heater off | 0.000905 | 0.000947 | -0.000043 |
| Readout phase (mdeg) | 33.3 | 32.0 | +1.3 |
| CPU time (s) | 148 | 264 | |

The runs were made with `make charge-precision` on commit aee8449, both at once, with

    signoff sim build/charge_precision/precision.toml charge --corner tt --samples 0 --out build/charge_precision/charge

and the same for the bench charge_fine, a copy of the deck at reltol 1e-4. The CPU times are those of each
`signoff sim`, from os.wait4.
