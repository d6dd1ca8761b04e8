# Rebec

Rebec is a 6.0 to 8.0 GHz transmit clock for the serializer of a serial-link PHY, designed in ASAP7 FinFETs at 0.7 V as a pre-layout design on the kit's predictive models. It is an injection-locked clock multiplier. A three-stage current-starved ring runs at a third of the output rate and is realigned once per reference cycle by a pulse that pulls tap p0 low. The ring's three taps, 120 degrees apart, are combined by the majority function AB+BC+CA, built from symmetric gates, into the line-rate clock. A charge-pump tracking loop holds the ring's free-running frequency at eight times the reference, so that each injection has almost nothing to correct.

## 1 Block diagram

```
 ref_in ─► refbuf ─┬─► pulser ──────────────────── inj ──┐
                   │      (width from 3 replica stages)   ▼
                   └─► pfd ─► cp ─► lpf ─── vctrl ──────► ring ── p0,p1,p2 ──► combiner ─► outbuf ─► clk_out
                        ▲            │                     ▲ band[3:0]  │      (AB+BC+CA)   (AC-coupled)
                        │            └─► vmon ─ vlow,vhigh │            │
                        └──────────────── div8 ◄───────────┼────────────┘
                                           clk_div         └── band, inj_en, hold, gain (sequencer)
```

## 2 Results

The table below gives the figures of the specification's rows and of the project's own alignment rows, from the sign-off benches on schematic transistor netlists (pre-layout, 0.15 fF a net). Each figure is the worst over the corners that the row covers: tt (0.700 V, 25 C), ss_hot (0.665 V, 125 C, passives +20 %) and ff_cold (0.735 V, -40 C, passives -20 %).

| Row | Limit | Figure, worst corner | Run |
|-----|-------|----------------------|-----|
| range_low | at most 6.0 GHz | 5.34 GHz (ff_cold) | ring bench, three corners |
| range_high | at least 8.0 GHz | 9.04 GHz (ss_hot) | ring bench, three corners |
| band_overlap | at least 10 % | 18.3 % (ss_hot) | ring bench, three corners |
| lock_tt | at most 2 ps | 0.012 ps | loop bench, tt |
| lock | at most 2 ps | 0.46 ps (ss_hot) | loop bench, three corners |
| power | at most 12 mW | 4.23 mW | loop bench, tt |
| ref_spur | at most -30 dBc | -27.5 dBc (ss_hot), missed; -31.3 at tt | loop bench, three corners |
| duty | 44 to 56 % | 46.7 to 48.2 % | loop bench, three corners |
| beta (own row) | 0.2 to 0.3 | 0.283 to 0.294 | ring bench, three corners |
| restore_early, restore_late (own rows) | slope -1.0 to -0.1 | -0.29 and -0.27 | ring bench, three corners |
| inj_offset (own row) | within 4 ps | -5.0 ps (tt), missed; +4.5 at ss_hot, -4.9 at ff_cold | offset bench, three corners |
| pfd_ref_edges, pfd_div_edges (own rows) | one a cycle | one a cycle | offset bench, three corners |

Under injection the tracking loop settles with a time constant of 24 ns at tt, 89 ns at ss_hot and 18 ns at ff_cold (loop bench, `track_tau_ns`, transistors). The loop starts from a preset band and vctrl found by short ring runs at the corner, with the first pulse 42 ps (tt) after p0's free-running fall.

Random jitter, lock time and the model's step agreement need the phase-domain model, the Fout/3 spur needs the mismatch bench, and the logic rows need the sequencer; none of these is built yet, and each stands on the pending list.

The loop bench costs 7.4 CPU seconds a simulated nanosecond at tt, at one thread and a 1.5 ps maximum step, so its 100 reference cycles take about 40 CPU minutes a corner. That is over the plan's 20 minutes; the split run of the specification (a behavioural settling run fitted at the corner, then ten reference cycles on transistors) is the fallback. A whole `.ci/run` took 43 minutes (2586 s) of wall time on the 8-core machine that ran it, where the three corners of every bench run side by side. The benches add up to about 3.5 CPU hours, so on a 2-core machine the same run would come close to CI's 120-minute limit.

## 3 Commands

The main job runs the ring bench and then the closed transistor loop at the typical corner, prints their figures and redraws the tuning-curve and lock-transient plots in `doc/plots/`:

    make loop

The tests run the measurement code's unit tests and the whole sign-off, then print the pending list (`.ci/run` calls this):

    make test

Both install the Python packages of `requirements.txt` on first use. Other targets are `make ring` alone, `make offset` (each at `CORNER=tt` unless set), `make behavioural` for the loop on the behavioural bench models under `bench/models/`, with which it was first closed, and `make tb NAME=block` for a block's own testbench.

## 4 Tools

| Tool | Use |
|------|-----|
| ngspice 45 with the BSIM-CMG OSDI module | every simulation |
| ASAP7 kit under `$PDK_ROOT` | device models and the serializer's flip-flop |
| Tcl 8.6 | bench run scripts |
| Python 3 with NumPy, SciPy, Matplotlib, pytest | measurements, plots and their tests |
| `signoff` | the project's sign-off: `signoff run signoff/rebec.toml` |

`signoff` runs every bench at the corners of the specification and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. Until then, everything that is not met or not built stands in `signoff/pending` with its reason, and the run ends SIGNOFF OPEN.
