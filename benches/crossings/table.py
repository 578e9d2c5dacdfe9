"""Writes doc/crossings.md from the runs of make crossings."""

import math
import re
import sys
import tomllib
from pathlib import Path

# the crossings in the order of benches/crossings/corners.toml
CORNERS = Path(__file__).with_name("corners.toml")
CROSSINGS = [corner["name"] for corner in tomllib.loads(CORNERS.read_text())["corner"]]

# bench: (figure, meaning, value that the bench itself asks for)
FIGURES = {
    "bias": [
        ("vbg_v", "bandgap voltage", None),
        ("vsw_v", "swing reference, VDD - vref", None),
        ("i0_ua", "DAC reference current", None),
        ("startup_ns", "enable to vbg within 1 %", None),
        ("vsw_settle_ns", "enable to the swing within 1 %", None),
        ("vsw_ripple_uv", "swing ripple for 20 mV of 10 MHz on VDD", None),
        ("i0_ripple_ppm", "DAC current ripple for 20 mV of 10 MHz on VDD", None),
        ("bias_current_ua", "supply current", None),
    ],
    "vreg": [
        ("vdd_quiet_v", "quiet rail under the switching load", None),
        ("droop_mv", "droop when the load starts", None),
        ("load_ma", "load current", None),
        ("rejection_db", "rejection of 10 MHz on VDD", None),
    ],
    "refbuf": [
        ("refbuf_skew_ps", "skew of ref_p and ref_n, worst edge", None),
        ("refbuf_delay_ps", "ref_in to the differential crossing", None),
        ("refbuf_current_ua", "vdd_quiet current at 250 MHz", None),
        ("refbuf_dj_ps", "delay change for 20 mV of 10 MHz on VDD", None),
        ("refbuf_dj_vq_ps_per_mv", "delay change per mV on vdd_quiet", None),
    ],
    "outbuf": [
        ("outbuf_delay_ps", "rising delay at 250 MHz", None),
        ("outbuf_delay_fall_ps", "falling delay at 250 MHz", None),
        ("outbuf_current_ua", "supply current, both rails", None),
        ("outbuf_vdd_current_ua", "VDD current", None),
        ("outbuf_vq_current_ua", "vdd_quiet current", None),
        ("input_cap_ff", "input capacitance", None),
        ("outbuf_dj_ps", "delay change for 20 mV of 10 MHz on VDD", None),
        ("outbuf_dj_vq_ps_per_mv", "delay change per mV on vdd_quiet", None),
    ],
    "div4": [
        ("div4_ratio_200", "division ratio at 200 MHz", 4),
        ("div4_ratio_250", "division ratio at 250 MHz", 4),
        ("div4_ratio_320", "division ratio at 320 MHz", 4),
        ("div4_current_ua", "supply current at 250 MHz", None),
    ],
    "sampler": [
        ("sampler_threshold_ps", "P8 lead over P0 where s8 flips", None),
        ("sampler_current_ua", "supply current in lock", None),
    ],
    "loopfilter": [
        ("v2i_gain_ua_per_v", "fine current gain, 0.5 to 1.2 V", None),
        ("v2i_offset_v", "vctrl where the fine current extrapolates to zero", None),
        ("fine_max_ua", "fine current at 1.3 V", None),
        ("v2i_bandwidth_mhz", "V-to-I bandwidth, worst of four levels", None),
        ("preset_mid_v", "mid preset", None),
        ("preset_slow_v", "slow preset", None),
        ("preset_fast_v", "fast preset", None),
        ("preset_settle_ns", "preset settling to 10 mV, worst case", None),
        ("vc_low_threshold_v", "vc_low threshold", None),
        ("vc_high_threshold_v", "vc_high threshold", None),
        ("vc_low_hysteresis_mv", "vc_low hysteresis", None),
        ("vc_high_hysteresis_mv", "vc_high hysteresis", None),
        ("vctrl_leakage_pa", "vctrl leakage, 0.45 to 1.25 V", None),
        ("loopfilter_current_ua", "supply current at 1.02 V", None),
        ("preset_current_ua", "supply current with a preset on", None),
    ],
    "pfd": [
        ("overlap_ps", "UP and DN overlap, coincident inputs", None),
        ("up_upb_skew_set_ps", "up to upb skew at set", None),
        ("up_upb_skew_reset_ps", "up to upb skew at reset", None),
        ("up_minus_dn_ps", "UP minus DN width, fb 100 ps late", None),
        ("up_minus_dn_ps_early", "UP minus DN width, fb 100 ps early", None),
        ("release_first_dn_ps", "fb edge to the first DN after release", None),
        ("release_up_after_dn_ps", "first DN to the first UP after release", None),
        ("release_order_ok", "DN first, then UP, after release", 1),
        ("stall_ns", "lone UP to stall, fb stopped", None),
        ("stall_release_ns", "pump_en low to stall low", None),
        ("stall_pump_off_ns", "lone UP end after stall", None),
        ("stall_pump_max_mv", "highest UP or DN while stalled", None),
        ("stall_high_v", "stall level", None),
        ("stall_read_low_v", "controller input inverter output while stalled", None),
        ("stall_ref_stopped_ns", "lone DN to stall, reference stopped", None),
        ("stall_in_lock", "stall in lock or at release", 0),
        ("wide_pulse_ns", "DN width, fb 1.2 ns late at 200 MHz", None),
        ("stall_wide_pulses", "stall with 3.8 ns pulses", 0),
        ("pfd_current_ua", "vdd_quiet current in lock", None),
    ],
    "cp": [
        ("cp_mismatch_pct", "worst UP and DN mismatch, vctrl 0.4 to 1.3 V", None),
        ("cp_up_ua", "UP current at 0.85 V", None),
        ("cp_dn_ua", "DN current at 0.85 V", None),
        ("cp_current_ua", "idle pump supply current", None),
        ("cp_net_charge_fc", "net charge a cycle, coincident detector pulses", None),
    ] + [
        (f"cp_{kind}_{side}_{width}{unit}", f"{side.upper()} train of {width.replace('p', '.')}, {words}", None)
        for width in ("0p1ns", "0p2ns", "0p5ns", "1ns", "2ns")
        for side in ("up", "dn")
        for kind, unit, words in (("width", "_ps", "width at the pump"), ("charge", "_fc", "charge of the last cycle"),
                                  ("charge_error", "_pct", "charge against I times width"))
    ],
    "vcdl": [
        ("line_delay_min_ns", "shortest P0-to-P8 delay, band 15 at 1.3 V", None),
        ("line_delay_max_ns", "longest P0-to-P8 delay, band 0 at 0.4 V", None),
        ("band_overlap_min_pct", "least overlap of neighbouring bands", None),
        ("swing_ratio_min_pct", "least node 8 swing over node 1", None),
        ("line_current_max_ma", "line current, band 15 at 1.3 V", None),
        ("replica_current_max_ma", "replica current, band 15 at 1.3 V", None),
    ],
}

BLOCKS = {
    "vcdl": "delay line with its DAC and replica (extracted line)",
    "cp": "charge pump",
    "pfd": "phase detector",
}

VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")
ROW = re.compile(r"(?m)^row (\S+), ([^:]+): (.*)$")


def number(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def shown(value):
    if value is None:
        return "not printed"
    if math.isnan(value):
        return "nan"
    return f"{value:.4g}"


def configuration(path):
    """Corners and rows of the sweep's configuration, with its includes."""
    tables, todo = [], [path]
    while todo:
        settings = tomllib.loads(Path(todo.pop()).read_text())
        tables.insert(0, settings)
        included = settings.get("include", [])
        todo += [included] if isinstance(included, str) else included
    corners = {corner["name"]: corner for table in tables for corner in table.get("corner", [])}
    rows = [row for table in tables for row in table.get("spec", [])]
    return corners, rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = [f"at {word} {row[key]:g}{unit}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return " and ".join(words) + f" ({row['name']})"


class Run:
    def __init__(self, folder, bench, crossing):
        self.bench, self.crossing = bench, crossing
        self.figures, self.rows, self.lines = {}, {}, {}
        self.fault, self.cpu = "", None
        output = folder / "sim.out"
        if not output.exists():
            self.fault = "not run"
            return
        timing = (folder / "time").read_text().split("\n") if (folder / "time").exists() else []
        times = [line.split() for line in timing if re.fullmatch(r"[\d.]+ [\d.]+ [\d.]+", line.strip())]
        if times:
            self.cpu = float(times[-1][1]) + float(times[-1][2])
        text = output.read_text(errors="replace")
        summary = re.search(rf"(?m)^{bench} {crossing}: (.*)$", text)
        for match in ROW.finditer(text):
            self.rows[match[1]] = match[2]
        if not summary:
            last = [line for line in text.strip().split("\n") if line.strip()]
            self.fault = last[-1] if last else "signoff printed nothing"
            return
        if not re.match(r"\w+=", summary[1]):
            self.fault = summary[1]
            return
        logs = list((folder / "signoff" / "spec" / bench).glob("*/run.log"))
        for line in logs[0].read_text(errors="replace").split("\n") if logs else []:
            if match := VALUE.match(line):
                self.figures[match[1].lower()] = number(match[2])
                self.lines[match[1].lower()] = line.strip()

    def missed_rows(self, figure, rows):
        return [row for row in rows if row["figure"] == f"{self.bench}.{figure}" and self.rows.get(row["name"], "").startswith("missed")]


def main():
    sweep = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    corners, rows = configuration(sweep / "crossings.toml")
    facts = dict(line.split(" ", 1) for line in (sweep / "sweep.txt").read_text().strip().split("\n"))
    runs = {(bench, crossing): Run(sweep / "runs" / crossing / bench, bench, crossing) for bench in FIGURES for crossing in CROSSINGS}
    cpu = sum(run.cpu or 0 for run in runs.values())
    out = []

    # heading and corners
    out += ["# Block benches at the crossings", "",
            "Generated by `make crossings` (`benches/crossings/table.py`) from its runs in `build/crossings/`. Edit the",
            "generator, not this file.", "",
            "CI judges every block at tt, ss and ff. There the slow transistors always meet the hot end, the low",
            "supply and high resistors and capacitors, and the fast ones the opposite. The specification's ranges",
            "allow other combinations, and we run the five below because CI never reaches them. They are slow and",
            "cold at either supply, fast and hot at the low supply, and the kit's passives at the far end from the",
            "transistors. Each block's shortest testbench runs once at each of them, in `build/crossings/crossings.toml`,",
            "which is `signoff/bridl.toml` without its faults plus `benches/crossings/corners.toml`. The vcdl bench",
            "simulates the line as extracted from its layout (`build/layout/vcdl.spice`), and every other block is",
            "its transistor schematic with estimated wire loads.", "",
            "| crossing | process | temperature (C) | VDD (V) | resistors and capacitors |", "|---|---|---|---|---|"]
    for name in CROSSINGS:
        corner = corners[name]
        out.append(f"| {name} | {corner['process']} | {corner['temp']:g} | {corner['vdd']:g} | {corner.get('res', 'typ')} |")
    clean = "" if facts.get("changed", "0").strip() == "0" else ", with uncommitted changes in the design or benches"
    out += ["", f"Every run is from commit {facts['commit']}{clean}, started {facts['start']} UTC. The sweep took "
            f"{cpu / 60:.1f} minutes of CPU (user and system time of each `signoff sim` and its ngspice) and "
            f"{int(facts.get('wall', 0)) / 60:.1f} minutes of wall time, four runs at a time.", ""]

    # one table a bench
    out += ["## Results", "",
            "A row's limit is the one in `signoff/bridl.toml` or the locked limits, and its verdict is signoff's.",
            "Where a figure has no row it has no limit, and it is given for comparison between crossings. A few",
            "figures are flags or ratios whose value the testbench itself expects, given in the last column.",
            "\"nan\" and \"not printed\" mean that the testbench's own check found the measurement invalid.", ""]
    misses = []
    for bench, figures in FIGURES.items():
        out += [f"### {bench}" + (f", {BLOCKS[bench]}" if bench in BLOCKS else ""), ""]
        failed = [runs[bench, crossing] for crossing in CROSSINGS if runs[bench, crossing].fault]
        for run in failed:
            out.append(f"At {run.crossing} the bench did not run: {run.fault}")
            judged = [limit_text(row) for row in rows if row["figure"].startswith(f"{bench}.") and not row.get("stretch")]
            misses.append((bench, run.crossing, "run", "; ".join(judged) or "no limit", "did not run", run.fault))
        if failed:
            out.append("")
        out += ["| figure | meaning | limit | " + " | ".join(CROSSINGS) + " | testbench expects |",
                "|---" * (len(CROSSINGS) + 4) + "|"]
        for figure, meaning, expected in figures:
            own = [row for row in rows if row["figure"] == f"{bench}.{figure}" and not row.get("stretch")]
            cells = []
            for crossing in CROSSINGS:
                run = runs[bench, crossing]
                if run.fault:
                    cells.append("did not run")
                    continue
                value = run.figures.get(figure)
                text = shown(value)
                missed = run.missed_rows(figure, own)
                wrong = expected is not None and value is not None and not abs(value - expected) <= 1e-3 * abs(expected) + 1e-9
                if missed:
                    text = f"missed: {text}"
                    for row in missed:
                        misses.append((bench, crossing, figure, limit_text(row), shown(value), run.lines.get(figure, "")))
                elif wrong:
                    text = f"missed: {text}"
                    misses.append((bench, crossing, figure, f"{expected} (testbench)", shown(value), run.lines.get(figure, "")))
                elif value is None or math.isnan(value):
                    misses.append((bench, crossing, figure, "a valid measurement (testbench)", text, run.lines.get(figure, "")))
                cells.append(text)
            limit = "; ".join(limit_text(row) for row in own) or "no limit"
            out.append(f"| {figure} | {meaning} | {limit} | " + " | ".join(cells) + f" | {'' if expected is None else expected} |")
        out.append("")
        if bench == "vcdl":
            out += ["P0-to-P8 delay of each band (ns), at vctrl 0.4 V (slow) and 1.3 V (fast):", "",
                    "| band | " + " | ".join(f"{crossing} slow | {crossing} fast" for crossing in CROSSINGS) + " |",
                    "|---" * (2 * len(CROSSINGS) + 1) + "|"]
            for band in range(16):
                cells = []
                for crossing in CROSSINGS:
                    run = runs[bench, crossing]
                    for end in ("slow", "fast"):
                        cells.append("" if run.fault else shown(run.figures.get(f"delay_b{band:02d}_{end}_ns")))
                out.append(f"| {band} | " + " | ".join(cells) + " |")
            out.append("")

    # CPU time
    out += ["## CPU time", "", "User and system time of each run in seconds, with four runs on the shared machine at once.", "",
            "| bench | " + " | ".join(CROSSINGS) + " |", "|---" * (len(CROSSINGS) + 1) + "|"]
    for bench in FIGURES:
        cells = [f"{runs[bench, crossing].cpu:.0f}" if runs[bench, crossing].cpu is not None else "" for crossing in CROSSINGS]
        out.append(f"| {bench} | " + " | ".join(cells) + " |")
    out.append("")

    # every miss
    out += ["## Misses", ""]
    if misses:
        out += ["Every missed row, failed testbench check and failed run is listed with the line of its log. None",
                "of them is mended yet. The notes `doc/notes/crossings-*.md` give what is known of each.", "",
                "| block | crossing | figure | limit | value | log |", "|---|---|---|---|---|---|"]
        for bench, crossing, figure, limit, value, line in misses:
            line = line.replace("|", "\\|")
            out.append(f"| {bench} | {crossing} | {figure} | {limit} | {value} | `{line}` |" if line else
                       f"| {bench} | {crossing} | {figure} | {limit} | {value} | |")
    else:
        out.append("Every row and testbench check held at every crossing.")
    out.append("")
    sys.stdout.write("\n".join(out))


if __name__ == "__main__":
    main()
