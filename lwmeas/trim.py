"""Trim bench: nearest-code search at 27 C, then both thresholds at the corner's temperature.

Run by signoff once per corner and sample, in $SIGNOFF_DIR, with the corner's header and the
cells' netlist. Each threshold run is a slow supply triangle on the whole circuit; the falling and
rising thresholds are the supply at GOOD's edges. Prints code, vth_fall_v, vth_rise_v, hyst_mv
and vth_fall_raw_v (code 1000, untrimmed, at the corner's temperature).
"""

import os
import subprocess
import sys

from .wave import MeasureError, logic_edges, read_table, value_at

TARGET_FALL_V = 0.96
MID_CODE = 8
SEARCH_RUNS = 8
TRIM_TEMP = 27.0

# supply triangle: 0 to 1.15 V, settle, down to 0.88 V and back to 1.12 V at about 0.3 mV/us
SUPPLY_PWL = "0 0 50u 1.15 200u 1.15 1.1m 0.88 1.15m 0.88 1.95m 1.12"
STOP_TIME = "1.95m"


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


def top_level(root):
    """The top-level subcircuit text without its .include lines (the cells come from signoff)."""
    with open(os.path.join(root, "spice", "lode_warden.sp")) as handle:
        return "".join(line for line in handle if not line.lower().startswith(".include"))


def deck(header, netlist, top, code, temp):
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    trims = "\n".join(f"Rt{3 - k} t{3 - k} {'vdd' if b else '0'} 1k" for k, b in enumerate(bits))
    override = "" if temp is None else f".temp {temp:g}\n"
    return f"""Lode-Warden threshold run, code {code:04b}
.include {header}
{override}.include {netlist}
{top}
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-14
Vsup vin 0 pwl({SUPPLY_PWL})
Rsup vin vdd 10
{trims}
XDUT vdd 0 t3 t2 t1 t0 rstn lode_warden
Cload rstn 0 1p
XLOAD load rstn vdd 0 sg13g2_inv_1
.save v(vdd) v(xdut.good)
.control
tran 1u {STOP_TIME}
set wr_singlescale
set wr_vecnames
wrdata thresholds.txt v(vdd) v(xdut.good)
.endc
.end
"""


def thresholds(path):
    """Falling and rising thresholds from a triangle run: supply at GOOD's fall, then its rise."""
    table = read_table(path, ["time", "v(vdd)", "v(xdut.good)"])
    edges = logic_edges(table["time"], table["v(xdut.good)"], table["v(vdd)"])
    falls = [t for t, kind in edges if kind == "fall"]
    if not falls:
        raise MeasureError(f"{path}: GOOD never falls on the supply ramp")
    rises = [t for t, kind in edges if kind == "rise" and t > falls[0]]
    if not rises:
        raise MeasureError(f"{path}: GOOD does not rise again after its fall")
    return value_at(table["time"], table["v(vdd)"], falls[0]), value_at(table["time"], table["v(vdd)"], rises[0])


class Runner:
    def __init__(self, folder, header, netlist, top):
        self.folder, self.header, self.netlist, self.top = folder, header, netlist, top
        self.count = 0

    def __call__(self, code, temp):
        self.count += 1
        name = f"trim_{self.count:02d}_code{code:02d}"
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write(deck(self.header, self.netlist, self.top, code, temp))
        data = os.path.join(self.folder, "thresholds.txt")
        if os.path.exists(data):
            os.remove(data)
        with open(os.path.join(self.folder, name + ".log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", path], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed on {name}.sp (exit {result.returncode})")
        kept = os.path.join(self.folder, name + ".txt")
        os.replace(data, kept)
        return thresholds(kept)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"lwmeas.trim: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    run = Runner(folder, header, netlist, top_level(os.getcwd()))
    at_trim = {}

    def falling_at_27(code):
        at_trim[code] = run(code, TRIM_TEMP)
        return at_trim[code][0]

    try:
        code, _ = nearest_code(falling_at_27, TARGET_FALL_V)
        same = abs(corner_temp - TRIM_TEMP) < 1e-9
        fall, rise = at_trim[code] if same else run(code, None)
        raw_fall = at_trim[MID_CODE][0] if same else run(MID_CODE, None)[0]
    except MeasureError as error:
        print(f"lwmeas.trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"vth_fall_v = {fall:.5f}")
    print(f"vth_rise_v = {rise:.5f}")
    print(f"hyst_mv = {(rise - fall) * 1e3:.3f}")
    print(f"vth_fall_raw_v = {raw_fall:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
