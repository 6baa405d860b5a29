"""Charge run at the bench's tolerances against one at reltol 1e-4"""

import os
import subprocess
import sys
from pathlib import Path

import accuracy_check
import charge_post
import waveform

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "charge_precision"
RECORD = ROOT / "doc" / "charge_precision.md"
BENCHES = ("charge", "charge_fine")
TEMP_C = 25.0
THRESHOLD = 0.6
SHOWN = [("step0_mv", "Reference step, phi0 (mV)", 3), ("step1_mv", "Reference step, phi1 (mV)", 3),
         ("offset_step_mv", "Offset step, heater running (mV)", 4),
         ("offset_step_off_mv", "Offset step, heater off (mV)", 4), ("charge_mu", "Mean", 6),
         ("offset_shift", "Offset shift, heater running", 6), ("offset_shift_off", "Offset shift, heater off", 6),
         ("readout_phase_mdeg", "Readout phase (mdeg)", 1)]


def record_text(found, seconds, command, commit):
    rows = []
    for name, label, digits in SHOWN:
        bench, fine = found["charge"][name], found["charge_fine"][name]
        rows.append(f"| {label} | {bench:.{digits}f} | {fine:.{digits}f} | {bench - fine:+.{digits}f} |")
    rows.append(f"| CPU time (s) | {seconds['charge']:.0f} | {seconds['charge_fine']:.0f} | |")
    table = "\n".join(rows)
    return f"""# Charge bench precision

The charge bench runs at reltol 1e-3 and xtrtol 1. This record holds one nominal run at tt at those
tolerances against one at reltol 1e-4, the rest of the deck unchanged.

| Figure | reltol 1e-3 | reltol 1e-4 | Difference |
|---|---|---|---|
{table}

The runs were made with `make charge-precision` on commit {commit}, both at once, with

    {command}

and the same for the bench charge_fine, a copy of the deck at reltol 1e-4. The CPU times are those of each
`signoff sim`, from os.wait4.
"""


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    deck = WORK / "charge_fine.spice"
    deck.write_text(accuracy_check.fine_deck((ROOT / "benches" / "charge.spice").read_text()))
    config = WORK / "precision.toml"
    config.write_text('include = "signoff/tdsense.toml"\n\n[[bench]]\nname = "charge_fine"\n'
                      f'deck = "{deck.relative_to(ROOT)}"\nminutes = 60\n')

    # Start both runs, each in its own folder; os.wait4 gives each its own CPU time
    started, commands = {}, {}
    for bench in BENCHES:
        out = WORK / bench
        command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", "tt", "--samples", "0",
                   "--out", str(out.relative_to(ROOT))]
        commands[bench] = " ".join(command)
        print("running " + commands[bench], flush=True)
        started[subprocess.Popen(command, cwd=ROOT).pid] = bench
    seconds, failed = {}, []
    while started:
        pid, status, usage = os.wait4(-1, 0)
        if pid in started:
            bench = started.pop(pid)
            seconds[bench] = usage.ru_utime + usage.ru_stime
            print(f"{bench}: {seconds[bench]:.0f} CPU seconds", flush=True)
            if os.waitstatus_to_exitcode(status) != 0:
                failed.append(bench)
    if failed:
        print(f"charge_precision: signoff sim failed for {', '.join(failed)}", file=sys.stderr)
        return 1

    # Read both runs through the charge bench's own figures
    law = charge_post.read_law()
    found = {}
    for bench in BENCHES:
        table = waveform.read_table(WORK / bench / "spec" / bench / "tt" / "charge.txt", charge_post.COLUMNS)
        found[bench] = charge_post.figures(table, THRESHOLD, TEMP_C, law)
        for name, value in found[bench].items():
            print(f"{bench}: {name} = {value:.6g}")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    RECORD.write_text(record_text(found, seconds, commands["charge"], commit))
    print(f"wrote {RECORD}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
