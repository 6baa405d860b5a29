"""Conversion at the bench's tolerances against one at tight tolerances"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import waveform
from conversion_post import strobe_values

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "accuracy"
VOLT_LIMIT = 1e-3
COLUMNS = ["v(bs)", "v(cmp_clk)", "v(int_rst)", "v(xdut.outp)", "v(xdut.outn)"]


def compare(bench, fine):
    """Decisions that differ, and the largest difference of the strobe voltages, between two runs."""
    bits_a, volts_a = bench
    bits_b, volts_b = fine
    if len(bits_a) != len(bits_b):
        raise ValueError("the two runs hold different numbers of decisions")
    return int(np.sum(bits_a != bits_b)), float(np.max(np.abs(volts_a - volts_b)))


def fine_deck(text):
    """A bench deck with reltol = 1e-4, chgtol = 1e-13 and xtrtol = 1, its includes reaching back to benches/."""
    text, count = re.subn(r"^\.option reltol=1e-3 ", ".option reltol=1e-4 ", text, flags=re.M)
    text, second = re.subn(r"^set xtrtol=\d+$", "set xtrtol=1", text, flags=re.M)
    text, third = re.subn(r"^(\.option reltol=1e-4 .*)chgtol=\S+", r"\1chgtol=1e-13", text, flags=re.M)
    if count != 1 or second != 1 or third != 1:
        raise ValueError("the conversion deck's reltol, chgtol or xtrtol line was not found once")
    return re.sub(r"^\.include (?!/)(\S+)", lambda m: f".include ../../benches/{m.group(1)}", text, flags=re.M)


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    deck = WORK / "conversion_fine.spice"
    deck.write_text(fine_deck((ROOT / "benches" / "conversion.spice").read_text()))
    config = WORK / "accuracy.toml"
    config.write_text('include = "signoff/tdsense.toml"\n\n[[bench]]\nname = "conversion_fine"\n'
                      f'deck = "{deck.relative_to(ROOT)}"\nminutes = 600\n')
    # Both runs at once, each in its own folder; os.wait4 gives each its own CPU time
    started = {}
    for bench in ("conversion", "conversion_fine"):
        out = WORK / bench
        command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", "tt", "--samples", "0",
                   "--out", str(out.relative_to(ROOT))]
        print("running " + " ".join(command), flush=True)
        started[subprocess.Popen(command, cwd=ROOT).pid] = bench
    failed = []
    while started:
        pid, status, usage = os.wait4(-1, 0)
        if pid in started:
            bench = started.pop(pid)
            print(f"{bench}: {usage.ru_utime + usage.ru_stime:.0f} CPU seconds", flush=True)
            if os.waitstatus_to_exitcode(status) != 0:
                failed.append(bench)
    if failed:
        print(f"accuracy_check: signoff sim failed for {', '.join(failed)}", file=sys.stderr)
        return 1
    runs = {}
    for bench in ("conversion", "conversion_fine"):
        table = waveform.read_table(WORK / bench / "spec" / bench / "tt" / "conversion.txt", COLUMNS)
        runs[bench] = strobe_values(table, 0.6)
    differing, volts = compare(runs["conversion"], runs["conversion_fine"])
    print(f"decisions_differing = {differing}")
    print(f"strobe_voltage_difference_mv = {volts * 1000:.4g}")
    return 0 if differing == 0 and volts <= VOLT_LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
