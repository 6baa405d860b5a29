"""Extra phase lag of the lag bench"""

import math
import os
import sys
from pathlib import Path

import numpy as np

import waveform
from timing import HEATER_HZ

OUTPUT_LIMIT_V = 0.1


def held_output(point):
    """Differential integrator output in the operating point; the run fails if the DC term was not held."""
    output = point["v(xtds.outp)"] - point["v(xtds.outn)"]
    if abs(output) > OUTPUT_LIMIT_V:
        raise ValueError(f"the integrator output stands at {output:+.3f} V in the operating point, "
                         f"beyond {OUTPUT_LIMIT_V} V: its DC path does not hold the thermopile's DC term")
    return output


def extra_lag_mdeg(response):
    """Phase of the unloaded copy minus that of the loaded thermopile at 115 kHz, in mdeg, within +-180 deg."""
    frequency = response["frequency"]
    if len(frequency) != 1 or abs(frequency[0] - HEATER_HZ) > 1e-6 * HEATER_HZ:
        raise ValueError(f"the AC run is not a single point at {HEATER_HZ:g} Hz")
    loaded = response["v(etfp)"][0] - response["v(etfn)"][0]
    unloaded = response["v(reference_p)"][0] - response["v(reference_n)"][0]
    if loaded == 0 or unloaded == 0:
        raise ValueError("a thermopile has no signal at 115 kHz")
    return math.degrees(np.angle(unloaded / loaded)) * 1e3


def input_capacitance_ff(response):
    """Capacitance of etfp and etfn at 115 kHz, in fF: the imaginary part of each pin's current over its voltage."""
    omega = 2 * math.pi * response["frequency"][0]
    found = []
    for pin, current in (("v(etfp)", "i(vhold)"), ("v(etfn)", "i(vsense_n)")):
        voltage = response[pin][0]
        if voltage == 0:
            raise ValueError(f"{pin} has no signal at 115 kHz")
        found.append((response[current][0] / voltage).imag / omega * 1e15)
    return tuple(found)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        output = held_output(waveform.read_point(folder / "lag_op.raw", ["v(xtds.outp)", "v(xtds.outn)"]))
        response = waveform.read_ac(folder / "lag_ac.raw", ["v(etfp)", "v(etfn)", "v(reference_p)", "v(reference_n)",
                                                            "i(vhold)", "i(vsense_n)"])
        extra = extra_lag_mdeg(response)
        etfp_ff, etfn_ff = input_capacitance_ff(response)
    except ValueError as error:
        print(f"lag_post: {error}", file=sys.stderr)
        return 1
    print(f"lag_post: integrator output {output * 1e3:+.3f} mV in the operating point, "
          f"readout {'lags' if extra >= 0 else 'leads'} by {abs(extra):.3f} mdeg", file=sys.stderr)

    # a lead is as much an error as a lag
    print(f"extra_mdeg = {abs(extra):.4f}")
    print(f"etfp_ff = {etfp_ff:.2f}")
    print(f"etfn_ff = {etfn_ff:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
