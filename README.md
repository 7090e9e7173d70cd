# Lode-Warden

Lode-Warden is a power-on reset and brown-out monitor for the 1.2 V core rail of a battery-powered
wearable patch, in IHP SG13G2 with sg13_lv devices. It holds RESET_N low while the rail is below its
threshold and for 1 to 4 ms after the rail rises above it, and it draws under 1 uA from the rail it
watches. The millisecond delay comes from a reference current charging a multiplied capacitor: two
second-generation current conveyors form a metamutator terminated in one cap_cmim and two rhigh
resistors, so the timing node sees C_eq = C_TMR + C_m R_k / R_n (the CCII+/CCII- realization of the
Sedra-Smith gyrator in *Metamutator: Its Realizations and Its Applications*, section 3.1.1).

```
 VDD ─┬──────────────────────────────────────────────────────────────────────────┐
      │                                                                          │
   lw_div (pMOS diode stack, TRIM[3:0], HYS) ── VDIV ──►(+)                       │
      ▲                                                  lw_comp ── GOOD ──┬─► HYS│
      │                        lw_iref ── VREF ─────────►(-)               │      │
      │                        │ IB_CMP IB_CC IB_OUT ICHG ITRIP            │      │
      │                        ▼                                           ▼      │
      │   ICHG ─► lw_mult: steering, V0 buffer, CCII1, CCII2, C_m, R_k, R_n, C_TMR │
      │                 │ TMR                         ▲ DIS, DONE                 │
      │                 ▼                             │                           │
      │   lw_out: ITRIP through R_0, R_s, R_t gives V0, V1, VTRIP; comparators      │
      │   TMR > VTRIP and TMR < V1; DIS and DONE latches; RESET_N = GOOD and DONE ──┼─► RESET_N
 VSS ─┴──────────────────────────────────────────────────────────────────────────┘
```

While GOOD is low, the DIS latch is set, DONE is cleared, lw_mult holds TMR at V0 through a buffer
and RESET_N is low. Once VDD crosses the rising threshold and TMR is back below V1, DIS clears and
ICHG ramps TMR at ICHG / C_eq. When TMR reaches VTRIP, DONE sets, RESET_N rises, ICHG is steered
away from TMR and the conveyors are switched off. A fall of VDD below the falling threshold takes
GOOD and RESET_N low at once and starts the next reset from a clean TMR. Because V0 and VTRIP come
from ITRIP, a copy of ICHG, through rppd of the reference resistor's type, the delay is
C_eq (VTRIP - V0) / ICHG = C_eq R_t, independent of ICHG and of VDD.

## Results

RESULTS_TABLE

## Commands

```
make por     # the por bench at typical and doc/por_typical.png (installs matplotlib in build/venv)
make test    # what CI runs: unit tests, signoff/pending, then signoff run on every configuration
```

`make BENCH` runs one bench at the typical corner (`make BENCH CORNER=slow_cold` at another).
The sign-off is `signoff`, a tool the project needs on PATH; its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which
`make test` prints. The kit is found through PDK_ROOT; ngspice 45 and Python 3 are needed as well.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level lode_warden.sp |
| benches/ | ngspice decks run by signoff |
| lwmeas/ | measurement code: waveform edges and thresholds, the trim search, the bench scripts |
| signoff/ | the configuration, the locked limits (a byte-equal copy) and the pending list |
| tests/ | unit tests of lwmeas, planted faults |
| doc/ | design notes, the review table, plots |
| tools/ | the plot script behind doc/por_typical.png |

## Logic

The IP has no clocked or synthesised logic. The trim code is four static pins, and the sequencing
is two set-reset latches and a few gates inside lw_out, drawn as transistors and simulated with the
rest of the circuit in every whole-circuit bench. The specification's logic items (a self-checking
bench around a logic model, the Icarus reset test, the OpenROAD flow and its slack, a planted logic
fault) therefore do not apply.
