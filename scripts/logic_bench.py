"""Controller benches in Icarus: the self-checking bench around the model and the reset test"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import analytic

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "logic" / "tdsense_ctrl.sv"
MODEL = ROOT / "model" / "tdsense_model.sv"
LOGIC_BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
TEMPERATURES = {"mean_cold": -40, "mean_room": 25, "mean_hot": 125}
NOISE_SEED = 1

# Each run stops itself by simulated time within seconds, so this only catches a hung simulator
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def figure(log, name):
    """The single `name = integer` line of a log."""
    found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the run printed {len(found)} lines for {name}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} is not a count: {found[0]}")
    return int(found[0])


def failed_checks(log):
    """Failures of each check by name, from the bench's tally."""
    return {name: int(times) for name, times in
            re.findall(r"^check (\w+) failed (\d+) times$", log, re.MULTILINE)}


def compile_bench(image, sources):
    command = ["iverilog", "-g2012", "-o", str(image), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {image.name}:\n{done.stdout}{done.stderr}")


def simulate(image, plusargs=()):
    try:
        done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{image.name} ran past {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"vvp stopped with code {done.returncode} on {image.name}:\n{log}")
    if re.search(r"^(ERROR|FATAL)", log, re.MULTILINE):
        raise BenchError(f"{image.name} reported an error:\n{log}")
    return log


def run(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    work.mkdir(parents=True, exist_ok=True)

    # Analytic means for the bench
    plusargs = [f"+noise_seed={NOISE_SEED}"]
    for name, temp in TEMPERATURES.items():
        mean = analytic.bitstream_mean(temp)
        print(f"analytic mean at {temp} C: {mean:.4f}", flush=True)
        plusargs.append(f"+{name}={mean:.6f}")

    # Controller around the model
    print("compiling the controller bench", flush=True)
    image = work / "logic_tb.vvp"
    compile_bench(image, [LOGIC_BENCH, CONTROLLER, MODEL])
    print("running the controller bench", flush=True)
    log = simulate(image, plusargs)
    (work / "logic_tb.log").write_text(log)
    print(log, end="", flush=True)
    failures = figure(log, "failures")
    if figure(log, "checks") == 0:
        raise BenchError("the controller bench made no checks")
    if sum(failed_checks(log).values()) != failures:
        raise BenchError("the failures by name do not add up to the failure count")

    # Reset from unknown registers
    print("compiling the reset test", flush=True)
    image = work / "logic_reset_tb.vvp"
    compile_bench(image, [RESET_BENCH, CONTROLLER])
    print("running the reset test", flush=True)
    log = simulate(image)
    (work / "logic_reset_tb.log").write_text(log)
    print(log, end="", flush=True)
    unknown = figure(log, "unknown_outputs")
    if figure(log, "samples") == 0:
        raise BenchError("the reset test took no samples")
    return failures, unknown


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        failures, unknown = run(work)
    except (BenchError, OSError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
