"""Comparator noise and false trips, an estimate from .noise (ngspice's devices are silent in transient)."""

import math
import os
from collections import OrderedDict

from lwmeas.wave import MeasureError, read_table

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SECONDS_PER_YEAR = 365.25 * 86400

RESISTOR_TOLERANCE = 0.20
RESISTOR_CURRENT = 100e-9
MARGIN_V = 0.015
TRIM_CODE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "trim_code.inc")
POINTS_PER_DECADE = 50
LOW_HZ = 1.0
TOP_HZ = (1e8, 1e10)
TAIL_LIMIT = 0.01
MOMENT_TAIL_LIMIT = 0.05
MIN_GAIN = 1e3

SPECTRUM_COLUMNS = ("frequency", "onoise_spectrum", "inoise_spectrum")


# arithmetic

def thermal_density(resistance, temp_c):
    """4 k T R in V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * resistance


def integrate(freq, density):
    """Trapezoid of density over freq (a log grid is fine: the rule needs no even spacing)."""
    if len(freq) != len(density) or len(freq) < 2:
        raise MeasureError("a spectrum needs at least two points and one density a frequency")
    total = 0.0
    for k in range(1, len(freq)):
        step = freq[k] - freq[k - 1]
        if step <= 0:
            raise MeasureError(f"frequencies do not rise at {freq[k]:g} Hz")
        total += step * (density[k] + density[k - 1]) / 2
    return total


def tail_share(freq, density, decades=1.0):
    """Share of the integral that lies in the top decades of the band."""
    start = freq[-1] / 10 ** decades
    kept = [k for k, f in enumerate(freq) if f >= start * (1 - 1e-9)]
    if len(kept) < 2:
        raise MeasureError("the band holds too few points for a tail check")
    total = integrate(freq, density)
    if total <= 0:
        raise MeasureError("the noise integral is not positive")
    return integrate([freq[k] for k in kept], [density[k] for k in kept]) / total


def rms_frequency(freq, density):
    """sqrt of the second moment of a one-sided density over its integral, in Hz."""
    moment = integrate(freq, [f * f * s for f, s in zip(freq, density)])
    return math.sqrt(moment / integrate(freq, density))


def rice_log10_rate(sigma, margin, f_rms):
    """log10 of Rice's rate f_rms exp(-d^2 / (2 sigma^2)) of one-way crossings, per second."""
    if sigma <= 0 or f_rms <= 0:
        raise MeasureError("Rice's rate needs a positive sigma and f_rms")
    return math.log10(f_rms) - margin ** 2 / (2 * sigma ** 2) / math.log(10)


def mean_time_log10_years(log10_rate):
    return -log10_rate - math.log10(SECONDS_PER_YEAR)


def read_spectrum(path):
    """Frequency, output and input-referred densities (V/sqrt(Hz)) of an ngspice wrdata table."""
    table = read_table(path)
    if tuple(table) != SPECTRUM_COLUMNS:
        raise MeasureError(f"{path}: expected columns {' '.join(SPECTRUM_COLUMNS)}, found {' '.join(table)}")
    freq, output, referred = (table[name] for name in SPECTRUM_COLUMNS)
    if any(f <= 0 for f in freq) or any(b <= a for a, b in zip(freq, freq[1:])):
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    if any(v <= 0 for v in output + referred):
        raise MeasureError(f"{path}: a noise density is zero or negative")
    return freq, output, referred


def comparator_noise(freq, output, referred):
    """Input-referred variance as the comparator's output sees it, with the density integrated.

    The output density at GOOD is divided by the comparator's low-frequency gain, which is the
    input-referred density weighted by |A(f) / A(0)|^2. The comparator's own response sets the
    bandwidth (its gain to GOOD is 15 to 20 dB down at 100 kHz): noise above it never moves
    the decision, and a flat integral of the input-referred density to 100 MHz would count it.
    Below the 1 Hz floor the flicker noise is slow wander of the threshold, which belongs to the
    offset and drift budget rather than to noise.
    """
    gain = output[0] / referred[0]
    density = [(v / gain) ** 2 for v in output]
    return integrate(freq, density), density, gain


# decks

LOADS = """* lw_iref's outputs that the comparator does not use, on diodes as in the trim search
XLCC ib_cc ib_cc 0 0 sg13_lv_nmos w=0.5u l=10u ; keeps the IB_CC mirror in saturation
XLOUT ib_out ib_out 0 0 sg13_lv_nmos w=0.5u l=10u ; keeps the IB_OUT mirror in saturation
XLCHG ichg ichg 0 0 sg13_lv_nmos w=0.5u l=10u ; keeps the ICHG mirror in saturation
XLTRIP itrip itrip 0 0 sg13_lv_nmos w=0.5u l=10u ; keeps the ITRIP mirror in saturation
* top-level wire loads and the next stage on GOOD
CWIB ib_cmp 0 3f ; top-level wire load of IB_CMP
CLGOOD good 0 10f ; wire and lw_div's GOOD inputs
"""

IDEAL_VREF = """* VREF from a noiseless source at lw_iref's own level; lw_iref's output keeps a pair gate
XLREF 0 vref 0 0 sg13_lv_nmos w=4u l=2u ; the comparator's input gate, which VREF drives in the circuit
Vref vref_comp 0 dc {level}
"""


def resistor_deck():
    return f""".options sparse
* one R1 unit of lw_iref, fed from a current source so that its own noise reaches the node
XR node 0 0 rppd w=0.5u l=1460u b=0 ; the resistor unit under test
Ifeed 0 node dc {RESISTOR_CURRENT:g} ac 0 ; sets R from the DC drop, noiseless
Btemp temp 0 v=temper ; the temperature the run really used
.control
op
let rppd_ohm = v(node) / {RESISTOR_CURRENT:g}
let sim_temp_c = v(temp)
print rppd_ohm sim_temp_c
noise v(node) Ifeed dec 10 100 10k
setplot previous
let density = mean(onoise_spectrum * onoise_spectrum)
print density
.endc
"""


def comparator_deck(vdd, top_hz, output_file, ideal_level=None):
    if ideal_level is None:
        node, vref_part = "vref", ""
    else:
        node, vref_part = "vref_comp", IDEAL_VREF.format(level=f"{ideal_level:.10g}")
    return f"""* KLU gives wrong .noise results, so the sparse solver is selected
.options sparse
Vsup vin 0 {{vdd}}
Rsup vin vdd 10
XIREF vdd 0 ib_cmp ib_cc ib_out ichg itrip vref lw_iref
XCOMP vdd 0 vdiv {node} ib_cmp good lw_comp
CWREF {node} 0 5f ; top-level wire load of VREF
{vref_part}{LOADS}
* VDIV sits at the trip point: a bench-only feed holds GOOD at half the supply through 1e12 H,
* and 1 F grounds the feed at every analysed frequency, so Vdiv alone drives VDIV there.
* Separate op runs of this deck fail now and then on a singular matrix, so one op does it all.
Efeed feed_raw 0 vol='v({node}) + 1e-3 * ({vdd / 2:.6g} - v(good))' ; loop gain near 1e3 at DC
Lfeed feed_raw feed 1e12 ; opens the feed above 1e-6 Hz
Cfeed feed 0 1 ; AC ground for Vdiv
Vdiv vdiv feed dc 0 ac 1 ; the input source of .noise
.control
op
let vref_v = v({node})
let trip_v = v(vdiv)
let good_v = v(good)
print vref_v
print trip_v
print good_v
noise v(good) Vdiv dec {POINTS_PER_DECADE} {LOW_HZ:g} {top_hz:g}
setplot previous
set wr_singlescale
set wr_vecnames
wrdata {output_file} onoise_spectrum inoise_spectrum
.endc
"""


def divider_deck(trip):
    return f""".options reltol=1e-5 vntol=1e-7 abstol=1e-13
Vsup vin 0 {{vdd}}
Rsup vin vdd 10
* the corner's nominal code and GOOD high: the stack as it stands just above the falling threshold
.include {TRIM_CODE}
Rgood good vdd 1k ; GOOD high, so the HYS element is off
XDIV vdd 0 t3 t2 t1 t0 good vdiv lw_div
.control
dc Vsup 0.7 1.32 1m
let slope = deriv(v(vdiv)) / deriv(v(vdd))
meas dc div_vth_v find v(vdd) when v(vdiv)={trip:.10g}
meas dc div_slope find slope when v(vdiv)={trip:.10g}
let div_ratio = {trip:.10g} / div_vth_v
print div_ratio
.endc
"""


# runs

def resistor_check(sim, corner):
    printed = sim.run("noise_rppd", "Lode-Warden rppd thermal noise check", resistor_deck(),
                      expect=("rppd_ohm", "sim_temp_c", "density"))
    if not abs(printed["sim_temp_c"] - corner["temp"]) <= 0.01:
        raise MeasureError(f"rppd deck ran at {printed['sim_temp_c']:g} C, corner says {corner['temp']:g} C")
    expected = thermal_density(printed["rppd_ohm"], printed["sim_temp_c"])
    error = printed["density"] / expected - 1
    if not abs(error) <= RESISTOR_TOLERANCE:
        raise MeasureError(f"rppd noise is {printed['density']:.4g} V^2/Hz against 4kTR = {expected:.4g} "
                           f"({error * 100:+.1f}%): the kit's resistor noise is not trusted")
    return printed["rppd_ohm"], error


def comparator_run(sim, corner, name, ideal_level=None):
    """Trip point and spectrum at GOOD, widening the band once if the integrands have not fallen off."""
    for top_hz in TOP_HZ:
        output_file = name + ".txt"
        if os.path.exists(sim.path(output_file)):
            os.remove(sim.path(output_file))
        title = f"Lode-Warden comparator noise at its trip point, {name}"
        deck = comparator_deck(corner["vdd"], top_hz, output_file, ideal_level)
        printed = sim.run(name, title, deck, expect=("vref_v", "trip_v", "good_v"))
        if not abs(printed["good_v"] / corner["vdd"] - 0.5) <= 0.2:
            raise MeasureError(f"{name}: GOOD sits at {printed['good_v']:.4g} V, not near half the supply")
        with open(sim.path(name + ".log")) as log:
            if "KLU" in log.read():
                raise MeasureError(f"{name}: ngspice ran .noise with KLU")
        freq, output, referred = read_spectrum(sim.path(output_file))
        variance, density, gain = comparator_noise(freq, output, referred)
        if not gain >= MIN_GAIN:
            raise MeasureError(f"{name}: gain to GOOD is {gain:.3g} at the trip point, the comparator is not linear")
        # f_rms enters the rate as a log, so its moment may keep a larger share in the last decade
        settled = tail_share(freq, density) <= TAIL_LIMIT
        if ideal_level is None:
            moment = [f * f * s for f, s in zip(freq, density)]
            settled = settled and tail_share(freq, moment) <= MOMENT_TAIL_LIMIT
        if settled:
            return printed, freq, density, variance, top_hz
    raise MeasureError(f"{name}: the noise integrands have not fallen off by {TOP_HZ[-1]:g} Hz")


def figures(sim, corner):
    result = OrderedDict()

    rppd_ohm, error = resistor_check(sim, corner)
    result["rppd_unit_kohm"] = rppd_ohm / 1e3
    result["rppd_noise_err_pct"] = error * 100

    printed, freq, density, variance, top_hz = comparator_run(sim, corner, "noise_comp")
    trip = printed["trip_v"]
    alone = comparator_run(sim, corner, "noise_comp_ideal_vref", ideal_level=printed["vref_v"])
    if abs(alone[0]["trip_v"] - trip) > 1e-4:
        raise MeasureError(f"trip point moved from {trip:.6f} to {alone[0]['trip_v']:.6f} V with an ideal VREF")
    sigma = math.sqrt(variance)
    sigma_alone = math.sqrt(alone[3])
    vref_part = math.sqrt(max(variance - alone[3], 0.0))

    divider = sim.run("noise_div", "Lode-Warden divider ratio at the falling threshold", divider_deck(trip),
                      expect=("div_vth_v", "div_slope", "div_ratio"))
    slope = divider["div_slope"]
    if not 0.2 < slope < 0.9:
        raise MeasureError(f"divider slope {slope:.4g} at the threshold is not plausible")

    # A noise step at VDIV equals a supply step divided by the divider's incremental ratio, which
    # we use in place of the DC ratio VDIV / VDD: the stack's offsets make the two differ by a few %.
    margin = MARGIN_V * slope

    f_rms = rms_frequency(freq, density)
    log10_rate = rice_log10_rate(sigma, margin, f_rms)
    log10_years = mean_time_log10_years(log10_rate)

    result["comp_trip_v"] = trip
    result["vref_v"] = printed["vref_v"]
    result["noise_band_top_mhz"] = top_hz / 1e6
    result["noise_est_comp_in_uv"] = sigma * 1e6
    result["noise_est_comp_alone_uv"] = sigma_alone * 1e6
    result["noise_est_vref_part_uv"] = vref_part * 1e6
    result["div_vth_v"] = divider["div_vth_v"]
    result["div_ratio"] = divider["div_ratio"]
    result["div_slope"] = slope
    result["noise_est_vth_rms_mv"] = sigma / slope * 1e3
    result["noise_est_margin_in_mv"] = margin * 1e3
    result["noise_est_f_rms_khz"] = f_rms / 1e3
    result["noise_est_false_trip_log10_per_s"] = log10_rate
    result["noise_est_mtbf_log10_years"] = log10_years
    if log10_years < 300:
        result["noise_est_mtbf_years"] = 10 ** log10_years
    return result
