"""Falling and rising thresholds against trim code, from lw_iref, lw_comp and lw_div at one corner."""

import csv
import os
import sys

from lwmeas.wave import MeasureError, crossings, read_table

from .spice import printed_figures

TARGET_FALL_V = 0.96
CODES = 16
MID_CODE = 8
TABLE = "threshold_table.csv"

# supply sweeps of lw_iref and lw_div, from code 1111 falling at fast_hot to code 0000 rising at
# slow_cold
SWEEP_START_V = 0.68
SWEEP_STOP_V = 1.36
SWEEP_STEP_V = 0.004

# comparator ramp around VREF at 5 V/s, slow enough that GOOD lags by well under 0.1 mV
OFFSET_SPAN_V = 0.03
RAMP_SETTLE_S = 100e-6
RAMP_S = 12e-3
RAMP_STEP_S = 2e-6

ITERATIONS = 50
TOLERANCE_V = 1e-7
ICHG_MIN = 20e-9

OPTIONS = ".options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13"

# lw_iref with every output on its usual kind of load, and lw_comp on VREF and IB_CMP
IREF_LOADED = """Vsup vin 0 {supply}
Rsup vin vdd 10
XIREF vdd 0 ib_cmp ib_cc ib_out ichg_out itrip vref lw_iref
Vichg ichg_out ichg 0
XLCC ib_cc ib_cc 0 0 sg13_lv_nmos w=0.5u l=10u ; diode in place of lw_mult's bias input
XLOUT ib_out ib_out 0 0 sg13_lv_nmos w=0.5u l=10u ; diode in place of lw_out's bias input
XLCHG ichg ichg 0 0 sg13_lv_nmos w=0.5u l=10u ; diode in place of lw_mult's hold buffer
XLTRIP itrip itrip 0 0 sg13_lv_nmos w=0.5u l=10u ; diode in place of lw_out's trip string, which left a singular first point
XCOMP vdd 0 vdiv vref ib_cmp good lw_comp
CLGOOD good 0 10f
"""


# equations

def interpolate(xs, ys, x):
    """Linear interpolation of ys at x; x must lie within xs, which rise."""
    if not xs or len(xs) != len(ys):
        raise MeasureError("empty or ragged curve")
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:.4f} V lies outside the swept {xs[0]:.3f} to {xs[-1]:.3f} V")
    for k in range(1, len(xs)):
        if x <= xs[k]:
            share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + share * (ys[k] - ys[k - 1])
    return ys[-1]


def solve_threshold(vdd, ratio, vref, offset):
    """Supply at which the divider meets the comparator's trip point.

    vth = (VREF(vth) + V_os) / ratio(vth), iterated from the ratio at the middle of the sweep,
    because the self-biased stack's ratio and VREF both move a little with the supply.
    """
    guess = vdd[len(vdd) // 2]
    for _ in range(ITERATIONS):
        level = interpolate(vdd, vref, guess) + offset
        update = level / interpolate(vdd, ratio, guess)
        if abs(update - guess) < TOLERANCE_V:
            return update
        guess = update
    raise MeasureError(f"threshold did not settle in {ITERATIONS} iterations")


def check_monotonic(values, name):
    """Every step of a table must go the same way, none flat."""
    steps = [b - a for a, b in zip(values, values[1:])]
    if not (all(step < 0 for step in steps) or all(step > 0 for step in steps)):
        raise MeasureError(f"{name} is not monotonic in code: {', '.join(f'{v:.4f}' for v in values)}")


def trim_steps(vth):
    """Mean and largest step between neighbouring codes, in volts."""
    steps = [abs(b - a) for a, b in zip(vth, vth[1:])]
    return sum(steps) / len(steps), max(steps)


def trim_range(vth, mid=MID_CODE):
    """Move of the lowest and the highest code from the middle code, as a fraction of it."""
    return (vth[0] - vth[mid]) / vth[mid], (vth[-1] - vth[mid]) / vth[mid]


def nearest_code(vth, target=TARGET_FALL_V):
    return min(range(len(vth)), key=lambda code: abs(vth[code] - target))


def table(vdd, vref, offsets, ratios):
    """Thresholds of every code; ratios[(code, good)] is the divider's ratio against vdd.

    GOOD high is the monitoring state, so its ratio gives the falling threshold; the HYS element
    widens the bottom of the stack while GOOD is low, which lowers the ratio and sets the rising one.
    """
    rows = []
    for code in range(CODES):
        fall = solve_threshold(vdd, ratios[code, 1], vref, offsets["fall"])
        rise = solve_threshold(vdd, ratios[code, 0], vref, offsets["rise"])
        rows.append({
            "code": code,
            "ratio_good_high": interpolate(vdd, ratios[code, 1], fall),
            "ratio_good_low": interpolate(vdd, ratios[code, 0], rise),
            "vth_fall_v": fall,
            "vth_rise_v": rise,
            "hyst_mv": (rise - fall) * 1e3,
        })
    falls = [row["vth_fall_v"] for row in rows]
    check_monotonic(falls, "falling threshold")
    check_monotonic([row["vth_rise_v"] for row in rows], "rising threshold")
    low = [row["code"] for row in rows if row["hyst_mv"] <= 0]
    if low:
        raise MeasureError(f"rising threshold not above falling at codes {low}")
    return rows


def summary(rows, vref_v, offsets):
    falls = [row["vth_fall_v"] for row in rows]
    mid = rows[MID_CODE]
    step_mean, step_max = trim_steps(falls)
    low, high = trim_range(falls)
    return {
        "vref_at_fall_v": vref_v,
        "offset_fall_mv": offsets["fall"] * 1e3,
        "offset_rise_mv": offsets["rise"] * 1e3,
        "vth_fall_code08_v": mid["vth_fall_v"],
        "vth_rise_code08_v": mid["vth_rise_v"],
        "hyst_code08_mv": mid["hyst_mv"],
        "step_mean_mv": step_mean * 1e3,
        "step_max_mv": step_max * 1e3,
        "step_mean_pct": step_mean / TARGET_FALL_V * 100,
        "step_max_pct": step_max / TARGET_FALL_V * 100,
        "range_low_pct": low * 100,
        "range_high_pct": high * 100,
        "code_nearest": nearest_code(falls),
    }


# block results

def columns(path, names):
    data = read_table(path, names)
    return [data[name] for name in names]


def rising(xs, *others):
    """Rows sorted by xs, which must be distinct."""
    order = sorted(range(len(xs)), key=lambda k: xs[k])
    xs_sorted = [xs[k] for k in order]
    if any(b <= a for a, b in zip(xs_sorted, xs_sorted[1:])):
        raise MeasureError("repeated supply points in a sweep")
    return (xs_sorted,) + tuple([column[k] for k in order] for column in others)


def reference_curve(path):
    """VREF against the supply, from the lowest supply above which lw_iref runs at every point.

    Below that supply the reference has not started, so no threshold may be read there.
    """
    vdd, vref, ichg = rising(*columns(path, ["v(vdd)", "v(vref)", "ichg"]))
    running = len(vdd)
    while running > 0 and ichg[running - 1] >= ICHG_MIN:
        running -= 1
    if running >= len(vdd) - 1:
        raise MeasureError(f"{path}: lw_iref not running at {vdd[-1]:.3f} V (ICHG under {ICHG_MIN * 1e9:.0f} nA)")
    return vdd[running:], vref[running:]


def trip_offset(path, direction):
    """VDIV - VREF where GOOD crosses half the supply on a slow ramp of VDIV."""
    time, vdiv, good, vref, vdd = columns(path, ["time", "v(vdiv)", "v(good)", "v(vref)", "v(vdd)"])
    found = crossings(time, [g - v / 2 for g, v in zip(good, vdd)], 0.0, direction)
    if len(found) != 1:
        raise MeasureError(f"{path}: GOOD crosses {len(found)} times, not once, with direction {direction}")
    return interpolate(time, vdiv, found[0]) - interpolate(time, vref, found[0])


# decks

def reference_deck(data):
    return f"""{OPTIONS}
{IREF_LOADED.format(supply=1.2)}Vdiv vdiv 0 0.3
.control
dc Vsup {SWEEP_START_V} {SWEEP_STOP_V} {SWEEP_STEP_V}
let ichg = i(Vichg)
set wr_singlescale
set wr_vecnames
wrdata {data} v(vdd) v(vref) ichg
.endc
"""


def divider_name(code, good):
    return f"threshold_div_code{code:02d}_good{good}.txt"


def divider_deck():
    """lw_div alone at every code and GOOD state, TRIM and GOOD from the supply through 1 kohm.

    The sweeps run downward: each point then starts from a stack that still carries current, and
    at slow_cold an upward sweep from the bottom fell back to a transient operating point at
    hundreds of points and took minutes.
    """
    sweeps = "\n".join(
        f"alterparam div_code = {code}\nalterparam div_good = {good}\nreset\n"
        f"dc Vsup {SWEEP_STOP_V} {SWEEP_START_V} {-SWEEP_STEP_V}\nwrdata {divider_name(code, good)} v(vdd) v(vdiv)"
        for code in range(CODES) for good in (1, 0))
    return f"""{OPTIONS}
.param div_code=8 div_good=1
Vsup vin 0 1.2
Rsup vin vdd 10
Et3 s3 0 vdd 0 {{floor(div_code/8) - 2*floor(div_code/16)}}
Et2 s2 0 vdd 0 {{floor(div_code/4) - 2*floor(div_code/8)}}
Et1 s1 0 vdd 0 {{floor(div_code/2) - 2*floor(div_code/4)}}
Et0 s0 0 vdd 0 {{div_code - 2*floor(div_code/2)}}
Eg sg 0 vdd 0 {{div_good}}
Rt3 t3 s3 1k
Rt2 t2 s2 1k
Rt1 t1 s1 1k
Rt0 t0 s0 1k
Rg good sg 1k
XDIV vdd 0 t3 t2 t1 t0 good vdiv lw_div
XLDIV 0 vdiv 0 0 sg13_lv_nmos w=4u l=2u ; gate of the comparator's input device
.control
set wr_singlescale
set wr_vecnames
{sweeps}
.endc
"""


def comparator_deck(supply, start, stop, data):
    """lw_comp on lw_iref's VREF and IB_CMP at a fixed supply, VDIV ramped from start to stop.

    We ramp VDIV rather than sweep it, because DC sweeps failed to converge at GOOD's edge. VREF
    moves by about 70 uV as GOOD switches, which feeds back on the input pair there.
    """
    ramp = f"pwl(0 {start:.6f} {RAMP_SETTLE_S:g} {start:.6f} {RAMP_SETTLE_S + RAMP_S:g} {stop:.6f})"
    return f"""{OPTIONS}
{IREF_LOADED.format(supply=f'{supply:.6f}')}Vdiv vdiv 0 {ramp}
.control
tran {RAMP_STEP_S:g} {RAMP_SETTLE_S + RAMP_S:g}
set wr_singlescale
set wr_vecnames
wrdata {data} v(vdiv) v(good) v(vref) v(vdd)
.endc
"""


# bench

def run_sweep(sim, name, title, body, files):
    for file in files:
        if os.path.exists(sim.path(file)):
            os.remove(sim.path(file))
    sim.run(name, title, body)
    return [sim.path(file) for file in files]


def figures(sim, corner):
    """Runs the block decks at the corner, writes the code table and returns the summary figures."""
    vref_file, = run_sweep(sim, "threshold_vref", "Lode-Warden threshold model: VREF against supply",
                           reference_deck("threshold_vref.txt"), ["threshold_vref.txt"])
    vdd, vref = reference_curve(vref_file)

    names = {(code, good): divider_name(code, good) for code in range(CODES) for good in (1, 0)}
    paths = run_sweep(sim, "threshold_div", "Lode-Warden threshold model: lw_div ratio at every code",
                      divider_deck(), list(names.values()))
    sweeps = {key: ratio_curve(path) for key, path in zip(names, paths)}
    vdd, vref = common_range(vdd, vref, sweeps.values())
    ratios = {key: [interpolate(*sweep, v) for v in vdd] for key, sweep in sweeps.items()}

    # a first pass without offset places the comparator runs at the supplies where GOOD switches
    first = table(vdd, vref, {"fall": 0.0, "rise": 0.0}, ratios)[MID_CODE]
    offsets = {}
    for direction, key, edge in (("fall", "vth_fall_v", "fall"), ("rise", "vth_rise_v", "rise")):
        supply = first[key]
        level = interpolate(vdd, vref, supply)
        start, stop = level - OFFSET_SPAN_V, level + OFFSET_SPAN_V
        if edge == "fall":
            start, stop = stop, start
        data = f"threshold_comp_{direction}.txt"
        path, = run_sweep(sim, f"threshold_comp_{direction}",
                          f"Lode-Warden threshold model: lw_comp trip, GOOD {'falling' if edge == 'fall' else 'rising'}",
                          comparator_deck(supply, start, stop, data), [data])
        offsets[direction] = trip_offset(path, edge)

    rows = table(vdd, vref, offsets, ratios)
    write_table(sim.path(TABLE), rows)
    return summary(rows, interpolate(vdd, vref, rows[MID_CODE]["vth_fall_v"]), offsets)


def ratio_curve(path):
    """VDIV / VDD against VDD from one divider sweep."""
    vdd, vdiv = rising(*columns(path, ["v(vdd)", "v(vdiv)"]))
    return vdd, [d / v for d, v in zip(vdiv, vdd)]


def common_range(vdd, vref, sweeps):
    """The VREF curve cut to the supplies that every divider sweep covers.

    The sweeps share their source's steps, but each sees its own drop on the 10 ohm supply
    resistor, so the end points differ by microvolts.
    """
    low = max(sweep[0][0] for sweep in sweeps)
    high = min(sweep[0][-1] for sweep in sweeps)
    kept = [(v, r) for v, r in zip(vdd, vref) if low <= v <= high]
    if len(kept) < 2:
        raise MeasureError(f"the divider sweeps ({low:.3f} to {high:.3f} V) miss the reference's range")
    return [v for v, _ in kept], [r for _, r in kept]


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: value if key == "code" else f"{value:.6f}" for key, value in row.items()})


def read_model_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        rows = [{key: int(value) if key == "code" else float(value) for key, value in row.items()} for row in rows]
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: garbled row") from None
    if [row["code"] for row in rows] != list(range(CODES)):
        raise MeasureError(f"{path}: codes are not 0 to {CODES - 1} in order")
    return rows


# transistors against the model, code by code

def transistor_thresholds(folder):
    """Thresholds printed by the trim bench at each forced code (verify/trim_codes.toml)."""
    rows = []
    for code in range(CODES):
        path = os.path.join(folder, "spec", "trim", f"typical_code{code:02d}", "command.log")
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: file not found")
        with open(path) as handle:
            printed = printed_figures(handle.read())
        missing = [name for name in ("code", "vth_fall_v", "vth_rise_v", "vth_fall_27c_v") if name not in printed]
        if missing:
            raise MeasureError(f"{path}: no {', '.join(missing)}")
        if printed["code"] != code:
            raise MeasureError(f"{path}: trim ran code {printed['code']:g}, not {code}")
        rows.append(printed)
    return rows


def comparison(model_rows, transistor_rows):
    """Model minus transistors at each code, in mV, for both thresholds."""
    rows = []
    for model, spice in zip(model_rows, transistor_rows):
        rows.append({
            "code": model["code"],
            "model_fall_v": model["vth_fall_v"],
            "spice_fall_v": spice["vth_fall_v"],
            "spice_fall_ramp_v": spice["vth_fall_27c_v"],
            "fall_error_mv": (model["vth_fall_v"] - spice["vth_fall_v"]) * 1e3,
            "model_rise_v": model["vth_rise_v"],
            "spice_rise_v": spice["vth_rise_v"],
            "rise_error_mv": (model["vth_rise_v"] - spice["vth_rise_v"]) * 1e3,
        })
    return rows


def largest(rows, key):
    row = max(rows, key=lambda row: abs(row[key]))
    return row[key], row["code"]


def compare(trim_folder, model_table, target):
    rows = comparison(read_model_table(model_table), transistor_thresholds(trim_folder))
    write_table(target, rows)
    for key in ("fall_error_mv", "rise_error_mv"):
        error, code = largest(rows, key)
        print(f"{key.replace('_mv', '')}_max_mv = {error:.3f}  (code {code:04b})")


def main(argv):
    if argv[1:2] != ["compare"] or len(argv) != 5:
        print("usage: python3 -m model.threshold compare TRIM_FOLDER MODEL_TABLE CSV", file=sys.stderr)
        return 2
    try:
        compare(*argv[2:])
    except MeasureError as error:
        print(f"model.threshold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
