"""Electrical characteristics of doc/datasheet.md, printed from one signoff run of each configuration.

Usage: python3 tools/datasheet_table.py RUN_FOLDER CORE_RUN_FOLDER
RUN_FOLDER is build/signoff/lode_warden of a whole `signoff run`, CORE_RUN_FOLDER the one of
signoff/lw_mult_core.toml. Each line reads one figure that a bench printed, at every corner and
sample where it ran, and gives the least, the typical-corner and the greatest value.
"""

import os
import re
import statistics
import sys

sys.path.insert(0, ".")
from lwmeas.post import IQ_AFTER_GOOD, IQ_BEFORE_RELEASE  # noqa: E402
from model.spice import PRINTED  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
LOGS = ("command.log", "post.log", "run.log")

EXTRACTED = "schematics, extracted core"
MODEL = "model, from block runs (schematics, extracted core)"
MODEL_SCHEMATIC = "model, from block runs (schematics)"
NOISE = "model, .noise estimate (schematics)"
THRESHOLD_PATH = "lw_iref, lw_div and lw_comp schematics"
DELAY_WINDOW = (f"from {IQ_AFTER_GOOD * 1e3:g} ms after GOOD rises to {IQ_BEFORE_RELEASE * 1e3:g} ms "
                "before the release")

# parameter, condition, bench, figure, which runs, scale, unit, source
LINES = [
    ("Falling threshold after trim", "3 corners, 10 mismatch samples each, 0.3 mV/us triangle", "trim", "vth_fall_v", "samples", 1, "V", EXTRACTED),
    ("Rising threshold after trim", "3 corners, 10 mismatch samples each, 0.3 mV/us triangle", "trim", "vth_rise_v", "samples", 1, "V", EXTRACTED),
    ("Hysteresis after trim", "3 corners, 10 mismatch samples each, 0.3 mV/us triangle", "trim", "hyst_mv", "samples", 1, "mV", EXTRACTED),
    ("Hysteresis after trim, static", "0 C, tt, ss and ff, 10 mismatch samples each, DC", "trim", "hyst_static_00c_mv", "samples", 1, "mV", THRESHOLD_PATH),
    ("Hysteresis after trim, static", "70 C, tt, ss and ff, 10 mismatch samples each, DC", "trim", "hyst_static_70c_mv", "samples", 1, "mV", THRESHOLD_PATH),
    ("Falling threshold untrimmed (code 1000)", "3 corners, 10 mismatch samples each", "trim", "vth_fall_raw_v", "samples", 1, "V", EXTRACTED),
    ("Trim step, mean over the 16 codes", "3 corners", "model", "step_mean_mv", "corners", 1, "mV", MODEL_SCHEMATIC),
    ("Trim step, largest", "3 corners", "model", "step_max_mv", "corners", 1, "mV", MODEL_SCHEMATIC),
    ("Trim range, code 0000 against 1000", "3 corners", "model", "range_low_pct", "corners", 1, "%", MODEL_SCHEMATIC),
    ("Trim range, code 1111 against 1000", "3 corners", "model", "range_high_pct", "corners", 1, "%", MODEL_SCHEMATIC),
    ("Reset delay after the rising crossing", "3 corners", "por", "delay1_ms", "corners", 1, "ms", EXTRACTED),
    ("Reset delay after a 200 us dropout to 0.8 V", "3 corners", "por", "delay2_ms", "corners", 1, "ms", EXTRACTED),
    ("Reset delay with mismatch", "typical, 10 samples", "por", "delay1_ms", "samples", 1, "ms", EXTRACTED),
    ("Reset delay, model", "3 corners", "model", "delay_model_ms", "corners", 1, "ms", MODEL),
    ("Model against transistors, delay", "3 corners", "model", "delay_err_pct", "corners", 1, "%", MODEL),
    ("Start of the delay after GOOD rises", "3 corners", "por", "start1_us", "corners", 1, "us", EXTRACTED),
    ("RESET_N assertion after a 50 mV step below the falling threshold", "3 corners", "brownout", "assert_us", "corners", 1, "us", EXTRACTED),
    ("RESET_N during a 10 us ramp, highest, from 0.6 V to the threshold", "3 corners", "ramp_10us", "rst_peak", "corners", 1, "of VDD", EXTRACTED),
    ("RESET_N during a 10 ms ramp, highest, from 0.6 V to the threshold", "3 corners", "ramp_10ms", "rst_peak", "corners", 1, "of VDD", EXTRACTED),
    ("Supply current while the delay runs", f"typical, {DELAY_WINDOW}", "iq", "i_delay_ua", "at:typical", 1000, "nA", EXTRACTED),
    ("Supply current while monitoring", "typical", "iq", "i_monitor_ua", "at:typical", 1000, "nA", EXTRACTED),
    ("Supply current while the delay runs", f"fast_hot (stretch row), {DELAY_WINDOW}", "iq", "i_delay_ua", "at:fast_hot", 1000, "nA", EXTRACTED),
    ("Supply current while monitoring", "fast_hot (stretch row)", "iq", "i_monitor_ua", "at:fast_hot", 1000, "nA", EXTRACTED),
    ("ICHG", "3 corners", "model", "ichg_na", "corners", 1, "nA", MODEL_SCHEMATIC),
    ("V0", "3 corners", "model", "v0_v", "corners", 1, "V", MODEL_SCHEMATIC),
    ("VTRIP", "3 corners", "model", "vtrip_v", "corners", 1, "V", MODEL_SCHEMATIC),
    ("C_eq at TMR (C_TMR + K C_m)", "3 corners, 3 TMR levels", "ceq", "ceq_pf", "core", 1, "pF", "extracted core"),
    ("Conveyor loop phase margin, lowest", "3 corners, 3 TMR levels", "cc_loop", "pm1_deg", "corners", 1, "deg", EXTRACTED),
    ("V0 hold loop phase margin", "3 corners", "hold_loop", "pm_deg", "corners", 1, "deg", EXTRACTED),
    ("Threshold noise at VDD, rms", "3 corners", "model", "noise_est_vth_rms_mv", "corners", 1, "mV", NOISE),
    ("False trips 15 mV above the falling threshold, log10 per second", "3 corners", "model", "noise_est_false_trip_log10_per_s", "corners", 1, "", NOISE),
]


def runs_of(folder, bench, which):
    """{where: figures} of one bench, for its corners or its mismatch samples."""
    base = os.path.join(folder, "spec", bench)
    if not os.path.isdir(base):
        raise SystemExit(f"{base}: no such bench folder")
    found = {}
    for where in sorted(os.listdir(base)):
        sample = re.fullmatch(r"(\w+?)_sample_\d+", where)
        if which == "samples" and not sample:
            continue
        if which in ("corners", "core") and where not in CORNERS:
            continue
        if which.startswith("at:") and where != which[3:]:
            continue
        figures = []
        for log in LOGS:
            path = os.path.join(base, where, log)
            if os.path.isfile(path):
                with open(path) as handle:
                    figures += [(match.group(1), float(match.group(2)))
                                for match in map(PRINTED.match, handle.read().splitlines()) if match]
        found[where] = figures
    if not found:
        raise SystemExit(f"{base}: no {which} runs")
    return found


def cell(value):
    return "" if value is None else f"{value:.4g}"


def line(folder, core_folder, parameter, condition, bench, figure, which, scale, unit, source):
    runs = runs_of(core_folder if which == "core" else folder, bench, which)
    values, typical = [], []
    for where, figures in runs.items():
        # ceq prints one value a TMR level; every other figure counts once, as printed last
        found = [value * scale for name, value in figures if name == figure]
        if not found:
            raise SystemExit(f"{bench} at {where} printed no {figure}")
        kept = found if bench == "ceq" else found[-1:]
        values += kept
        if where == "typical" or where.startswith("typical_sample"):
            typical += kept
    # typ: the typical corner, or the median of its samples
    typ = statistics.median(typical) if typical else None
    if len(values) == 1:
        return f"| {parameter} | {condition} | | {cell(values[0])} | | {unit} | {source} |"
    return f"| {parameter} | {condition} | {cell(min(values))} | {cell(typ)} | {cell(max(values))} | {unit} | {source} |"


def main(folder, core_folder):
    print("| parameter | condition | min | typ | max | unit | from |")
    print("|---|---|---|---|---|---|---|")
    for entry in LINES:
        print(line(folder, core_folder, *entry))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet_table.py RUN_FOLDER CORE_RUN_FOLDER")
    main(*sys.argv[1:])
