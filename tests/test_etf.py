"""Sensor bench model against the phase law"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import analytic

ROOT = Path(__file__).resolve().parents[1]
TEMPERATURES = (-40, 25, 125)
FREQUENCIES = (115e3, 345e3)
TOLERANCE_DEG = 0.5


def run_ac(folder, temperatures=TEMPERATURES, model=ROOT / "benches/etf.spice", outputs="etfp etfn"):
    """Phases of etfp - etfn in degrees, {(temp, frequency): phase}, from ngspice .ac runs."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib")
    if not models.exists():
        pytest.fail(f"{models} is missing")
    sweeps = "\n".join(f"set temp={temp}\nac lin 1 {freq:g} {freq:g}\nlet phase=vp(etfp,etfn)*180/pi\n"
                       f"echo phase_{temp}_{freq:g} = $&phase"
                       for temp in temperatures for freq in FREQUENCIES)
    deck = folder / "etf_ac.spice"
    deck.write_text(f"""* etf phase test
.lib {models} dio_tt
.include {model}
vheater hin 0 dc 0.6 ac 1
vnwell nwell 0 1.2
vmid mid 0 0.5
xetf hin 0 {outputs} mid nwell etf
.control
{sweeps}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    return parse_phases(done.stdout)


def parse_phases(text):
    """Every line that ngspice printed as phase_TEMP_FREQ = VALUE; any other form of such a line fails."""
    found = {}
    for line in re.findall(r"(?m)^phase_.*$", text):
        match = re.fullmatch(r"phase_(-?\d+)_(\d+) = (-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)", line.strip())
        if not match:
            raise ValueError(f"unreadable line from ngspice: {line!r}")
        found[(int(match[1]), float(match[2]))] = float(match[3])
    return found


def test_phase_follows_the_law(tmp_path):
    phases = run_ac(tmp_path)
    assert len(phases) == len(TEMPERATURES) * len(FREQUENCIES), "ngspice printed no phase for some runs"
    for (temp, freq), phase in sorted(phases.items()):
        law = -math.degrees(analytic.lag_rad(temp, freq))
        print(f"{temp:4d} C {freq / 1e3:5.0f} kHz: model {phase:8.3f} deg, law {law:8.3f} deg")
        assert phase == pytest.approx(law, abs=TOLERANCE_DEG)


PLANTED = {
    "diffusivity doubled": ("diffusivity=0.88e-4", "diffusivity=1.76e-4"),
    "line driven by a current": ("bdrive t0 0 v={kth*v(hin,hlo)*v(hin,hlo)/288}",
                                 "bdrive 0 t0 i={1e-6*kth*v(hin,hlo)*v(hin,hlo)/288}"),
}


@pytest.mark.parametrize("slip", sorted(PLANTED))
def test_law_check_catches_a_wrong_model(tmp_path, slip):
    print(f"a copy of the sensor model with its {slip} must leave the law by more than the tolerance")
    old, new = PLANTED[slip]
    text = (ROOT / "benches/etf.spice").read_text()
    assert text.count(old) == 1
    model = tmp_path / "etf.spice"
    model.write_text(text.replace(old, new))
    phases = run_ac(tmp_path, temperatures=(25,), model=model)
    assert len(phases) == len(FREQUENCIES)
    for (temp, freq), phase in sorted(phases.items()):
        law = -math.degrees(analytic.lag_rad(temp, freq))
        print(f"{temp:4d} C {freq / 1e3:5.0f} kHz: planted model {phase:8.3f} deg, law {law:8.3f} deg")
        if slip == "diffusivity doubled":
            assert phase == pytest.approx(law / math.sqrt(2), abs=TOLERANCE_DEG)
        else:
            # the first sections of the discrete line bring 45 deg down to about 43 and 42
            assert 40 < law - phase < 46
        assert abs(phase - law) > 10 * TOLERANCE_DEG


def test_law_check_catches_swapped_outputs(tmp_path):
    print("the thermopile read from etfn to etfp is 180 deg off the law")
    phases = run_ac(tmp_path, temperatures=(25,), outputs="etfn etfp")
    assert len(phases) == len(FREQUENCIES)
    for (temp, freq), phase in sorted(phases.items()):
        law = -math.degrees(analytic.lag_rad(temp, freq))
        assert phase == pytest.approx(law + 180, abs=TOLERANCE_DEG)


def test_garbled_output_fails():
    print("a garbled phase line must fail, and a missing one leaves the table short")
    with pytest.raises(ValueError):
        parse_phases("phase_25_115000 = nan?\n")
    assert parse_phases("Error: no such vector phase\n") == {}
