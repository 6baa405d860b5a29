"""Loop gains and margins of the stability bench"""

import math
import os
import sys
from pathlib import Path

import numpy as np

import waveform

DC_FLATNESS_DB = 0.1

# common-mode loops: (figure, file of the drive at y, file of the drive at x, the two y nodes, the x node)
COMMON_MODE_LOOPS = [
    ("integrator_output_cm", "stability_output_cm", "stability_output_cm_control",
     ("v(outp)", "v(outn)"), "v(xint.cmfb)"),
    ("integrator_first_stage_cm", "stability_first_stage_cm", "stability_first_stage_cm_control",
     ("v(xint.ap)", "v(xint.an)"), "v(xint.cm1)"),
    ("transconductor_cm", "stability_transconductor_cm", "stability_transconductor_cm_control",
     ("v(core_op)", "v(core_on)"), "v(transconductor_cmfb)"),
]
DIFFERENTIAL_NODES = ["v(outp)", "v(outn)", "v(vgp)", "v(vgn)"]


def read(folder, name, nodes):
    return waveform.read_ac(Path(folder) / f"{name}.raw", list(nodes))


def same_frequencies(*runs):
    frequency = runs[0]["frequency"]
    for run in runs[1:]:
        if len(run["frequency"]) != len(frequency) or np.any(np.abs(run["frequency"] - frequency) > 1e-9 * frequency):
            raise ValueError("the two runs of a loop do not share their frequencies")
    return frequency


def integrator_two_port(drive_output, drive_input):
    """Admittances of the integrator's two-port, port a at outp, outn and port b at vgp, vgn.

    Each run injects +1 and -1 A, so the half-circuit impedances are half the differential voltages."""
    z_aa = (drive_output["v(outp)"] - drive_output["v(outn)"]) / 2
    z_ba = (drive_output["v(vgp)"] - drive_output["v(vgn)"]) / 2
    z_ab = (drive_input["v(outp)"] - drive_input["v(outn)"]) / 2
    z_bb = (drive_input["v(vgp)"] - drive_input["v(vgn)"]) / 2
    determinant = z_aa * z_bb - z_ab * z_ba
    if np.any(determinant == 0):
        raise ValueError("the integrator's two-port is singular")
    return z_bb / determinant, -z_ab / determinant, -z_ba / determinant, z_aa / determinant


def integrator_loop_gain(drive_output, drive_input):
    """Return ratio of the integrator's differential loop.

    The capacitor branch g = -Yba is the only path from a back to b. With ya = Yaa + Yba and
    yb = Ybb + Yba the admittances to ground, the amplifier's transadmittance is Yab - Yba and
    T = (Yab - Yba) / (ya + yb + ya yb / g)."""
    y_aa, y_ab, y_ba, y_bb = integrator_two_port(drive_output, drive_input)
    y_a, y_b, branch = y_aa + y_ba, y_bb + y_ba, -y_ba
    return (y_ab - y_ba) / (y_a + y_b + y_a * y_b / branch)


def integrator_dc_gain_db(drive_output, drive_input):
    """Gain from vgp - vgn to outp - outn with the capacitor branch taken out, at the lowest frequency."""
    y_aa, y_ab, y_ba, _ = integrator_two_port(drive_output, drive_input)
    gain_db = 20 * np.log10(np.abs((y_ab - y_ba) / (y_aa + y_ba)))
    if len(gain_db) < 2 or abs(gain_db[0] - gain_db[1]) > DC_FLATNESS_DB:
        raise ValueError("the integrator's gain is not flat at the lowest frequencies of the run")
    return float(gain_db[0])


def common_mode_loop_gain(drive_y, drive_x, y_nodes, x_node):
    """T = -Zxy Zyx / (Zxx Zyy), the return ratio at a cut in x. The y run injects 1 A on each of
    the two y nodes, the x run 1 A on x."""
    z_yy = (drive_y[y_nodes[0]] + drive_y[y_nodes[1]]) / 2 / 2
    z_xy = drive_y[x_node] / 2
    z_yx = (drive_x[y_nodes[0]] + drive_x[y_nodes[1]]) / 2
    z_xx = drive_x[x_node]
    if np.any(z_xx * z_yy == 0):
        raise ValueError(f"the loop at {x_node} has a zero self-impedance")
    return -z_xy * z_yx / (z_xx * z_yy)


def margins(frequency, loop_gain):
    """(smallest phase margin in deg over every unity crossing, frequency of the first falling crossing)."""
    magnitude_db = 20 * np.log10(np.abs(loop_gain))

    # unwrap the margin from the first point, where every loop gain is well above one
    margin = 180 + np.degrees(np.unwrap(np.angle(loop_gain)))
    margin -= 360 * math.floor((margin[0] - 180) / 360 + 0.5)

    # interpolate the margin at each crossing of 0 dB
    before, after = magnitude_db[:-1], magnitude_db[1:]
    crossing = np.nonzero((before * after <= 0) & (before != after))[0]
    if len(crossing) == 0:
        raise ValueError("the loop gain never crosses 0 dB in the run")
    share = before[crossing] / (before[crossing] - after[crossing])
    at_crossing = margin[crossing] + (margin[crossing + 1] - margin[crossing]) * share
    falling = crossing[before[crossing] > after[crossing]]
    first_fall = falling[0] if len(falling) else crossing[0]
    share = before[first_fall] / (before[first_fall] - after[first_fall])
    unity = 10 ** (np.log10(frequency[first_fall]) + share * np.log10(frequency[first_fall + 1] / frequency[first_fall]))
    return float(np.min(at_crossing)), float(unity)


def figures(folder):
    """Every figure of the stability bench from the raw files in folder."""
    found = {}

    # integrator differential loop and its DC gain
    output = read(folder, "stability_output_dm", DIFFERENTIAL_NODES)
    vg = read(folder, "stability_input_dm", DIFFERENTIAL_NODES)
    frequency = same_frequencies(output, vg)
    found["integrator_deg"], found["integrator_ugf_hz"] = margins(frequency, integrator_loop_gain(output, vg))
    output = read(folder, "stability_output_dm_dc", DIFFERENTIAL_NODES)
    vg = read(folder, "stability_input_dm_dc", DIFFERENTIAL_NODES)
    same_frequencies(output, vg)
    found["integrator_dc_gain_db"] = integrator_dc_gain_db(output, vg)

    # common-mode loops
    for name, y_file, x_file, y_nodes, x_node in COMMON_MODE_LOOPS:
        drive_y = read(folder, y_file, [*y_nodes, x_node])
        drive_x = read(folder, x_file, [*y_nodes, x_node])
        frequency = same_frequencies(drive_y, drive_x)
        loop_gain = common_mode_loop_gain(drive_y, drive_x, y_nodes, x_node)
        found[f"{name}_deg"], found[f"{name}_ugf_hz"] = margins(frequency, loop_gain)

    # hold the weaker of the two integrator common-mode loops to the row
    found["integrator_cm_deg"] = min(found["integrator_output_cm_deg"], found["integrator_first_stage_cm_deg"])
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"stability_post: reading the loop runs in {folder}", file=sys.stderr)
    try:
        found = figures(folder)
    except ValueError as error:
        print(f"stability_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
