"""Model bench: each part of the model from its block runs, and the whole circuit's power-up."""

import os
import sys
from collections import OrderedDict

from lwmeas import post
from lwmeas.trim import top_level
from lwmeas.wave import MeasureError, crossings, print_figures, read_table, value_at

from . import delay, noise, threshold
from .spice import Simulator

PARTS = [delay, threshold, noise]

POWER_UP_STOP = 4e-3


def power_up_deck(root):
    """Whole circuit from 0 V: 100 us ramp to VDD, the corner's nominal trim code, RESET_N on its load.

    uic starts from the same all-zero state that the por bench's operating point finds, without
    the first Newton pass, which met singular matrices in the block decks.
    """
    return f"""{top_level(root)}
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
Vsup vin 0 pwl(0 0 100u {{vdd}} {POWER_UP_STOP:g} {{vdd}})
Rsup vin vdd 10
.include {os.path.join(root, "benches", "trim_code.inc")}
XDUT vdd 0 t3 t2 t1 t0 rstn lode_warden
Cload rstn 0 1p
XLOAD load rstn vdd 0 sg13g2_inv_1
.save {" ".join(post.POR_COLUMNS[1:])}
.control
tran 1u {POWER_UP_STOP:g} uic
set wr_singlescale
set wr_vecnames
wrdata power_up.txt {" ".join(post.POR_COLUMNS[1:])}
.endc"""


def power_up_delay(path):
    """(delay, start) of the first release, measured as the por bench measures delay1_ms."""
    table = read_table(path, post.POR_COLUMNS)
    time, vdd = table["time"], table["v(vdd)"]
    good_rises = post._rises(post._edges_of(table, "v(xdut.good)"))
    if not good_rises:
        raise MeasureError("GOOD never rises")
    vth_rise = value_at(time, vdd, good_rises[0])
    supply = crossings(time, vdd, vth_rise, "rise", rearm=post.SUPPLY_REARM_V)
    if not supply:
        raise MeasureError(f"supply never crosses {vth_rise:.3f} V upwards")
    release = post._after(post._rises(post._edges_of(table, "v(rstn)")), supply[0], "RESET_N release")
    good, clear = post.starts(table, supply[:1], vth_rise)[0]
    return release - supply[0], clear - good


def corner_from(environ):
    try:
        return {"name": environ["SIGNOFF_CORNER"], "process": environ["SIGNOFF_PROCESS"],
                "vdd": float(environ["SIGNOFF_VDD"]), "temp": float(environ["SIGNOFF_TEMP"])}
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None
    except ValueError as error:
        raise MeasureError(f"corner value is not a number: {error}") from None


def collect(parts, sim, corner):
    """Every part's figures in order; two parts may not print the same name."""
    found = OrderedDict()
    for part in parts:
        for name, value in part.figures(sim, corner).items():
            if name in found:
                raise MeasureError(f"{part.__name__} prints {name} a second time")
            found[name] = value
    return found


def run(environ, root, parts=PARTS, judged=True):
    """The parts' figures; judged also runs the power-up and compares the delays."""
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if key not in environ:
            raise MeasureError(f"{key} is not set")
    corner = corner_from(environ)
    sim = Simulator(environ["SIGNOFF_DIR"], environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"])
    model = collect(parts, sim, corner)
    if not judged:
        return model
    if "delay_model_ms" not in model:
        raise MeasureError("the delay part gave no delay_model_ms")

    sim.run("power_up", "Lode-Warden power-up, whole circuit", power_up_deck(root))
    transistors, start = power_up_delay(sim.path("power_up.txt"))

    figures = OrderedDict()
    figures["delay_err_pct"] = delay.error_pct(model["delay_model_ms"] * 1e-3, transistors)
    figures["delay_model_ms"] = model.pop("delay_model_ms")
    figures["delay_transistors_ms"] = transistors * 1e3
    figures["start_transistors_us"] = start * 1e6
    figures.update(model)
    return figures


def main(argv):
    """The whole bench, or with a part's name that part alone (verify/trim_codes.toml)."""
    names = {part.__name__.rsplit(".", 1)[-1]: part for part in PARTS}
    if len(argv) > 2 or argv[1:] and argv[1] not in names:
        print(f"usage: python3 -m model.bench [{'|'.join(names)}]", file=sys.stderr)
        return 2
    try:
        if argv[1:]:
            figures = run(os.environ, os.getcwd(), [names[argv[1]]], judged=False)
        else:
            figures = run(os.environ, os.getcwd())
    except (MeasureError, ValueError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
