"""Operating point of the whole circuit from a transient: every bias branch of lw_iref, in nA.

A copy of the top level gets a 0 V ammeter in series with each bias output of lw_iref (bench-only
probes; the product netlist is not changed). The circuit powers up at the corner's supply, and the
currents are read during the delay (0.6 ms after power-up) and while monitoring (after release).
"""

import os
import sys

from .ngspice import bench_environment, run
from .trim import top_level
from .wave import MeasureError, first_at_or_after, logic_edges, print_figures, read_table, value_at

BRANCHES = ["IB_CMP", "IB_CC", "IB_OUT", "ICHG", "ITRIP"]
STOP_MS = 6.0


def probed_top(top):
    """The top level with lw_iref's bias outputs renamed NET_P and an ammeter from NET_P to NET."""
    lines = top.splitlines()
    found = [i for i, line in enumerate(lines) if line.split() and line.split()[-1] == "lw_iref"]
    if len(found) != 1:
        raise MeasureError("the top level has no single lw_iref instance")
    fields = lines[found[0]].split()
    missing = [net for net in BRANCHES if net not in fields[1:-1]]
    if missing:
        raise MeasureError(f"lw_iref instance lacks nets {', '.join(missing)}")
    fields = [f"{f}_P" if f in BRANCHES else f for f in fields]
    meters = [f"VAM_{net} {net}_P {net} 0" for net in BRANCHES]
    lines[found[0]] = " ".join(fields)
    lines[found[0] + 1:found[0] + 1] = meters
    return "\n".join(lines) + "\n"


def deck(header, netlist, top, trim_code):
    probes = " ".join(f"i(v.xdut.vam_{net.lower()})" for net in BRANCHES)
    return f"""Lode-Warden bias branches
.include {header}
.include {netlist}
{top}
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
Vsup vin 0 pwl(0 0 100u {{vdd}})
Rsup vin vdd 10
.include {trim_code}
XDUT vdd 0 t3 t2 t1 t0 rstn lode_warden
Cload rstn 0 1p
XLOAD load rstn vdd 0 sg13g2_inv_1
.save v(vdd) v(rstn) i(vsup) {probes}
.control
tran 1u {STOP_MS}m
let isup = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata oppoint.txt v(vdd) v(rstn) isup {probes}
.endc
.end
"""


def figures(path):
    names = [f"i(v.xdut.vam_{net.lower()})" for net in BRANCHES]
    table = read_table(path, ["time", "v(vdd)", "v(rstn)", "isup"] + names)
    time = table["time"]
    release = first_at_or_after([t for t, k in logic_edges(time, table["v(rstn)"], table["v(vdd)"]) if k == "rise"], 0)
    if release is None:
        raise MeasureError("RESET_N is never released")
    states = {"delay": 0.6e-3, "monitor": min(time[-1], release + 0.5e-3)}
    if states["delay"] >= release:
        raise MeasureError("the release comes before 0.6 ms")
    result = {}
    for state, when in states.items():
        result[f"idd_{state}_na"] = value_at(time, table["isup"], when) * 1e9
        for net, name in zip(BRANCHES, names):
            result[f"{net.lower()}_{state}_na"] = value_at(time, table[name], when) * 1e9
    return result


def main():
    environment = bench_environment("lwmeas.oppoint")
    if environment is None:
        return 2
    folder, header, netlist = environment
    try:
        run(folder, "oppoint", deck(header, netlist, probed_top(top_level(os.getcwd())),
                                     os.path.join(os.getcwd(), "benches", "trim_code.inc")))
        values = figures(os.path.join(folder, "oppoint.txt"))
    except MeasureError as error:
        print(f"lwmeas.oppoint: {error}", file=sys.stderr)
        return 1
    print_figures(values, 4)
    return 0

if __name__ == "__main__":
    sys.exit(main())
