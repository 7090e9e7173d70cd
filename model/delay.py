"""Reset delay against the multiplication ratio K, from block runs at one corner."""

import math
import os
from collections import OrderedDict

from lwmeas.wave import MeasureError, crossings, read_table, value_at

# ICHG is read with its node held here, near the middle of the ramp from V0 to VTRIP
MID_RAMP_V = 0.35

# levels of the C_eq fit, as shares of the way from V0 to the trip point (midpoint rule)
CEQ_SHARES = (1 / 6, 1 / 2, 5 / 6)

# share of ICHG that a nominal ramp puts into C_m (24 pF of 328 pF at K = 12), as in the ceq bench;
# a core of another K gets its own share from a first fit, and the fit is run again
C_M_SHARE = 24 / 328
SHARE_TOLERANCE = 0.05

# ring ranges, from lw_mult_core.sp and the z2_sink bench
Y1_TOP_V = 0.65          # CCII1's pMOS pair follows TMR up to here
Z2_FLOOR_V = 0.18        # Z2 sinks at least 95% of the R_n current from here up
V_R_MIN_V = 0.10         # smallest drop on R_k and R_n that keeps the offsets under 5% of ICHG

K_SWEEP = (5, 10, 15, 20, 25)

# loads on lw_iref's outputs that the lw_out decks do not use; IB_OUT gets none, because a diode
# there beside lw_out's own took a fifth of its bias and lengthened the start wait by 25%
IREF_LOADS = """XLCMP ib_cmp ib_cmp 0 0 sg13_lv_nmos w=0.5u l=10u
XLREF 0 vref 0 0 sg13_lv_nmos w=2u l=2u
"""
# the core and lw_mult joined as at the top level, biased by lw_iref as the ceq bench does
IREF_BIAS = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "benches", "iref_bias.inc")
RING = f""".include {os.path.normpath(IREF_BIAS)}
XCORE vdd 0 tmr tmr xm xm b b xn xn pb ib lw_mult_core
XCTL vdd 0 ichg tmr xm v0 dis done ib pb lw_mult
"""

OPTIONS = ".options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13"

# The AC decks go straight to gmin stepping: the plain first Newton pass met a singular matrix at
# an inner node of R_n's extraction at some TMR levels, and only then recovered.
AC_OPTIONS = OPTIONS + " noopiter"

SUPPLY = "Vsup vin 0 {vdd}\nRsup vin vdd 10"

# The transient decks start from 0 V with uic and ramp the supply, as a power-up does. A DC
# operating point of lw_out fell back to a transient one or failed, and even the all-zero point
# met a singular matrix at an rppd node before gmin stepping recovered.
RAMP = 10e-6
SETTLE = 150e-6
RAMPED_SUPPLY = f"Vsup vin 0 pwl(0 0 {RAMP:g} {{vdd}})\nRsup vin vdd 10"


# equations

def c_eq_of_k(k, c_m, c_tmr):
    """Capacitance at TMR of a core with ratio k."""
    if k < 0:
        raise ValueError(f"K = {k} is negative")
    return k * c_m + c_tmr


def k_effective(c_eq, c_m, c_tmr):
    if c_m <= 0:
        raise ValueError(f"C_m = {c_m} is not positive")
    return (c_eq - c_tmr) / c_m


def ramp_time(c_eq, v0, v_trip, ichg):
    """Time for ICHG to take C_eq from V0 to the trip point."""
    if v_trip <= v0:
        raise ValueError(f"trip point {v_trip} V is not above V0 = {v0} V")
    if ichg <= 0:
        raise ValueError(f"ICHG = {ichg} A is not positive")
    return c_eq * (v_trip - v0) / ichg


def string_ramp_time(n, k, c_m, c_tmr, r_t):
    """The same ramp written from the trip string: N (K C_m + C_TMR) R_t, with R_t = (VTRIP - V0) / ITRIP."""
    return n * c_eq_of_k(k, c_m, c_tmr) * r_t


def lag_share(k, c_m, c_tmr):
    """K C_m / C_eq: the part of C_eq that is multiplied, and so lags behind TMR."""
    return k * c_m / c_eq_of_k(k, c_m, c_tmr)


def lag_of_k(k, lag, k_eff, c_m, c_tmr):
    """The lag at ratio k, scaled from the lag measured at k_eff.

    CCII1 drives C_m with one pole, tau = C_m / g_m, which K does not touch. Once the ramp is
    steady the top of C_m trails TMR by tau times the slope, and that charge left behind makes
    the ramp lead by tau K C_m / C_eq. So the lag scales with K C_m / C_eq.

    CCII1's standing offset (X 13 to 17 mV above Y with no C_m current) adds a lag in proportion to
    K that this scaling leaves out. From K = 8 to 16 the curve stays within 25 us of the bench run
    at each K.
    """
    return lag * lag_share(k, c_m, c_tmr) / lag_share(k_eff, c_m, c_tmr)


def reset_delay(start, ramp, lag, out):
    return start + ramp + lag + out


def error_pct(model, transistors):
    if transistors <= 0:
        raise ValueError(f"transistor delay {transistors} s is not positive")
    return abs(model - transistors) / transistors * 100


def ring_drop(k, ichg, r_n, c_m, c_tmr):
    """Drop on R_n (and R_k) during a steady ramp: the multiplied share of ICHG in R_n."""
    return ichg * r_n * lag_share(k, c_m, c_tmr)


def smallest_k(v_r_at, k_eff, c_m, c_tmr, v_min=V_R_MIN_V, ks=range(1, 101)):
    """Smallest whole K whose ring drop, scaled from v_r_at measured at k_eff, reaches v_min."""
    for k in ks:
        if v_r_at * lag_share(k, c_m, c_tmr) / lag_share(k_eff, c_m, c_tmr) >= v_min:
            return k
    raise MeasureError(f"no K up to {ks[-1]} gives {v_min * 1e3:.0f} mV on R_n")


def number(figures, name, low=None, high=None):
    """A block run's figure, which must be there, finite and inside (low, high)."""
    if name not in figures:
        raise MeasureError(f"block run printed no {name}")
    value = figures[name]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number: {value!r}")
    if low is not None and value <= low or high is not None and value >= high:
        raise MeasureError(f"{name} = {value:g} is outside ({low}, {high})")
    return value


# block decks

def _bias_deck():
    """lw_iref into lw_out's trip string, ICHG held near mid-ramp, read once everything has settled."""
    window = f"from={SETTLE - 20e-6:g} to={SETTLE:g}"
    return f"""{OPTIONS}
{RAMPED_SUPPLY}
XIREF vdd 0 ib_cmp ib_cc ib_out ichg_ref itrip_ref vref lw_iref
Vichg ichg_ref ichg 0
Vhold ichg 0 {MID_RAMP_V}
Vitrip itrip_ref itrip 0
XLCC ib_cc ib_cc 0 0 sg13_lv_nmos w=4u l=4u
{IREF_LOADS}
Vgood good 0 0
Vtmr tmr 0 {MID_RAMP_V}
XOUT vdd 0 tmr itrip ib_out good v0 dis done rstn lw_out
Cload rstn 0 1p
XLOAD load rstn vdd 0 sg13g2_inv_1
.save i(Vichg) i(Vitrip) v(v0) v(xout.v1) v(itrip)
.control
tran 1u {SETTLE:g} uic
meas tran m_ichg avg i(Vichg) {window}
meas tran m_itrip avg i(Vitrip) {window}
meas tran m_v0 avg v(v0) {window}
meas tran m_v1 avg v(xout.v1) {window}
meas tran m_vtrip avg v(itrip) {window}
let f_ichg = m_ichg * 1e9
let f_itrip = m_itrip * 1e9
echo "ichg_na = $&f_ichg"
echo "itrip_na = $&f_itrip"
echo "v0_v = $&m_v0"
echo "v1_v = $&m_v1"
echo "vtrip_v = $&m_vtrip"
.endc"""


def _ceq_deck(v0, levels, share=C_M_SHARE):
    """C_eq at TMR as the ceq bench fits it, at each level, with share of ICHG sunk at the top of C_m."""
    runs = []
    for k, level in enumerate(levels):
        runs.append(f"""alterparam vtmr = {level:.5f}
reset
op
let f_ichg = i(Vichg)
let f_sink = f_ichg * {share:.6f}
alterparam ic = $&f_sink
reset
op
let f_vr = v(b) * 1e3
echo "vr_{k}_mv = $&f_vr"
ac lin 1 10 10
let f_ceq = imag(1 / v(tmr)) / (2 * pi * real(frequency)) * 1e12
echo "ceq_{k}_pf = $&f_ceq"
""")
    return f"""{AC_OPTIONS}
.param vtmr=0.35 ic=0
{SUPPLY}
Vdis dis 0 0
Vdone done 0 0
Vv0 v0 0 {v0:.5f}
Vtmr vt 0 {{vtmr}}
Lfeed vt tmr 1e12
Isink xm 0 {{ic}}
Iac 0 tmr dc 0 ac 1
{RING}.control
{"".join(runs)}.endc"""


def _split_deck(v0, level, share=C_M_SHARE, options=AC_OPTIONS):
    """C_TMR and C_m apart, on the ceq run's operating point at one level.

    1 F to VSS holds one node still at 10 Hz. With B held, Z2 does not move and TMR sees C_TMR
    and its own loads. Holding the top of C_m instead does not do it, because Z1 copies CCII1's
    output current whatever carries it. With TMR held, the top of C_m sees C_m and CCII1's output
    conductance, which the fit drops. A parked core (DONE) would need no 1 F, but its operating
    point failed at slow_cold, where every node of the unbiased core floats.
    """
    return f"""{options}
.param ic=0 actmr=1 acxm=0 cb=1 ctmr=1e-18
{SUPPLY}
Vdis dis 0 0
Vdone done 0 0
Vv0 v0 0 {v0:.5f}
Vtmr vt 0 {level:.5f}
Lfeed vt tmr 1e12
Isink xm 0 {{ic}}
Iac 0 tmr dc 0 ac {{actmr}}
Iacm 0 xm dc 0 ac {{acxm}}
Cholda b 0 {{cb}}
Cholds tmr 0 {{ctmr}}
{RING}.control
op
let f_sink = i(Vichg) * {share:.6f}
alterparam ic = $&f_sink
reset
ac lin 1 10 10
let f_ctmr = imag(1 / v(tmr)) / (2 * pi * real(frequency)) * 1e12
echo "c_tmr_pf = $&f_ctmr"
alterparam actmr = 0
alterparam acxm = 1
alterparam cb = 1e-18
alterparam ctmr = 1
reset
ac lin 1 10 10
let f_cm = imag(1 / v(xm)) / (2 * pi * real(frequency)) * 1e12
echo "c_m_pf = $&f_cm"
.endc"""


def _trip_deck(v0, vtrip, slope, timing):
    """lw_out in its timing state: GOOD rises with TMR at V0, then TMR ramps through VTRIP at slope."""
    good, jump, ramp_from, ramp_to = timing
    rise = (ramp_to - ramp_from) / slope
    stop = jump + 20e-6 + rise
    return f"""{OPTIONS}
{RAMPED_SUPPLY}
XIREF vdd 0 ib_cmp ib_cc ib_out ichg itrip vref lw_iref
XLCC ib_cc ib_cc 0 0 sg13_lv_nmos w=4u l=4u
XLCHG ichg ichg 0 0 sg13_lv_nmos w=0.5u l=10u
{IREF_LOADS}
Vgood good 0 pwl(0 0 {good:.6g} 0 {good + 1e-6:.6g} {{vdd}})
Vtmr tmr 0 pwl(0 {v0:.5f} {jump:.6g} {v0:.5f} {jump + 20e-6:.6g} {ramp_from:.5f} {stop:.6g} {ramp_to:.5f})
XOUT vdd 0 tmr itrip ib_out good v0 dis done rstn lw_out
Cload rstn 0 1p
XLOAD load rstn vdd 0 sg13g2_inv_1
.save v(tmr) v(good) v(dis) v(done) v(rstn)
.control
tran 0.2u {stop:.6g} uic
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(tmr) v(good) v(dis) v(done) v(rstn)
.endc"""


def _lag_deck(v0, release, stop):
    """lw_iref, lw_mult_core and lw_mult: TMR held at V0 while DIS, then charged by ICHG."""
    return f"""{OPTIONS}
{RAMPED_SUPPLY}
Vdis dis 0 pwl(0 0 {RAMP:g} {{vdd}} {release:.6g} {{vdd}} {release + 1e-6:.6g} 0)
Vdone done 0 0
Vv0 v0 0 {v0:.5f}
{RING}.save v(tmr) v(dis) v(xm) v(b)
.control
tran 1u {stop:.6g} uic
set wr_singlescale
set wr_vecnames
wrdata lag.txt v(tmr) v(dis) v(xm) v(b)
.endc"""


# waveforms

def _first(times, what):
    if not times:
        raise MeasureError(f"no {what}")
    return times[0]


def trip_waveform(path, vdd, jump):
    """(start, trip level, output delay) from the lw_out run: GOOD to DIS, TMR at DONE, DONE to RESET_N."""
    table = read_table(path, ["time", "v(tmr)", "v(good)", "v(dis)", "v(done)", "v(rstn)"])
    time, half = table["time"], vdd / 2
    good = _first(crossings(time, table["v(good)"], half, "rise"), "rise of GOOD")
    clear = _first([t for t in crossings(time, table["v(dis)"], half, "fall") if t > good], "fall of DIS after GOOD")
    if clear >= jump:
        raise MeasureError(f"DIS still set when TMR leaves V0 at {jump * 1e6:.0f} us")
    done = _first([t for t in crossings(time, table["v(done)"], half, "rise") if t > clear], "rise of DONE")
    release = _first([t for t in crossings(time, table["v(rstn)"], half, "rise") if t > clear], "rise of RESET_N")
    if release < done:
        raise MeasureError("RESET_N rises before DONE")
    return clear - good, value_at(time, table["v(tmr)"], done), release - done


def ramp_waveform(path, vdd, v_trip):
    """Time from DIS falling to TMR reaching the trip level, in the lag run."""
    table = read_table(path, ["time", "v(tmr)", "v(dis)"])
    time = table["time"]
    release = _first(crossings(time, table["v(dis)"], vdd / 2, "fall"), "fall of DIS")
    reach = _first([t for t in crossings(time, table["v(tmr)"], v_trip, "rise") if t > release],
                   f"TMR reaching {v_trip:.4f} V after DIS falls")
    return reach - release


# the part

def figures(sim, corner):
    vdd = corner["vdd"]

    bias = sim.run("delay_bias", "Lode-Warden model: ICHG, ITRIP, V0 and VTRIP", _bias_deck(),
                   ["ichg_na", "itrip_na", "v0_v", "v1_v", "vtrip_v"])
    ichg = number(bias, "ichg_na", 20, 200) * 1e-9      # under 20 nA lw_iref has not started
    itrip = number(bias, "itrip_na", 0, 200) * 1e-9
    v0 = number(bias, "v0_v", 0, vdd)
    vtrip = number(bias, "vtrip_v", v0, vdd)
    n = itrip / ichg
    r_t = (vtrip - v0) / itrip

    # C_eq first over V0 to VTRIP, since the trip point needs the slope
    levels = [v0 + share * (vtrip - v0) for share in CEQ_SHARES]
    names = [f"ceq_{k}_pf" for k in range(len(levels))] + [f"vr_{k}_mv" for k in range(len(levels))]
    share = C_M_SHARE
    for attempt in range(2):
        ceq = sim.run("delay_ceq", "Lode-Warden model: C_eq at TMR", _ceq_deck(v0, levels, share), names)
        c_eqs = [number(ceq, f"ceq_{k}_pf", 50, 1000) * 1e-12 for k in range(len(levels))]
        c_eq = sum(c_eqs) / len(c_eqs)
        # With the larger output mirrors of CCII1 this operating point failed every gmin and source
        # step at slow_cold when the first Newton pass was skipped, and a plain first pass finds it.
        # Elsewhere the plain pass met a singular matrix, so it is only the second try.
        split_title = "Lode-Warden model: C_TMR and C_m apart"
        split_level = levels[len(levels) // 2]
        try:
            passive = sim.run("delay_split", split_title, _split_deck(v0, split_level, share), ["c_tmr_pf", "c_m_pf"])
        except MeasureError:
            passive = sim.run("delay_split_newton", split_title, _split_deck(v0, split_level, share, OPTIONS),
                              ["c_tmr_pf", "c_m_pf"])
        c_tmr = number(passive, "c_tmr_pf", 1, 500) * 1e-12
        c_m = number(passive, "c_m_pf", 1, 500) * 1e-12
        fitted = c_m / c_eq
        if abs(fitted / share - 1) <= SHARE_TOLERANCE:
            break
        share = fitted
    else:
        raise MeasureError(f"the C_m share of ICHG moved from {share:.4f} to {fitted:.4f} on the second fit")
    k_eff = k_effective(c_eq, c_m, c_tmr)
    v_r = number(ceq, f"vr_{len(levels) // 2}_mv", 0, 1000) * 1e-3

    # trip point at the corner's own slope
    slope = ichg / c_eq
    timing = (SETTLE, SETTLE + 100e-6, vtrip - 0.03, vtrip + 0.04)
    sim.run("delay_trip", "Lode-Warden model: lw_out start wait, trip point and output delay",
            _trip_deck(v0, vtrip, slope, timing))
    start, v_trip, out = trip_waveform(sim.path("trip.txt"), vdd, timing[1])

    # lag of the ring from a block transient
    ramp = ramp_time(c_eq, v0, v_trip, ichg)
    release = SETTLE + 100e-6
    sim.run("delay_lag", "Lode-Warden model: ring lag, TMR charged from V0 by ICHG",
            _lag_deck(v0, release, release + 1.3 * ramp + 100e-6))
    measured = ramp_waveform(sim.path("lag.txt"), vdd, v_trip)
    lag = measured - ramp

    delay = reset_delay(start, ramp, lag, out)
    result = OrderedDict()
    result["delay_model_ms"] = delay * 1e3
    result["start_us"] = start * 1e6
    result["ramp_ms"] = ramp * 1e3
    result["lag_us"] = lag * 1e6
    result["out_us"] = out * 1e6
    result["ramp_block_ms"] = measured * 1e3
    result["ramp_string_ms"] = string_ramp_time(n, k_eff, c_m, c_tmr, r_t) * 1e3
    result["ichg_na"] = ichg * 1e9
    result["itrip_na"] = itrip * 1e9
    result["mirror_n"] = n
    result["v0_v"] = v0
    result["vtrip_v"] = vtrip
    result["trip_v"] = v_trip
    result["r_t_mohm"] = r_t * 1e-6
    for k, value in enumerate(c_eqs):
        result[f"ceq_{k}_pf"] = value * 1e12
    result["ceq_pf"] = c_eq * 1e12
    result["c_tmr_pf"] = c_tmr * 1e12
    result["c_m_pf"] = c_m * 1e12
    result["k_eff"] = k_eff
    result["c_m_share"] = share
    result["tau_us"] = -lag / lag_share(k_eff, c_m, c_tmr) * 1e6
    for k in K_SWEEP:
        ramp_k = ramp_time(c_eq_of_k(k, c_m, c_tmr), v0, v_trip, ichg)
        result[f"delay_k{k}_ms"] = reset_delay(start, ramp_k, lag_of_k(k, lag, k_eff, c_m, c_tmr), out) * 1e3

    # where the model holds
    result["vr_mv"] = v_r * 1e3
    result["k_min"] = smallest_k(v_r, k_eff, c_m, c_tmr)
    result["y1_headroom_mv"] = (Y1_TOP_V - v_trip) * 1e3
    result["z2_headroom_mv"] = (v0 - Z2_FLOOR_V) * 1e3
    return result
