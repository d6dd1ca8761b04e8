# Rebec

Rebec is a 6.0 to 8.0 GHz transmit clock for the serializer of a serial-link PHY, designed in ASAP7 FinFETs at 0.7 V as a pre-layout design on the kit's predictive models. It is an injection-locked clock multiplier. A three-stage current-starved ring runs at a third of the output rate and is realigned once per reference cycle by a pulse that pulls tap p0 low. The ring's three taps, 120 degrees apart, are combined by the majority function AB+BC+CA, built from symmetric gates, into the line-rate clock. A charge-pump tracking loop holds the ring's free-running frequency at eight times the reference, so that each injection has almost nothing to correct.

## 1 Block diagram

```
 ref_in ─► refbuf ─┬─► pulser ──────────────────── inj ──┐
                   │      ▲ vrep (reprail follows vvirt)  ▼
                   ├─► pfd ─► cp ─► lpf ─── vctrl ──────► ring ── p0,p1,p2 ──► combiner ─► outbuf ─► clk_out
                   │    ▲            │                     ▲ band[3:0]  │      (AB+BC+CA)   (AC-coupled)
                   │    │            └─► vmon ─ vlow,vhigh │            │
                   │    └──────────── div ◄── div8 ◄───────┼────────────┘
                   └─► clk_ref           └─► clk_div       └── band, inj_en, hold, gain (sequencer)
```

## 2 Results

RESULTS

## 3 Commands

The main job runs the ring bench and then the loop bench at the typical corner, prints their figures and redraws the tuning-curve and lock-transient plots in `doc/plots/`. A row that misses its limit does not stop it; a bench that fails does.

    make loop

The tests run the measurement code's unit tests and the whole sign-off, then print the pending list (`.ci/run` calls this and then prints the CPU table):

    make test

Both install the Python packages of `requirements.txt` on first use. Other targets are `make ring` and `make model` (each at `CORNER=tt` unless set), `make loop-split` for the split run (fitted settling run, then transistor segments) at ss_hot and ff_cold, `make ports` for the PFD zero's move under the logic's full flip-flop load, `make behavioural` for the loop on the behavioural bench models under `bench/models/`, and `make tb NAME=block` for a block's own testbench.

## 4 Tools

| Tool | Use |
|------|-----|
| ngspice 45 with the BSIM-CMG OSDI module | every simulation |
| ASAP7 kit under `$PDK_ROOT` | device models, the serializer's and the logic's kit cells |
| Tcl 8.6 | bench run scripts |
| Python 3 with NumPy, SciPy, Matplotlib, pytest | measurements, the loop model, plots and their tests |
| `signoff` | the project's sign-off: `signoff run signoff/rebec.toml` |

`signoff` runs every bench at the corners of the specification and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. Until then, everything that is not met or not built stands in `signoff/pending` with its reason, and the run ends SIGNOFF OPEN.
