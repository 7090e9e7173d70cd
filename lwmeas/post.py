"""Figures of the Lode-Warden benches, computed from what each deck wrote in its run folder.

Usage: python3 -m lwmeas.post BENCH [FOLDER]. FOLDER defaults to $SIGNOFF_DIR. Prints
'name = value' lines; exits non-zero with a message when a file or an edge is missing.
"""

import glob
import os
import re
import sys

from .wave import (MeasureError, average, crossings, farthest_from, first_at_or_after,
                   logic_edges, phase_margin, print_figures, read_table, value_at)

VTH_RISE_MAX = 1.06
RAMP_START_V = 0.6
SUPPLY_REARM_V = 0.05
GOOD_SEARCH_V = 0.1


def _edges_of(table, name):
    return logic_edges(table["time"], table[name], table["v(vdd)"])


def _rises(edges):
    return [t for t, kind in edges if kind == "rise"]


def _after(times, start, what):
    found = first_at_or_after(times, start)
    if found is None:
        raise MeasureError(f"no {what} after {start * 1e3:.3f} ms")
    return found


POR_COLUMNS = ["time", "v(vdd)", "v(rstn)", "v(xdut.good)", "v(xdut.dis)", "v(xdut.done)",
               "v(xdut.tmr)", "v(xdut.v0)", "v(xdut.vref)"]

# VREF is compared with its value 1 us before a DONE edge over the 1 ms after it. ICHG's mirror
# is switched off through an edge of about 0.3 ms, and the window must hold all of it.
VREF_BEFORE = 1e-6
VREF_WINDOW = 1e-3


def _midway(table, name, edge):
    """Time at which a logic signal last crossed half its supply before the sample of its edge."""
    time, signal, supply = table["time"], table[name], table["v(vdd)"]
    k = time.index(edge)
    side = signal[k] > supply[k] / 2
    while k > 0 and (signal[k - 1] > supply[k - 1] / 2) == side:
        k -= 1
    if k == 0:
        return edge
    before, after = signal[k - 1] - supply[k - 1] / 2, signal[k] - supply[k] / 2
    return time[k - 1] + before / (before - after) * (time[k] - time[k - 1])


def _last_below(time, value, level, before):
    """Last sample time before `before` at which value lies under level (the first time if none)."""
    found = time[0]
    for t, v in zip(time, value):
        if t >= before:
            break
        if v < level:
            found = t
    return found


def starts(table, supply_rises, vth_rise):
    """(GOOD rise, DIS fall) for each supply crossing of the rising threshold, at half the supply.

    The rising threshold is read on the slow power-up ramp, where the stack lags, so on a faster
    return GOOD can rise before the supply crosses it. Each GOOD rise is looked for from the last
    time the supply lay GOOD_SEARCH_V below that threshold.
    """
    time, vdd = table["time"], table["v(vdd)"]
    good_rises = _rises(_edges_of(table, "v(xdut.good)"))
    dis_falls = [t for t, kind in _edges_of(table, "v(xdut.dis)") if kind == "fall"]
    found = []
    for crossing in supply_rises:
        good = _after(good_rises, _last_below(time, vdd, vth_rise - GOOD_SEARCH_V, crossing), "GOOD rise")
        clear = _after(dis_falls, good, "fall of DIS")
        found.append((_midway(table, "v(xdut.good)", good), _midway(table, "v(xdut.dis)", clear)))
    return found


def vref_step(table, edges):
    """Largest |VREF - VREF before the edge| within VREF_WINDOW after each of edges, in V."""
    time, vref = table["time"], table["v(xdut.vref)"]
    if not edges:
        raise MeasureError("no DONE edge to judge VREF at")
    worst = 0.0
    for edge in edges:
        before = value_at(time, vref, edge - VREF_BEFORE)
        if edge + VREF_WINDOW > time[-1]:
            raise MeasureError(f"waveform ends within {VREF_WINDOW * 1e6:.0f} us of a DONE edge")
        inside = [abs(v - before) for t, v in zip(time, vref) if edge <= t <= edge + VREF_WINDOW]
        worst = max([worst] + inside)
    return worst


def por(folder):
    table = read_table(os.path.join(folder, "por.txt"), POR_COLUMNS)
    time, vdd = table["time"], table["v(vdd)"]
    good_rises = _rises(_edges_of(table, "v(xdut.good)"))
    if not good_rises:
        raise MeasureError("GOOD never rises")
    vth_rise = value_at(time, vdd, good_rises[0])
    supply_crossings = crossings(time, vdd, vth_rise, "rise", rearm=SUPPLY_REARM_V)
    if len(supply_crossings) < 2:
        raise MeasureError(f"supply crosses {vth_rise:.3f} V upwards {len(supply_crossings)} times, not 2")
    reset_edges = _edges_of(table, "v(rstn)")
    releases = _rises(reset_edges)
    first = _after(releases, supply_crossings[0], "RESET_N release")
    second = _after(releases, supply_crossings[1], "second RESET_N release")
    figures = {
        "delay1_ms": (first - supply_crossings[0]) * 1e3,
        "delay2_ms": (second - supply_crossings[1]) * 1e3,
        "edges": len(reset_edges),
        "vth_rise_seen_v": vth_rise,
    }
    for number, (good, clear) in enumerate(starts(table, supply_crossings[:2], vth_rise), start=1):
        pedestal = value_at(time, table["v(xdut.tmr)"], clear) - value_at(time, table["v(xdut.v0)"], clear)
        figures[f"pedestal{number}_mv"] = abs(pedestal) * 1e3
        figures[f"start{number}_us"] = (clear - good) * 1e6
    # DONE falls only when DIS sets, which happens only while the supply is falling, so those
    # edges are swamped by the supply's own pull on VREF; the releases are judged.
    done_rises = _rises(_edges_of(table, "v(xdut.done)"))
    figures["vref_step_mv"] = vref_step(table, done_rises) * 1e3
    return figures


def rst_peak(time, vdd, reset, start_v=RAMP_START_V, stop_v=VTH_RISE_MAX):
    """Highest reset/supply while the supply rises from start_v to stop_v, over every power-up."""
    peak = None
    for begin in crossings(time, vdd, start_v, "rise", rearm=SUPPLY_REARM_V):
        ends = [t for t in crossings(time, vdd, stop_v, "rise", rearm=SUPPLY_REARM_V) if t > begin]
        if not ends:
            raise MeasureError(f"supply never reaches {stop_v} V after {begin * 1e3:.3f} ms")
        for t, v, s in zip(time, reset, vdd):
            if begin <= t <= ends[0] and s > 0:
                peak = v / s if peak is None else max(peak, v / s)
    if peak is None:
        raise MeasureError(f"supply never rises through {start_v} V")
    return peak


def _delays_from_good(table):
    """Release time after each rise of GOOD that leads to a release, in ms."""
    releases = _rises(_edges_of(table, "v(rstn)"))
    delays = []
    for good in _rises(_edges_of(table, "v(xdut.good)")):
        release = first_at_or_after(releases, good)
        if release is not None:
            delays.append((release - good) * 1e3)
    return delays


def ramp(folder):
    table = read_table(os.path.join(folder, "ramp.txt"), ["time", "v(vdd)", "v(rstn)", "v(xdut.good)"])
    figures = {"rst_peak": rst_peak(table["time"], table["v(vdd)"], table["v(rstn)"]),
               "edges": len(_edges_of(table, "v(rstn)"))}
    delays = _delays_from_good(table)
    if not delays:
        raise MeasureError("RESET_N is never released after GOOD rises")
    figures["delay_ms"] = delays[0]
    if len(crossings(table["time"], table["v(vdd)"], RAMP_START_V, "rise", rearm=SUPPLY_REARM_V)) > 1:
        if len(delays) < 2:
            raise MeasureError("RESET_N is not released again after the power loss")
        figures["delay_loss_ms"] = delays[-1]
    return figures


# The delay's current is averaged from IQ_AFTER_GOOD after GOOD rises to IQ_BEFORE_RELEASE before the
# release, so it leaves out the conveyors' start; the monitoring current from IQ_AFTER_GOOD after the
# release to the end.
IQ_AFTER_GOOD = 0.3e-3
IQ_BEFORE_RELEASE = 0.1e-3


def iq(folder):
    table = read_table(os.path.join(folder, "iq.txt"), ["time", "v(vdd)", "v(rstn)", "v(xdut.good)", "isup"])
    time, current = table["time"], table["isup"]
    good = _rises(_edges_of(table, "v(xdut.good)"))
    if not good:
        raise MeasureError("GOOD never rises")
    release = _after(_rises(_edges_of(table, "v(rstn)")), good[0], "RESET_N release")
    timing = average(time, current, good[0] + IQ_AFTER_GOOD, release - IQ_BEFORE_RELEASE)
    monitoring = average(time, current, release + IQ_AFTER_GOOD, time[-1])
    return {"i_delay_ua": abs(timing) * 1e6, "i_monitor_ua": abs(monitoring) * 1e6,
            "i_ua": max(abs(timing), abs(monitoring)) * 1e6}


PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_figures(path):
    """'name = number' lines of an ngspice log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = PRINTED.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasureError(f"{path}: not a number in {line.strip()!r}") from None
    return found


def iref_start(folder):
    values = printed_figures(os.path.join(folder, "run.log"))
    names = ("i_ramp10us_na", "i_ramp10ms_na", "i_ic_na")
    missing = [n for n in names if n not in values]
    if missing:
        raise MeasureError(f"run.log lacks {', '.join(missing)}")
    if values["i_ic_na"] <= 0:
        raise MeasureError(f"reference current from the initial condition is {values['i_ic_na']} nA")
    ratios = [values["i_ramp10us_na"] / values["i_ic_na"], values["i_ramp10ms_na"] / values["i_ic_na"]]
    return {"ratio": farthest_from(ratios, 1.0)}


def cc_loop(folder):
    figures = {}
    for group in (1, 2):
        files = sorted(glob.glob(os.path.join(folder, f"loop_cc{group}_*.txt")))
        if not files:
            raise MeasureError(f"no loop_cc{group}_*.txt in {folder}")
        margins = []
        for path in files:
            table = read_table(path)
            names = list(table)
            if len(names) != 3:
                raise MeasureError(f"{path}: expected frequency, real and imaginary columns")
            margins.append(phase_margin(*(table[n] for n in names)))
        figures[f"pm{group}_deg"] = min(margins)
    return figures


def hold_loop(folder):
    path = os.path.join(folder, "hold_loop.txt")
    table = read_table(path)
    names = list(table)
    if len(names) != 3:
        raise MeasureError(f"{path}: expected frequency, real and imaginary columns")
    return {"pm_deg": phase_margin(*(table[n] for n in names))}


def brownout(folder):
    values = printed_figures(os.path.join(folder, "run.log"))
    if "vfall_v" not in values:
        raise MeasureError("run.log lacks vfall_v")
    level = values["vfall_v"] - 0.05
    table = read_table(os.path.join(folder, "brownout.txt"), ["time", "v(vdd)", "v(rstn)"])
    time, vdd = table["time"], table["v(vdd)"]
    # the step is the first arrival at its level after the supply has reached its top
    top = max(vdd)
    settled = next((t for t, v in zip(time, vdd) if v >= top - 0.02), None)
    arrived = [t for t, v in zip(time, vdd) if t > settled and v <= level + 0.5e-3]
    if not arrived:
        raise MeasureError(f"supply never gets to {level:.3f} V")
    edges = _edges_of(table, "v(rstn)")
    before = [r > 0.7 * v for t, r, v in zip(time, table["v(rstn)"], vdd) if arrived[0] - 50e-6 <= t < arrived[0] - 2e-6]
    if not before or not all(before):
        raise MeasureError("RESET_N was not released before the step")
    falls = [t for t, kind in edges if kind == "fall" and t > arrived[0] - 5e-6]
    if not falls:
        raise MeasureError("RESET_N is not asserted after the step")
    # an assertion before the supply has got all the way down counts as zero
    return {"assert_us": max(0.0, falls[0] - arrived[0]) * 1e6, "vstep_v": level}


def dip(folder):
    """Delay after every dip that asserts RESET_N, from GOOD's return to the release."""
    table = read_table(os.path.join(folder, "dip.txt"), ["time", "v(vdd)", "v(rstn)", "v(xdut.good)"])
    edges = _edges_of(table, "v(rstn)")
    releases = _rises(edges)
    if not releases:
        raise MeasureError("RESET_N is never released")
    falls = [t for t, kind in edges if kind == "fall" and t > releases[0]]
    if not falls:
        raise MeasureError("no dip asserts RESET_N")
    good_rises = _rises(_edges_of(table, "v(xdut.good)"))
    delays = []
    for fall in falls:
        back = _after(good_rises, fall, "return of GOOD")
        delays.append((_after(releases, back, "release after a dip") - back) * 1e3)
    return {"delay_min_ms": min(delays), "asserted": len(falls)}


BENCHES = {"por": por, "ramp": ramp, "iq": iq, "iref_start": iref_start, "cc_loop": cc_loop,
           "hold_loop": hold_loop, "brownout": brownout, "dip": dip}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m lwmeas.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("lwmeas.post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"lwmeas.post {argv[1]}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
