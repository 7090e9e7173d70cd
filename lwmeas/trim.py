"""Trim bench: nearest-code search at 27 C, then both thresholds at the corner's temperature.

Run by signoff once per corner and sample, in $SIGNOFF_DIR, with the corner's header and the
cells' netlist. The search runs falling supply ramps on the threshold path alone (lw_iref, lw_div
and lw_comp); the thresholds that are printed come from a slow supply triangle on the whole
circuit, as the supply at GOOD's edges. Prints code, code_pos (the code as an analog figure, from
the search at 27 C), vth_fall_v, vth_rise_v, hyst_mv and vth_fall_raw_v (code 1000, untrimmed, at
the corner's temperature). At the same code it prints the static thresholds at 0 C and 70 C
(vth_fall_static_00c_v, vth_rise_static_00c_v, hyst_static_00c_mv and the same for 70c), from DC
sweeps of the threshold path with lw_div's GOOD input held. A corner that sets the
parameter code (SIGNOFF_CODE) skips the search and also prints vth_fall_27c_v at that code.
"""

import os
import sys

from .ngspice import run
from .wave import MeasureError, logic_edges, read_table, value_at

TARGET_FALL_V = 0.96
MID_CODE = 8
SEARCH_RUNS = 8
TRIM_TEMP = 27.0

# supplies at 0.3 mV/us: up to 1.3 V, settle, down to 0.65 V (search), and back up (thresholds)
SEARCH_PWL = "0 0 50u 1.3 200u 1.3 2.367m 0.65"
SEARCH_STOP = "2.367m"
TRIANGLE_PWL = "0 0 50u 1.3 200u 1.3 2.367m 0.65 2.417m 0.65 4.583m 1.3"
TRIANGLE_STOP = "4.583m"

# lw_iref's mirror outputs that the threshold path does not use, on diodes
IREF_DIODES = """XLCC ib_cc ib_cc 0 0 sg13_lv_nmos w=0.5u l=10u
XLOUT ib_out ib_out 0 0 sg13_lv_nmos w=0.5u l=10u
XLCHG ichg ichg 0 0 sg13_lv_nmos w=0.5u l=10u
XLTRIP itrip itrip 0 0 sg13_lv_nmos w=0.5u l=10u
"""

# static thresholds at both ends of the temperature range; the DC sweeps start at the top of the
# supply range so that lw_iref keeps the state it starts in
STATIC_TEMPS = (0.0, 70.0)
STATIC_TOP_V = 1.32
STATIC_BOTTOM_V = 0.70
STATIC_STEP_V = 0.001
STATIC_REACH_V = 0.01
STATIC_FIT_SKIP = 2
STATIC_FIT_POINTS = 9
VREF_AGREE_V = 0.001

# the threshold path as lode_warden instances it, lw_comp's GOOD apart from lw_div's GOOD input
STATIC_PATH = f"""XIREF vdd 0 ib_cmp ib_cc ib_out ichg itrip vref lw_iref
XDIV vdd 0 t3 t2 t1 t0 hys vdiv lw_div
XCOMP vdd 0 vdiv vref ib_cmp good lw_comp
{IREF_DIODES}CW1 vref 0 5f
CW2 vdiv 0 5f
CW3 good 0 5f
CW7 ib_cmp 0 3f
"""


# the threshold path alone
REDUCED = f"""XIREF vdd 0 ib_cmp ib_cc ib_out ichg itrip vref lw_iref
XDIV vdd 0 t3 t2 t1 t0 good vdiv lw_div
XCOMP vdd 0 vdiv vref ib_cmp good lw_comp
{IREF_DIODES}CLGOOD good 0 10f
"""


def nearest_code(measure, target, start=MID_CODE, runs=SEARCH_RUNS, codes=16):
    """Code whose measure lies nearest target, with both neighbours of it measured.

    measure(code) must be monotonic in code. Raises MeasureError if the search needs more than
    runs measurements.
    """
    seen = {}

    def get(code):
        if code not in seen:
            if len(seen) >= runs:
                raise MeasureError(f"trim search used {runs} runs without settling")
            seen[code] = measure(code)
        return seen[code]

    probe = start + 4 if start + 4 < codes else start - 4
    slope = (get(probe) - get(start)) / (probe - start)
    if slope == 0:
        raise MeasureError("threshold does not move with the trim code")
    guess = min(codes - 1, max(0, round(start + (target - get(start)) / slope)))
    while True:
        for code in (guess - 1, guess, guess + 1):
            if 0 <= code < codes:
                get(code)
        best = min(seen, key=lambda c: abs(seen[c] - target))
        neighbours = [c for c in (best - 1, best + 1) if 0 <= c < codes]
        if all(c in seen for c in neighbours):
            return best, seen
        guess = best


def code_position(code, seen, target=TARGET_FALL_V):
    """The trim code as an analog figure: code + (v(code) - target) / local step.

    The local step comes from the measured neighbours of code, both where there are two, and is
    positive because a higher code lowers the threshold. Below 0.5 or above 14.5 the ideal code
    lies past the ends of the range.
    """
    neighbours = [c for c in (code - 1, code + 1) if c in seen]
    if not neighbours:
        raise MeasureError(f"no neighbour of code {code} was measured")
    low, high = min(neighbours + [code]), max(neighbours + [code])
    step = (seen[low] - seen[high]) / (high - low)
    if step <= 0:
        raise MeasureError(f"the threshold does not fall from code {low} to code {high}")
    return code + (seen[code] - target) / step


def top_level(root):
    """The top-level subcircuit text without its .include lines (the cells come from signoff)."""
    with open(os.path.join(root, "spice", "lode_warden.sp")) as handle:
        return "".join(line for line in handle if not line.lower().startswith(".include"))


def trim_pins(code):
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    return "\n".join(f"Rt{3 - k} t{3 - k} {'vdd' if b else '0'} 1k" for k, b in enumerate(bits))


def deck(header, netlist, top, code, temp, reduced=False):
    """Threshold run at one code: a falling ramp on the threshold path, or a triangle on the whole circuit."""
    trims = trim_pins(code)
    override = "" if temp is None else f".temp {temp:g}\n"
    if reduced:
        circuit, pwl, stop, good = REDUCED, SEARCH_PWL, SEARCH_STOP, "v(good)"
    else:
        circuit = f"""{top}
XDUT vdd 0 t3 t2 t1 t0 rstn lode_warden
Cload rstn 0 1p
XLOAD load rstn vdd 0 sg13g2_inv_1
"""
        pwl, stop, good = TRIANGLE_PWL, TRIANGLE_STOP, "v(xdut.good)"
    return f"""Lode-Warden threshold run, code {code:04b}
.include {header}
{override}.include {netlist}
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
Vsup vin 0 pwl({pwl})
Rsup vin vdd 10
{trims}
{circuit}
.save v(vdd) {good}
.control
tran 1u {stop}
set wr_singlescale
set wr_vecnames
wrdata thresholds.txt v(vdd) {good}
.endc
.end
"""


def static_data(temp, state):
    return f"static_{temp:02.0f}c_{state}.txt"


def static_points():
    return round((STATIC_TOP_V - STATIC_BOTTOM_V) / STATIC_STEP_V) + 1


def static_deck(header, netlist, code, temp):
    """DC sweeps of the threshold path at one code and temperature, lw_div's GOOD input tied high
    (falling threshold) and then low (rising threshold, the HYS element on), as the TRIM pins are."""
    sweep = f"{STATIC_TOP_V} {STATIC_BOTTOM_V} {-STATIC_STEP_V}"
    return f"""Lode-Warden static thresholds, code {code:04b}, {temp:g} C
.include {header}
.temp {temp:g}
.include {netlist}
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
.param hys_on=0
Vsup vdd 0 {STATIC_TOP_V}
{trim_pins(code)}
Rgh hys vdd {{hys_on > 0.5 ? 1e12 : 1k}}
Rgl hys 0 {{hys_on > 0.5 ? 1k : 1e12}}
{STATIC_PATH}.control
set wr_singlescale
set wr_vecnames
dc Vsup {sweep}
wrdata {static_data(temp, "fall")} v(vdiv) v(vref) v(good)
alterparam hys_on = 1
reset
dc Vsup {sweep}
wrdata {static_data(temp, "rise")} v(vdiv) v(vref) v(good)
.endc
.end
"""


def static_sweep(path):
    """Supply, VDIV and VREF of one sweep, from the top down to the last point with GOOD high.

    Where GOOD falls, ngspice can fail to follow and solve the point afresh, and lw_iref may then
    land in a false state, so nothing after that is read.
    """
    table = read_table(path)
    names = list(table)
    if names[1:] != ["v(vdiv)", "v(vref)", "v(good)"]:
        raise MeasureError(f"{path}: expected the sweep, v(vdiv), v(vref) and v(good), found {names}")
    vdd = table[names[0]]
    if len(vdd) != static_points():
        raise MeasureError(f"{path}: {len(vdd)} sweep points, expected {static_points()}")
    good = table["v(good)"]
    if good[0] < vdd[0] / 2:
        raise MeasureError(f"{path}: GOOD is low at {vdd[0]:.4f} V, at the top of the sweep")
    high = next((k for k in range(len(vdd)) if good[k] < vdd[k] / 2), None)
    if high is None:
        raise MeasureError(f"{path}: GOOD does not fall within the sweep")
    return vdd[:high], table["v(vdiv)"][:high], table["v(vref)"][:high]


def static_threshold(vdd, vdiv, vref):
    """Supply at which VDIV comes down to VREF, from a least-squares line through VDIV - VREF.

    The line leaves out the last STATIC_FIT_SKIP points before GOOD falls, where the comparator's
    first stage is already turning and shifts VREF by tens of microvolts, and fits the
    STATIC_FIT_POINTS above them, which also averages the solver's few-microvolt scatter at ss and
    0 C. The threshold must lie within STATIC_REACH_V of the last point with GOOD high.
    """
    used = STATIC_FIT_SKIP + STATIC_FIT_POINTS
    if len(vdd) < used:
        raise MeasureError(f"{len(vdd)} points with GOOD high, fewer than {used}")
    xs = vdd[-used:len(vdd) - STATIC_FIT_SKIP]
    ys = [d - r for d, r in zip(vdiv[-used:len(vdd) - STATIC_FIT_SKIP], vref[-used:len(vdd) - STATIC_FIT_SKIP])]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
             / sum((x - mean_x) ** 2 for x in xs))
    if slope <= 0:
        raise MeasureError(f"VDIV does not fall towards VREF near {vdd[-1]:.4f} V")
    threshold = mean_x - mean_y / slope
    if vdd[-1] - threshold > STATIC_REACH_V:
        raise MeasureError(f"GOOD falls at {vdd[-1]:.4f} V, {(vdd[-1] - threshold) * 1e3:.1f} mV before VDIV reaches VREF")
    if threshold - vdd[-1] > STATIC_REACH_V:
        raise MeasureError(f"GOOD stays high down to {vdd[-1]:.4f} V, {(threshold - vdd[-1]) * 1e3:.1f} mV after VDIV passes VREF")
    return threshold


def static_thresholds(fall_path, rise_path):
    """Falling and rising thresholds from the two sweeps, where VDIV comes down to VREF.

    The comparator's offset is left out of both, because it is the same at both thresholds, where
    its inputs sit at the same level. Each sweep solves lw_iref afresh, so VREF must agree between
    the two wherever GOOD is high in both; where it does not, one of them started in a false state.
    """
    fall, rise = static_sweep(fall_path), static_sweep(rise_path)
    both = min(len(fall[0]), len(rise[0]))
    if max(abs(a - b) for a, b in zip(fall[0][:both], rise[0][:both])) > 1e-9:
        raise MeasureError(f"{rise_path}: its sweep points differ from {fall_path}")
    apart = max(range(both), key=lambda k: abs(fall[2][k] - rise[2][k]))
    if abs(fall[2][apart] - rise[2][apart]) > VREF_AGREE_V:
        raise MeasureError(f"VREF differs by {abs(fall[2][apart] - rise[2][apart]) * 1e3:.1f} mV between the "
                           f"two sweeps at {fall[0][apart]:.4f} V: lw_iref in a false state")
    return static_threshold(*fall), static_threshold(*rise)


def _good_edges(path):
    table = read_table(path)
    names = list(table)
    if len(names) != 3 or names[1] != "v(vdd)" or not names[2].endswith("good)"):
        raise MeasureError(f"{path}: expected time, v(vdd) and GOOD columns, found {names}")
    time, vdd = table[names[0]], table[names[1]]
    return time, vdd, logic_edges(time, table[names[2]], vdd)


def falling_threshold(path):
    """Supply at GOOD's first fall on a falling ramp."""
    time, vdd, edges = _good_edges(path)
    falls = [t for t, kind in edges if kind == "fall"]
    if not falls:
        raise MeasureError(f"{path}: GOOD never falls on the supply ramp")
    return value_at(time, vdd, falls[0])


def thresholds(path):
    """Falling and rising thresholds from a triangle run: supply at GOOD's fall, then its rise."""
    time, vdd, edges = _good_edges(path)
    falls = [t for t, kind in edges if kind == "fall"]
    if not falls:
        raise MeasureError(f"{path}: GOOD never falls on the supply ramp")
    rises = [t for t, kind in edges if kind == "rise" and t > falls[0]]
    if not rises:
        raise MeasureError(f"{path}: GOOD does not rise again after its fall")
    return value_at(time, vdd, falls[0]), value_at(time, vdd, rises[0])


def forced_code(text):
    """A trim code set by the corner (verify/crossings.toml), in place of the search."""
    try:
        code = int(float(text))
    except ValueError:
        raise MeasureError(f"trim code {text!r} is not a number") from None
    if code != float(text) or not 0 <= code <= 15:
        raise MeasureError(f"trim code {text!r} is not one of 0 to 15")
    return code


class Runner:
    def __init__(self, folder, header, netlist, top):
        self.folder, self.header, self.netlist, self.top = folder, header, netlist, top
        self.count = 0

    def _run(self, code, temp, reduced):
        self.count += 1
        name = f"trim_{self.count:02d}_code{code:02d}"
        data = os.path.join(self.folder, "thresholds.txt")
        if os.path.exists(data):
            os.remove(data)
        run(self.folder, name, deck(self.header, self.netlist, self.top, code, temp, reduced))
        if not os.path.exists(data):
            raise MeasureError(f"ngspice wrote no thresholds.txt for {name}.sp")
        kept = os.path.join(self.folder, name + ".txt")
        os.replace(data, kept)
        return kept

    def falling(self, code, temp):
        return falling_threshold(self._run(code, temp, True))

    def both(self, code, temp):
        return thresholds(self._run(code, temp, False))

    def static(self, code, temp):
        paths = [os.path.join(self.folder, static_data(temp, state)) for state in ("fall", "rise")]
        for path in paths:
            if os.path.exists(path):
                os.remove(path)
        run(self.folder, f"static_{temp:02.0f}c", static_deck(self.header, self.netlist, code, temp))
        return static_thresholds(*paths)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"lwmeas.trim: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    runner = Runner(folder, header, netlist, top_level(os.getcwd()))
    forced = os.environ.get("SIGNOFF_CODE")
    try:
        if forced is None:
            code, seen = nearest_code(lambda c: runner.falling(c, TRIM_TEMP), TARGET_FALL_V)
            position = code_position(code, seen)
        else:
            code = forced_code(forced)
            print(f"vth_fall_27c_v = {runner.falling(code, TRIM_TEMP):.5f}")
        fall, rise = runner.both(code, None)
        raw_fall = fall if code == MID_CODE else runner.both(MID_CODE, None)[0]
        static = {temp: runner.static(code, temp) for temp in STATIC_TEMPS}
    except MeasureError as error:
        print(f"lwmeas.trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    if forced is None:
        print(f"code_pos = {position:.3f}")
    print(f"vth_fall_v = {fall:.5f}")
    print(f"vth_rise_v = {rise:.5f}")
    print(f"hyst_mv = {(rise - fall) * 1e3:.3f}")
    print(f"vth_fall_raw_v = {raw_fall:.5f}")
    for temp, (static_fall, static_rise) in static.items():
        print(f"vth_fall_static_{temp:02.0f}c_v = {static_fall:.5f}")
        print(f"vth_rise_static_{temp:02.0f}c_v = {static_rise:.5f}")
        print(f"hyst_static_{temp:02.0f}c_mv = {(static_rise - static_fall) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
