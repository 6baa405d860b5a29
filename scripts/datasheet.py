"""Tables and plots of the datasheet"""

import argparse
import math
import sys
from pathlib import Path

import analytic
import charge_post
import datasheet_plots as plots
import datasheet_read as read

ROOT = Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.md"
SPEC = ROOT / "build" / "signoff" / "tdsense" / "spec"
LAG_SWEEPS = {"extracted": ROOT / "build" / "datasheet" / "extracted" / "spec" / "lag_sweep" / "tt",
              "schematic": ROOT / "build" / "datasheet" / "schematic" / "spec" / "lag_sweep" / "tt"}
LINEARITY = ROOT / "build" / "model" / "linearity.csv"
LIMITS = ROOT / "signoff" / "tdsense.limits.toml"
CONFIG = ROOT / "signoff" / "tdsense.toml"
PENDING = ROOT / "signoff" / "pending"
HEADROOM = ROOT / "doc" / "headroom.md"
CROSSED = ROOT / "doc" / "crossed.md"
LAYOUT = ROOT / "doc" / "core_layout.png"
HEADROOM_MV = 50
MARKS = {"schematic": "S", "extracted": "E", "model": "M"}

# signoff names the netlist of the blocks that a command bench lists, so the model's and the controller's
# figures are marked by their bench: the model bench compares the model with the transistors, the logic bench
# runs the controller around the model, and the flow bench times the controller's routed layout
BENCH_MARKS = {"model": "M", "logic": "M", "flow": "L"}
LAG_COMMAND = "signoff sim benches/datasheet.toml lag_sweep --corner tt"
WAKE_FIGURES = [
    ("wake_us", "Wake-up time, pd falling to a settled bias and a released integrator, the later wake", "us"),
    ("wake_long_us", "Wake-up from the power-down operating point", "us"),
    ("wake_short_us", "Wake-up after 18 us of sleep", "us"),
    ("reset_us", "int_rst held after pd falls", "us"),
    ("bias_us", "Bias settled within 2 mV, after pd falls", "us"),
    ("integrator_us", "Integrator settled, after pd falls", "us"),
    ("pd_ua", "Power-down current, vdd and vddh", "uA"),
    ("awake_ua", "Readout current in the period before pd rises", "uA"),
    ("iref_pd_v", "iref pin voltage in power-down", "V"),
]
MODEL_FIGURES = [
    ("model_ones", "Ones in 64 periods, model", ""),
    ("transistor_ones", "Ones in 64 periods, transistors", ""),
    ("agreement", "Agreement of the two means", ""),
    ("strobe_difference_mv", "Largest difference of outp - outn at the 64 strobes", "mV"),
    ("charge_mu", "Mean of the charge run, steady state", ""),
    ("gm_us", "Folded transconductance at 115 kHz", "uS"),
    ("gm_lag_mdeg", "Its phase lag", "mdeg"),
    ("fitted_fundamental_mvpp", "Fitted thermopile fundamental", "mVpp"),
    ("fitted_extra_lag_mdeg", "Fitted extra lag", "mdeg"),
    ("c_int_pf", "Integrating capacitor", "pF"),
    ("int_gain_db", "Integrator DC gain", "dB"),
    ("int_swing_v", "Integrator differential swing limit", "V"),
    ("int_offset_pa", "Integrator error current swapped by int_chop", "pA"),
    ("comparator_offset_low_mv", "Comparator offset, lower bound (last input that read 0)", "mV"),
    ("comparator_offset_high_mv", "Comparator offset, upper bound (first input that read 1)", "mV"),
    ("vn_nv", "Readout noise, estimate from .noise", "nV/rtHz"),
    ("etf_nv", "Thermopile noise", "nV/rtHz"),
    ("phase_res_mdeg", "Phase resolution in 60 ms, rms of 16 seeds", "mdeg"),
    ("speed_ratio", "Transistor CPU time a period over the model's", ""),
    ("transistor_cpu_s", "CPU time of the transistor conversion", "s"),
]
ELECTRICAL_FIGURES = [
    ("conversion", "iref_v", "iref pin voltage while converting, the reference's compliance", "V"),
    ("wake", "iref_pd_v", "iref pin voltage in power-down", "V"),
    ("heater", "on_current_ma", "Heater current while on, 288 Ohm heater", "mA"),
    ("lag", "etfp_ff", "etfp capacitance at 115 kHz", "fF"),
    ("lag", "etfn_ff", "etfn capacitance at 115 kHz", "fF"),
    ("conversion", "bs_delay_ns", "bs valid after cmp_clk rises, longest of the conversion", "ns"),
    ("conversion", "idd_ua", "Readout current, heater excluded", "uA"),
]
CONTROLLER_FIGURES = [
    ("failures", "Failed checks of the controller bench around the model", ""),
    ("unknown_outputs", "Output bits X or Z after reset, RTL", ""),
    ("setup_slack_slow_ns", "Setup slack, slow corner (1.08 V, 125 C), 5% derate", "ns"),
    ("setup_slack_fast_ns", "Setup slack, fast corner (1.32 V, -40 C), 5% derate", "ns"),
    ("hold_slack_slow_ns", "Hold slack, slow corner", "ns"),
    ("hold_slack_fast_ns", "Hold slack, fast corner", "ns"),
    ("route_violations", "Violations after detailed routing", ""),
    ("cells", "Standard cells", ""),
    ("area_um2", "Standard-cell area", "um2"),
    ("netlist_unknown_outputs", "Output bits X or Z after reset, routed netlist", ""),
]
BENCH_OF = {"logic": ("failures", "unknown_outputs"),
            "flow": tuple(name for name, _, _ in CONTROLLER_FIGURES if name not in ("failures", "unknown_outputs"))}
TYPICAL = "tt"
SENSITIVITY_DEG_PER_K = 0.132
MEAN_PER_DEG = 0.0222
OFFSET_CORNERS = ["tt", "ss_hot"]
SAMPLES = 5
PHASE_FIGURES = ["readout_phase_mdeg", "readout_phase_deviation_mdeg"]
OFFSET_FIGURES = ["offset_shift", "offset_shift_off"]
LAW_TEMPERATURES = [-40, 0, 25, 50, 85, 125]
ANALYTIC_TEMPERATURES = [-40, -20, 0, 25, 50, 85, 105, 125]


def fmt(value):
    return f"{value:.4g}"


def worst(values, minimum, maximum):
    """The value nearest its bound: the smallest under a min, the largest under a max."""
    if not values:
        raise ValueError("no values to pick from")
    if minimum is not None and maximum is None:
        return min(values)
    if maximum is not None and minimum is None:
        return max(values)
    raise ValueError("a row needs exactly one of min and max")


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if spec.get("min") is not None:
        return f"at least {fmt(spec['min'])}{unit}"
    return f"at most {fmt(spec['max'])}{unit}"


def missed(value, spec):
    return ((spec.get("min") is not None and value < spec["min"])
            or (spec.get("max") is not None and value > spec["max"]))


def results_table(specs, values, corners, pending):
    """Markdown rows: every row's worst value at every corner, marked by its netlist, misses in bold."""
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Run |", "|---|---|" + "---|" * len(corners) + "---|"]
    for spec in specs:
        name = spec["name"]
        records = [value for value in values if value.row == name]
        judged = spec.get("corners", [TYPICAL] if spec.get("samples") else list(corners))
        bench = spec["figure"].split(".")[0]
        if not records and name not in pending and not spec.get("stretch"):
            raise ValueError(f"row {name} has no value and is not on the pending list")
        cells = []
        for corner in corners:
            found = [value for value in records if value.corner == corner]
            if corner not in judged:
                cells.append("not judged")
            elif not records:
                cells.append("pending" if name in pending else "not run")
            elif not found:
                raise ValueError(f"row {name} has no value at {corner}")
            else:
                value = worst([record.value for record in found], spec.get("min"), spec.get("max"))
                marks = BENCH_MARKS.get(bench) or "".join(sorted({MARKS[record.netlist] for record in found}))
                text = fmt(value)
                cells.append(f"**{text}** ({marks})" if missed(value, spec) else f"{text} ({marks})")
        run = f"{bench} bench, not built yet" if not records else f"{bench} bench, `make test`"
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(cells) + f" | {run} |")
    return lines


def analytic_table(temperatures=ANALYTIC_TEMPERATURES, step=0.5):
    """Markdown rows of the analytic mean and its slope per kelvin at a few temperatures."""
    lines = ["| Temperature (C) | Analytic mean | Slope (1/K) |", "|---|---|---|"]
    for temp in temperatures:
        slope = (analytic.bitstream_mean(temp + step) - analytic.bitstream_mean(temp - step)) / (2 * step)
        lines.append(f"| {fmt(temp)} | {analytic.bitstream_mean(temp):.4f} | {slope:.5f} |")
    return lines


def kelvin(mdeg):
    """Temperature error in K of a phase error in mdeg, at the sensor's sensitivity."""
    return mdeg / 1000 / SENSITIVITY_DEG_PER_K


def shift_mdeg(shift):
    """Phase in mdeg of a shift of the bitstream mean."""
    return shift / MEAN_PER_DEG * 1000


def law_table(law, temperatures=LAW_TEMPERATURES):
    """Markdown rows of the sensor's lag, the readout's phase law and the mean with and without it."""
    lines = ["| Temperature (C) | Sensor lag a (deg) | Readout phase P (mdeg) | Mean, sensor alone | Mean with P |",
             "|---|---|---|---|---|"]
    for temp in temperatures:
        phase = charge_post.law_mdeg(law, temp)
        lines.append(f"| {fmt(temp)} | {math.degrees(analytic.lag_rad(temp)):.3f} | {phase:.1f} | "
                     f"{analytic.bitstream_mean(temp):.5f} | {analytic.bitstream_mean(temp, extra_lag_deg=phase / 1000):.5f} |")
    return lines


def phase_table(figures, corners, law):
    """Markdown rows of the readout's phase at each corner and its distance from the law; figures is
    {corner: {name: value}} of the charge bench's nominal runs."""
    lines = ["| Corner | Readout phase (mdeg) | In K | P(T) (mdeg) | Distance from P (mdeg) | In K |",
             "|---|---|---|---|---|---|"]
    for corner, temp in corners.items():
        phase = figures[corner]["readout_phase_mdeg"]
        distance = figures[corner]["readout_phase_deviation_mdeg"]
        expected = charge_post.law_mdeg(law, temp)
        if abs(distance - abs(phase - expected)) > 0.05:
            raise ValueError(f"the charge run at {corner} was judged against another law than {charge_post.LAW.name}")
        lines.append(f"| {corner} ({fmt(temp)} C) | {phase:.1f} | {kelvin(phase):.3f} | {expected:.1f} | "
                     f"{distance:.1f} | {kelvin(distance):.3f} |")
    return lines


def offset_table(figures, corners):
    """Markdown rows of each sample's offset shift with the heater running and off, as a mean, a phase and a
    temperature; figures is {corner: {sample: {name: value}}}."""
    lines = ["| Corner | Sample | Running: shift | mdeg | K | Off: shift | mdeg | K |", "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for sample, found in sorted(figures[corner].items()):
            cells = []
            for name in OFFSET_FIGURES:
                shift = found[name]
                cells += [f"{shift:.5f}", f"{shift_mdeg(shift):.1f}", f"{kelvin(shift_mdeg(shift)):.3f}"]
            lines.append(f"| {corner} ({fmt(corners[corner])} C) | {sample} | " + " | ".join(cells) + " |")
    return lines


def sample_figures(spec_folder, bench, corners, names, samples=SAMPLES):
    """{corner: {sample: {name: value}}} from the post.log of each mismatch sample's run."""
    return {corner: {k: read.read_figures(Path(spec_folder) / bench / f"{corner}_sample_{k}" / "post.log", names)
                     for k in range(1, samples + 1)} for corner in corners}


def figure_table(figures, corners, rows):
    """Markdown rows of a bench's figures at each corner; figures is {corner: {name: value}}."""
    lines = ["| Figure | Unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name, about, unit in rows:
        lines.append(f"| {about} | {unit} | " + " | ".join(fmt(figures[corner][name]) for corner in corners) + " |")
    return lines


def electrical_figures(spec_folder, corners, rows=ELECTRICAL_FIGURES):
    """{corner: {bench.name: value}} of the electrical table, each from its own bench's post.log."""
    found = {corner: {} for corner in corners}
    for bench in sorted({bench for bench, _, _, _ in rows}):
        names = [name for owner, name, _, _ in rows if owner == bench]
        for corner, figures in corner_figures(spec_folder, bench, corners, names).items():
            found[corner].update({f"{bench}.{name}": value for name, value in figures.items()})
    return found


def headroom_table(header, rows, signoff_corners):
    """Markdown rows: each device's margin at the sign-off corners and its least at the crossings."""
    if header[0] != "Device" or [name for name in signoff_corners if name not in header]:
        raise ValueError("the headroom table does not have a Device column and every sign-off corner")
    crossings = [name for name in header[1:] if name not in signoff_corners]
    if not crossings:
        raise ValueError("the headroom table has no crossed corner")
    lines = ["| Device | " + " | ".join(signoff_corners) + " | Least at a crossing | Crossing |",
             "|---|" + "---|" * (len(signoff_corners) + 2)]
    for cells in rows:
        source = dict(zip(header, cells))
        margin = {name: read.cell_number(source[name], f"headroom of {cells[0]} at {name}") for name in header[1:]}
        least = min(crossings, key=lambda name: margin[name])

        # keep the source's bold, because it marks values that round up to 50
        def shown(name):
            low = margin[name] < HEADROOM_MV or source[name].startswith("**")
            return f"**{fmt(margin[name])}**" if low else fmt(margin[name])

        lines.append(f"| {cells[0]} | " + " | ".join(shown(name) for name in signoff_corners)
                     + f" | {shown(least)} | {least} |")
    return lines


def crossed_table(header, rows):
    """Markdown rows: each row's worst value over the crossed corners, and where."""
    if header[:2] != ["Row", "Limit"] or len(header) < 3:
        raise ValueError("the crossed-corner table does not start with Row and Limit columns")
    lines = ["| Row | Limit | Worst at a crossing | Crossing |", "|---|---|---|---|"]
    for cells in rows:
        limit = cells[1].split()
        if len(limit) < 3 or limit[:2] not in (["at", "least"], ["at", "most"]):
            raise ValueError(f"unreadable limit {cells[1]!r} of {cells[0]}")
        bound = read.number(limit[2], f"limit of {cells[0]}")
        value = {name: read.cell_number(cell, f"{cells[0]} at {name}") for name, cell in zip(header[2:], cells[2:])}
        pick = min if limit[1] == "least" else max
        corner = pick(value, key=lambda name: value[name])
        miss = value[corner] < bound if limit[1] == "least" else value[corner] > bound
        text = f"**{fmt(value[corner])}**" if miss else fmt(value[corner])
        lines.append(f"| {cells[0]} | {cells[1]} | {text} | {corner} |")
    return lines


def replace_block(text, name, lines):
    """text with the lines between the markers of block name replaced."""
    begin = f"<!-- generated by scripts/datasheet.py (make datasheet): {name}; do not edit -->"
    end = f"<!-- end of {name} -->"
    first, last = text.find(begin), text.find(end)
    if first < 0 or last < first or text.count(begin) != 1:
        raise ValueError(f"the datasheet has no single pair of markers for {name}")
    return text[:first + len(begin)] + "\n" + "\n".join(lines) + "\n" + text[last:]


def linearity_run():
    """Words that name the run of the model's linearity table, as model_records.py wrote them beside it."""
    path = LINEARITY.with_name("linearity_run.txt")
    try:
        words = path.read_text().strip()
    except OSError:
        raise ValueError(f"{path} is missing: run `make model-records` first") from None
    if not words or "\n" in words:
        raise ValueError(f"{path} holds no single line that names its run")
    return words


def corner_figures(spec_folder, bench, corners, names):
    return {corner: read.read_figures(Path(spec_folder) / bench / corner / "post.log", names) for corner in corners}


def build(spec_folder, run, doc_folder=DATASHEET.parent, folder_run=None):
    """{block: lines} of every block that its inputs allow, and the problems met."""
    folder_run = folder_run or run
    corners = read.read_corners(LIMITS)
    blocks, problems = {}, []

    def attempt(name, make):
        print(f"datasheet: {name}", flush=True)
        try:
            blocks[name] = make()
        except ValueError as error:
            print(f"datasheet: {name} not made: {error}", flush=True)
            problems.append(f"{name}: {error}")

    def analytic_law():
        return ["From scripts/analytic.py, for the sensor model.", "", *analytic_table()]

    def results():
        values = read.read_values(Path(spec_folder) / "values.csv")
        specs = read.read_specs([LIMITS, CONFIG])
        return [f"Figures of {run}.", "", *results_table(specs, values, corners, read.read_pending(PENDING))]

    def accuracy_law():
        law = charge_post.read_law()
        return [f"P(T) = {charge_post.law_formula(law)} mdeg, T in C, from scripts/{charge_post.LAW.name} "
                "(`make readout-law`, doc/readout_law.md).", "", *law_table(law)]

    def accuracy_phase():
        figures = corner_figures(spec_folder, "charge", corners, PHASE_FIGURES)
        return [f"Printed by the charge bench in {folder_run}.", "",
                *phase_table(figures, corners, charge_post.read_law())]

    def accuracy_offset():
        shown = {corner: corners[corner] for corner in OFFSET_CORNERS}
        figures = sample_figures(spec_folder, "charge", shown, OFFSET_FIGURES)
        return [f"Printed by the charge bench in {folder_run}.", "", *offset_table(figures, shown)]

    def wake():
        figures = corner_figures(spec_folder, "wake", corners, [name for name, _, _ in WAKE_FIGURES])
        return [f"Printed by the wake bench in {folder_run}.", "", *figure_table(figures, list(corners), WAKE_FIGURES)]

    def electrical():
        rows = [(f"{bench}.{name}", about, unit) for bench, name, about, unit in ELECTRICAL_FIGURES]
        return [f"Printed by the conversion, wake, heater and lag benches in {folder_run}.", "",
                *figure_table(electrical_figures(spec_folder, corners), list(corners), rows)]

    def model():
        names = [name for name, _, _ in MODEL_FIGURES]
        figures = {corner: read.read_figures(Path(spec_folder) / "model" / corner / "command.log", names)
                   for corner in corners}
        return [f"Printed by the model bench in {folder_run}.", "", *figure_table(figures, list(corners), MODEL_FIGURES)]

    def controller():
        names = [name for name, _, _ in CONTROLLER_FIGURES]
        figures = {}
        for bench in ("logic", "flow"):
            logs = sorted((Path(spec_folder) / bench).glob("*/command.log"))
            if len(logs) != 1:
                raise ValueError(f"{Path(spec_folder) / bench} holds {len(logs)} runs, not one")
            figures.update(read.read_figures(logs[0], [name for name in names if name in BENCH_OF[bench]]))
        return [f"Printed by the logic and flow benches in {folder_run}.", "",
                *figure_table({"Value": figures}, ["Value"], CONTROLLER_FIGURES)]

    def headroom():
        return ["From the headroom table (`make headroom`), where its command is given.", "",
                *headroom_table(*read.read_markdown_table(HEADROOM), list(corners))]

    def crossed():
        return ["From the crossed-corner table (`make crossed`), where its command is given.", "",
                *crossed_table(*read.read_markdown_table(CROSSED))]

    def plot_mean():
        figures = corner_figures(spec_folder, "conversion", corners, ["bitstream_mean"])
        model_run = linearity_run()
        plots.mean_plot(Path(doc_folder) / "datasheet_mean.png", corners, figures, read.read_linearity(LINEARITY))
        return plots.image("datasheet_mean.png", "Bitstream mean against temperature",
                           f"transistor points from the conversion bench in {folder_run}, the model's curve from "
                           f"{model_run}, the analytic curve from scripts/analytic.py")

    def plot_noise():
        figures = corner_figures(spec_folder, "noise", corners, ["vn_nv", "etf_nv"])
        plots.noise_plot(Path(doc_folder) / "datasheet_noise.png", list(corners), figures)
        return plots.image("datasheet_noise.png", "Input-referred noise at 115 kHz",
                           f"the noise bench in {folder_run}")

    def plot_lag():
        plots.lag_plot(Path(doc_folder) / "datasheet_lag.png", LAG_SWEEPS)
        return plots.image("datasheet_lag.png", "Extra phase lag over frequency",
                           f"`{LAG_COMMAND}` on the extracted core and with `--schematic`, run by `make datasheet`")

    def plot_linearity():
        model_run = linearity_run()
        plots.linearity_plot(Path(doc_folder) / "datasheet_linearity.png", read.read_linearity(LINEARITY))
        return plots.image("datasheet_linearity.png", "Phase error of the model against temperature",
                           f"build/model/linearity.csv of {model_run}")

    def plot_wake():
        plots.wake_plot(Path(doc_folder) / "datasheet_wake.png", Path(spec_folder) / "wake" / "tt" / "wake.txt")
        return plots.image("datasheet_wake.png", "Sleep and wake-up at tt",
                           f"wake.txt of the wake bench at tt in {folder_run}")

    def layout():
        if not LAYOUT.is_file():
            raise ValueError(f"{LAYOUT} is missing: run `make layout`")
        return ["![Core layout](core_layout.png)", "",
                "*Drawn by layout/core.py (`make layout`), which writes this picture.*"]

    # make each block on its own, so that one missing input stops no other
    for name, make in [("analytic", analytic_law), ("results", results), ("accuracy_law", accuracy_law),
                       ("accuracy_phase", accuracy_phase), ("accuracy_offset", accuracy_offset),
                       ("electrical", electrical), ("wake", wake),
                       ("model", model), ("controller", controller),
                       ("headroom", headroom), ("crossed", crossed), ("plot_mean", plot_mean),
                       ("plot_noise", plot_noise), ("plot_lag", plot_lag), ("plot_linearity", plot_linearity),
                       ("plot_wake", plot_wake), ("layout", layout)]:
        attempt(name, make)
    return blocks, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=str(SPEC), help="spec folder of a `make test` run (values.csv and BENCH/CORNER)")
    parser.add_argument("--run", default="the last `make test` in this worktree",
                        help="words that name the run of values.csv, for the tables and captions")
    parser.add_argument("--folder-run", help="words that name the run of the run folders, if not that of values.csv")
    parser.add_argument("--doc", default=str(DATASHEET), help="the datasheet; the plots are written beside it")
    args = parser.parse_args(argv)
    doc = Path(args.doc)
    print(f"datasheet: reading {args.spec}", flush=True)
    blocks, problems = build(args.spec, args.run, doc.parent, args.folder_run)

    # write the blocks that were made
    text = doc.read_text()
    for name, lines in blocks.items():
        text = replace_block(text, name, lines)
    doc.write_text(text)
    print(f"datasheet: wrote {len(blocks)} blocks into {doc}")
    if problems:
        print("datasheet: FAILED, these were not made:", *problems, sep="\n  ", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
