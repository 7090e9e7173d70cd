"""Trim steps of the threshold path: DC sweeps of lw_iref and of lw_div at each code, GOOD high."""

import os
import sys

from .ngspice import bench_environment, run
from .trim import IREF_DIODES
from .wave import MeasureError, read_table

CODES = 16
SUPPLY_TOP_V = 1.36
SUPPLY_BOTTOM_V = 0.68
SUPPLY_STEP_V = 0.004
CURRENT_AT_V = 1.32
DATA = "steps.txt"

# lw_iref with its other bias outputs on diodes, as in the trim search, and IB_CMP on one too
IREF = f"""XIREF vdd 0 ib_cmp ib_cc ib_out ichg itrip vref lw_iref
XLCMP ib_cmp ib_cmp 0 0 sg13_lv_nmos w=1u l=8u
{IREF_DIODES}"""

# one lw_div with its code from a parameter and GOOD high, VDIV on a comparator input gate
DIVIDER = """.param step_code=8
Vdiv dvdd 0 1.2
Et3 s3 0 dvdd 0 {floor(step_code/8) - 2*floor(step_code/16)}
Et2 s2 0 dvdd 0 {floor(step_code/4) - 2*floor(step_code/8)}
Et1 s1 0 dvdd 0 {floor(step_code/2) - 2*floor(step_code/4)}
Et0 s0 0 dvdd 0 {step_code - 2*floor(step_code/2)}
Rt3 t3 s3 1k
Rt2 t2 s2 1k
Rt1 t1 s1 1k
Rt0 t0 s0 1k
Rg good dvdd 1k
XDIV dvdd 0 t3 t2 t1 t0 good vdiv lw_div
XLDIV 0 vdiv 0 0 sg13_lv_nmos w=4u l=2u
"""


def divider_data(code):
    return f"steps_code{code:02d}.txt"


def deck(header, netlist):
    """Two blocks on their own supplies. A sweep of all sixteen codes at once fell back to a
    transient operating point at tens of points and took minutes, so each code gets its own."""
    sweep = f"{SUPPLY_TOP_V} {SUPPLY_BOTTOM_V} {-SUPPLY_STEP_V}"
    codes = "\n".join(f"alterparam step_code = {code}\nreset\ndc Vdiv {sweep}\nwrdata {divider_data(code)} v(vdiv) i(vdiv)"
                      for code in range(CODES))
    return f"""Lode-Warden trim steps of the threshold path
.include {header}
.include {netlist}
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
Vsup vdd 0 {SUPPLY_TOP_V}
{IREF}{DIVIDER}
.control
set wr_singlescale
set wr_vecnames
dc Vsup {sweep}
wrdata {DATA} v(vref)
{codes}
.endc
.end
"""


def falling_crossing(vdd, vdiv, vref):
    """Supply at which vdiv comes down to vref, interpolated; the sweep may run either way."""
    pairs = sorted(zip(vdd, vdiv, vref), reverse=True)
    found = None
    for (v0, d0, r0), (v1, d1, r1) in zip(pairs, pairs[1:]):
        above, below = d0 - r0, d1 - r1
        if above >= 0 > below:
            if found is not None:
                raise MeasureError(f"VDIV crosses VREF twice, near {found:.4f} V and {v0:.4f} V")
            found = v0 + (v1 - v0) * above / (above - below)
    if found is None:
        raise MeasureError("VDIV does not cross VREF within the sweep")
    return found


def step_figures(vth):
    """Mean step and the extreme steps over it; a higher code lowers the threshold."""
    if len(vth) < 3:
        raise MeasureError("fewer than three codes")
    steps = [vth[code] - vth[code + 1] for code in range(len(vth) - 1)]
    mean = (vth[0] - vth[-1]) / len(steps)
    if mean <= 0:
        raise MeasureError("the threshold does not fall with the trim code")
    return mean, min(steps) / mean, max(steps) / mean


def value_near(xs, ys, x):
    """ys at the point of xs nearest x, which must lie within half a sweep step."""
    best = min(range(len(xs)), key=lambda k: abs(xs[k] - x))
    if abs(xs[best] - x) > SUPPLY_STEP_V / 2 + 1e-9:
        raise MeasureError(f"the sweep has no point at {x} V")
    return ys[best]


def sweep_columns(path, name, points):
    table = read_table(path)
    names = list(table)
    if len(names) != 2 or names[1] != name:
        raise MeasureError(f"{path}: expected the sweep and {name}, found {names}")
    if len(table[names[0]]) != points:
        raise MeasureError(f"{path}: {len(table[names[0]])} sweep points, expected {points}")
    return table[names[0]], table[name]


def figures(folder):
    points = round((SUPPLY_TOP_V - SUPPLY_BOTTOM_V) / SUPPLY_STEP_V) + 1
    vdd, vref = sweep_columns(os.path.join(folder, DATA), "v(vref)", points)
    vth, current = [], 0.0
    for code in range(CODES):
        path = os.path.join(folder, divider_data(code))
        table = read_table(path)
        names = list(table)
        if names[1:] != ["v(vdiv)", "i(vdiv)"] or len(table[names[0]]) != points:
            raise MeasureError(f"{path}: expected {points} rows of v(vdiv) and i(vdiv), found {names}")
        if max(abs(a - b) for a, b in zip(table[names[0]], vdd)) > 1e-9:
            raise MeasureError(f"{path}: its sweep points differ from lw_iref's")
        vth.append(falling_crossing(vdd, table["v(vdiv)"], vref))
        current = max(current, abs(value_near(vdd, table["i(vdiv)"], CURRENT_AT_V)))
    mean, low, high = step_figures(vth)
    return {
        "step_mean_mv": mean * 1e3,
        "step_min_rel": low,
        "step_max_rel": high,
        "idiv_max_na": current * 1e9,
        **{f"vth_code{code:02d}_v": vth[code] for code in range(CODES)},
    }


def main():
    environment = bench_environment("lwmeas.steps")
    if environment is None:
        return 2
    folder, header, netlist = environment
    for name in [DATA] + [divider_data(code) for code in range(CODES)]:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    try:
        run(folder, "steps", deck(header, netlist))
        values = figures(folder)
    except MeasureError as error:
        print(f"lwmeas.steps: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
