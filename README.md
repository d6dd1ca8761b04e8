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

The table below gives the rows of the specification and the project's own rows, from the sign-off run of this revision (`.ci/run` on a clean clone of commit "make wires2x: the 0.15 fF run is looked for once the doubled run is done") on schematic transistor netlists (pre-layout, 0.15 fF a net) or from the phase-domain model fitted to block runs at each corner, as the last column says. Each figure is the worst over tt (0.700 V, 25 C), ss_hot (0.665 V, 125 C, passives +20 %) and ff_cold (0.735 V, -40 C, passives -20 %). The datasheet tables every corner.

| Row | Limit | Figure, worst corner | Run |
|-----|-------|----------------------|-----|
| range_low, range_high | 6.0 to 8.0 GHz covered | 5.33 to 9.00 GHz (ff_cold, ss_hot) | ring bench, transistors |
| band_overlap | at least 10 % | 17.8 % (ss_hot) | ring bench, transistors |
| lock_tt | at most 2 ps | 0.81 ps | whole transistor loop, tt |
| lock | at most 2 ps | 0.81 ps (tt); 0.43 at ss_hot, 0.51 at ff_cold | whole loop at tt, split run at ss_hot and ff_cold |
| power | at most 12 mW | 4.65 mW | whole transistor loop, tt |
| ref_spur | at most -30 dBc | -38.3 dBc (ss_hot), a margin of 8.3 dB; -40.2 at tt, -42.4 at ff_cold | whole loop at tt, split run at ss_hot and ff_cold |
| duty | 44 to 56 % | 46.4 to 48.4 % | whole loop at tt, split run at ss_hot and ff_cold |
| model_agreement | within 20 % | 8.5 % (ff_cold); 2.1 at tt, 4.3 at ss_hot | loop bench, model against transistors |
| logic_bench | no failed case | 0 of 131 cases (1548 checks) | logic bench, sequencer RTL around the model |
| out_of_band | flagged | flagged in all 6 out-of-band cases | logic bench, sequencer RTL around the model |
| logic_reset | no unknown output | 0 | logic bench, Icarus reset test of the RTL |
| jitter | at most 3.0 ps | 0.50 ps (ss_hot); 0.38 at tt, 0.32 at ff_cold | model bench, model estimate from block noise |
| jitter_stretch (stretch) | at most 2.2 ps | 0.50 ps (ss_hot) | model bench, model estimate from block noise |
| lock_time | at most 10 us | 2.51 us (ss_hot); 2.07 at tt and ff_cold | model bench, sequencer RTL around the model fitted at each corner |
| ref_spur_low, ref_spur_high (own) | at most -30 dBc at 250 and 333 MHz | -37.6 and -33.6 dBc (ss_hot); -41.1 and -40.8 at tt, -42.7 and -42.4 at ff_cold | model bench, model estimate from range-end block runs |
| spur_agreement (own) | within 3 dB | -0.48 dB (tt); -0.10 at ss_hot, +0.08 at ff_cold | loop bench, model against transistors |
| spur_third | at most -30 dBc | -35.1 dBc, the worst of seeds 1 to 20 (seed 17, at two thirds of the output) | mismatch bench, transistors, tt |
| route | no violation | 0 violations | flow bench, stock OpenROAD flow on the sequencer, routed cells |
| setup_slack, hold_slack | no negative slack at the slow and fast libraries with a 5 % derate | 0.266 ns setup (slow), 0.022 ns hold (fast) | flow bench, OpenSTA on the routed and extracted sequencer (`signoff sim` on the flow branch, and the same figures in the `.ci/run` at commit "Merge the sequencer's stock OpenROAD flow, its planted layout fault and the routed sequencer's documents") |
| offset_spread (own) | within 4 ps | 5.44 ps (seed 8 of 1 to 20), missed; sigma 2.8 ps | mismatch bench, transistors, tt |
| inj_offset (own) | within 4 ps | -2.77 ps (ss_hot); +1.03 at tt, +0.68 at ff_cold | model bench block runs, transistors |
| residual_agreement (own) | within 1.5 ps | +0.89 ps (ss_hot); -0.78 at tt, -0.32 at ff_cold | loop bench, model against transistors |
| track_residual (own) | within 6.6 ps | +3.94 ps (ss_hot); +1.14 at tt, +0.06 at ff_cold | whole loop at tt, split run at ss_hot and ff_cold |
| lock_point, _low, _high (own) | within 2 ps | +1.87 ps at 2.0 GHz at ss_hot; the other eight points within 1.6 ps | ring bench, transistors |
| pulse_width_spread (own) | at most 0.01 | 0.0533 (ff_cold), missed; 0.0169 at tt, missed | ring bench, transistors |
| bench_start_ring, _model, _loop (own) | at most 1 mV | 1.22 mV at ff_cold in the ring bench, missed; 1.23 mV at ff_cold in the model bench's 2.0 GHz runs on band 15, missed; 0.90 mV in the loop bench | ring, model and loop bench block runs, transistors |
| rail_settle (own) | at most 2 ns | 9.4 ns at ss_hot, missed, the run's length because vrep settles 1.07 mV below vvirt and never comes within 1 mV; 1.92 ns at tt | rail bench, transistors |
| pfd_zero_move (own) | within 0.3 ps | 0.0006 ps (ss_hot) | model bench block runs, transistors |
| beta (own) | 0.2 to 0.3 | 0.271 to 0.286 | ring bench, transistors |
| kick (own) | at most 0.3 ps | 0.003 ps | ring bench, transistors |
| pm_on (own) | at least 55 deg | 78.1 deg (ff_cold) | model bench, model |
| pm_off (own) | at least 55 deg | 62.6 deg (ff_cold) | acquisition bench, model |
| track_bw_low, track_bw_high (own) | 1.5 to 6 MHz | 1.93 to 4.55 MHz | model bench, model |
| park_time (own) | at most 100 ns | 71.8 ns (ss_hot) | acquisition bench block runs, transistors |

The mismatch bench runs seeds 1 to 20 at tt, each with every device's threshold offset drawn at 15 mV over the square root of its fin count. Its combiner spurs hold the specification's row with 4.9 dB of margin. The PFD-and-pump zero against the injection lock point, which the nominal part holds at +1.03 ps, spreads with a standard deviation of 2.8 ps and reaches +5.44 ps on seed 8. That part's drift alone would give a reference spur of -34.8 dBc (model estimate, no edge kicks). With the start path's earlier 1-fin trim the same run read 9.65 ps and -29.8 dBc, beyond the specification's -30 dBc for the reference spur, which the loop bench measures on the nominal part. Over seeds 1 to 100 (`make spurs100`) the worst combiner spur read -33.9 dBc, and the offset reached 9.52 ps with a standard deviation of 3.1 ps and 32 parts outside 4 ps, against 3.4 ps and 29 parts with the 1-fin trim, so the trim narrows the spread by about a tenth. The worst parts' drift alone would leave a reference spur near -30 dBc (model estimate), so the specification's reference spur is not held over mismatch, although the nominal loop meets it with 8.3 dB of margin. The row offset_spread stands in `signoff/pending` with three attempts (datasheet section 6).

The model's reference spur estimate adds each output edge's displacement, read from a short pattern run of the ring, combiner and output buffer at the corner, to the drift that the steady offset leaves. At 312.5 MHz it lies within 0.5 dB of the transistor loop's spur at every corner (row spur_agreement), and it gives the spur at 250 and 333 MHz from block runs at each end (rows ref_spur_low and ref_spur_high). The transistor loop at both ends, run outside CI by `make loop-range` at commit "Loop bench: output edges counted between bounds placed midway between edges", read -33.0 to -42.3 dBc, within 2.2 dB of the estimates. The worst end is 333 MHz at ss_hot, where the PFD zero lies 7.3 ps from the lock point and the loop holds p0 10.3 ps late before each pulse, beyond the residual row's 6.6 ps (datasheet section 10).

Two sweeps outside CI bound the corners and the layout's wire. At the corner crossings (`make crossings`: ss at -40 C, ff at 125 C and 0.665 V, and the passives at +20 % with ff and -20 % with ss) every block keeps working and the loop locks, but slow and cold misses three rows: the pump's current falls, the tracking bandwidth drops to 1.18 MHz and the lock drift reaches 2.48 ps, and the replica rail starts the block runs up to 5.5 mV off vvirt. With every local net at 0.30 fF (`make wires2x`) every row of the specification holds, while the pulser's replica wire moves the lock point about 3 ps later, so the three lock points and the model's spur agreement at tt miss their project rows. The datasheet tables both with the commits that ran them (transistors, and the model where a row is the model's), and the misses stand in `signoff/pending`.

The `.ci/run` at commit "Merge the sequencer's stock OpenROAD flow, its planted layout fault and the routed sequencer's documents", on a clean clone, ended SIGNOFF OPEN (exit 0) and caught all four planted faults, the layout fault among them, in 2003 s. Its CPU sum was 156.5 minutes, over the 150-minute budget, because other simulations ran on the same machine throughout. The `.ci/run` at the later commit "Flow bench: timing reads the flow's own slow and fast library lists instead of naming the platform's corner lists a second time", alone on the machine, gave the same flow figures and every other figure the same, with exit 0, SIGNOFF OPEN, all four faults caught and 627 tests passed, in 1425 s and 116.0 CPU minutes. The flow bench took 11.1 of it with its fault's rerun, the model bench 11.7 to 12.7 a corner and the mismatch bench 12.6, and no run was over 30. For the runs before the flow, every miss stands in `signoff/pending` with its attempts, and the run ends SIGNOFF OPEN. All three planted faults of that revision were caught. The sign-off run named above took 43 minutes of wall time (2605 s) for the whole of `.ci/run` and 137.8 CPU minutes, the planted faults' reruns included, because it ran beside `make wires2x` on the same 8-core machine. A second run at the later commit "Datasheet: the model's spur with the injected edge, the range ends, the crossings and the doubled wire load; README and pending to match", alone on the machine, gave every figure the same in 22 minutes (1346 s) and 118.4 CPU minutes. The model bench grew from about 6 to 14 CPU minutes a corner with the range ends and the pattern runs. The longest run was the mismatch bench at 14.4 CPU minutes. Runs of one revision have read up to 1.6 times as much CPU on a loaded machine, so the 150-minute budget now keeps a margin of less than that factor. The table of CPU by bench and corner is in the datasheet. On a 2-core machine the same CPU would take about an hour of wall time.

The random jitter, the loop's power and the figure of merit 10 log10(jitter² x power / 1 mW) at each corner are given below. The jitter is the model's estimate from the blocks' simulated noise and sensitivities (model bench), with the reference source assumed clean (-150 dBc/Hz from 1 MHz at 312.5 MHz; datasheet section 7); the power is the transistor loop's.

| Corner | Jitter, 100 kHz to 156 MHz (ps) | Power (mW) | FOM (dB) |
|--------|---------------------------------|------------|----------|
| tt | 0.38 | 4.65 | -241.6 |
| ss_hot | 0.50 | 3.12 | -241.0 |
| ff_cold | 0.32 | 6.82 | -241.6 |

## 3 Sequencer

The sequencer `rebec_ctrl` (`rtl/`) runs on clk_ref. From reset it holds the pump and parks vctrl, searches the bands by their count, locks the tracking loop with injection off, and then turns injection and the pump gain on. Its registers are listed below.

| Address | Register | Bits | Access | Meaning |
|---------|----------|------|--------|---------|
| 0 | CTRL | 0, 4:1, 5 | read/write | band override enable, override code, injection force-off; a write restarts the sequence |
| 1 | STATUS | 0, 1, 4:2, 5, 6, 7, 8 | read | locked, cal_fail, state, inj_en, gain, hold, ref_lost |
| 2 | BAND | 3:0 | read | selected band code |

The sequence and its timing, in reference cycles (times at 312.5 MHz), are given below. A count window is 64 cycles after a gap of 8.

| Step | Outputs | Length |
|------|---------|--------|
| Park | hold = 1 | 128 cycles (410 ns) |
| Search | hold = 1, binary search on the parked count, keeping the bracketing band with the smaller count error | 4 windows (922 ns), 5 when every trial counts slow |
| Acquire | hold = 0, injection and gain off; vctrl leaving the window steps the band towards it | until 3 windows running count 0 with vctrl inside |
| Inject | inj_en = 1 on clk_ref's falling edge | 16 cycles, then gain = 1 and locked = 1 |
| Down (loss of lock or a CTRL write) | gain = 0, then inj_en = 0 | 2 to 3 cycles, then Park |
| Reference lost | locked, gain and inj_en low and hold high, forced from the clk_div domain | 32 to 38 ns after the last reference edge; Park when the reference returns |

At 312.5 MHz the model bench locks the sequencer RTL from reset in 2.07 us at tt and ff_cold and 2.51 us at ss_hot, around the model and band map fitted from its own block runs at each corner (row lock_time), and the logic bench in 2.07 us on its typed tt and ff_cold band maps and 2.30 us on the ss_hot map. The datasheet gives the failure and loss-of-lock rules and the bench's cases.

## 4 Commands

The main job runs the ring bench and then the loop bench at the typical corner, prints their figures and redraws the tuning-curve and lock-transient plots in `doc/plots/`. A row that misses its limit does not stop it; a bench that fails does.

    make loop

The tests run the measurement code's unit tests and the whole sign-off, then print the pending list (`.ci/run` calls this and then prints the CPU table):

    make test

Both install the Python packages of `requirements.txt` on first use. Other targets are `make ring`, `make model` and `make rail` (each at `CORNER=tt` unless set; the last steps the supply and vctrl under the replica rail), `make logic` for the sequencer's synthesis, reset test and cocotb bench, `make synth` for the sequencer's Yosys statistics, `make flow` for the sequencer through the stock OpenROAD flow with the routed layout's picture, `make loop-corners` for the whole transistor loop at every corner (the sign-off takes the split run at ss_hot and ff_cold), `make loop-range` for the loop at 250 and 333 MHz at every corner, `make crossings` for the block benches at the four corner crossings (`CROSS_BENCHES=loop` adds the loop bench), `make wires2x` for the whole sign-off at 0.30 fF a net with a table of each row's move against the last `make signoff`, `make ports` for the PFD zero's move under the logic's full flip-flop load, `make behavioural` for the loop on the behavioural bench models under `bench/models/`, `make acquire` for the injection-off loop's margin and the park, `make spurs` for the mismatch run at tt over seeds 1 to 20 (the sign-off's) and `make spurs100` for seeds 1 to 100 outside CI, `make ring-noise` for the free-running ring's timing noise from its charge-kick ISF and bias-point noise at the 2.5 GHz operating point (`make ring-noise-check` after it for the kick's linearity and stage 0 device by device), `make block-noise` for the pump's and both edges' noise (both at `CORNER`, outside the model bench that runs them in the sign-off), and `make tb NAME=block` for a block's own testbench.

## 5 Tools

| Tool | Use |
|------|-----|
| ngspice 45 with the BSIM-CMG OSDI module | every simulation |
| ASAP7 kit under `$PDK_ROOT` | device models, the serializer's and the logic's kit cells |
| Tcl 8.6 | bench run scripts |
| Python 3 with NumPy, SciPy, Matplotlib, pytest | measurements, the loop model, plots and their tests |
| Icarus Verilog 13 and cocotb 2 | the sequencer's bench and reset test |
| Yosys with read_slang | the sequencer's synthesis check |
| OpenROAD flow scripts, OpenROAD, OpenSTA and KLayout | the sequencer's layout and timing (`make flow`) |
| `signoff` | the project's sign-off: `signoff run signoff/rebec.toml` |

`signoff` runs every bench at the corners of the specification and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. Until then, everything that is not met or not built stands in `signoff/pending` with its reason, and the run ends SIGNOFF OPEN.
