# Rebec datasheet

## 1 Description

Rebec is an injection-locked clock multiplier for the transmit serializer of a serial link, in ASAP7 at 0.7 V. It multiplies a 250 to 333 MHz reference by 24 to a 6.0 to 8.0 GHz line-rate clock. A three-stage current-starved ring runs at eight times the reference and is realigned by a pull-down pulse on tap p0 once each reference cycle. The majority function of the three taps, built from symmetric NAND gates, gives the output at three times the ring frequency. A charge-pump loop holds the ring's free-running frequency under the injection, and a window monitor on the control voltage reports when that loop runs out of range. Every figure here is pre-layout, from schematic transistor netlists with estimated wire loads of 0.15 fF a net, or from the phase-domain model fitted to them, and each table says which.

## 2 Ports

The ports of the top level, `spice/rebec.sp`, are listed below. The PFD's inputs drive nothing outside the IP; the logic's clocks come from their own drivers.

| Port | Direction | Meaning | Load allowed |
|------|-----------|---------|--------------|
| ref_in | in | reference clock, 250 to 333 MHz | driven through 100 ohm with 20 ps edges in every bench |
| band0 to band3 | in | ring capacitor band, band0 the LSB; code 0 is the fastest band | static |
| inj_en | in | enables the injection pulse | static |
| hold | in | disables both pump currents, bypasses R1 and parks vctrl near 0.31 V | static |
| gain | in | with inj_en, raises the pump current 24 times and bypasses R1, and is raised only after a lock with injection off (section 4) | static |
| clk_out | out | line-rate clock, loaded by the serializer's clock input | one kit flip-flop clock pin and 10 fF |
| clk_ref | out | buffered reference for the sequencer, a third refbuf branch | the logic's clock buffer and 2 fF, up to 20 fF more |
| clk_div | out | ring frequency divided by 8, a second div8 output gate | seven flip-flop clock pins and 2 fF; keep the total under 10 fF more, because clk_div is high for half a ring period only |
| vlow, vhigh | out | vctrl below or above the monitor window | one logic input |
| vdd, vss | supply | 0.7 V within 5 % | |

The logic's full load (sixteen kit flip-flops, a kit clock buffer and wire) moved the PFD zero by 0.0003 ps at tt, -0.0003 ps at ss_hot and 0.0004 ps at ff_cold against no load, and with 20 fF more on each port by 0.0007 ps at ss_hot (`bench/ports.tcl`, transistors, run once when the clock branches were added; `make ports` repeats it). The benches load clk_ref and clk_div with capacitors of the same charge a rising edge (2.5 fF and 5.3 fF).

## 3 Blocks

Each block is one subcircuit in `spice/`. Their main sizes are given below.

| Block | Function | Main sizes |
|-------|----------|------------|
| refbuf | squarer with matched PFD and pulser branches and a third branch for clk_ref | 6/6, 12/12 fins, then 8/8 and 24/24 a branch; clk_ref 4/4 and 12/12 |
| reprail | push-pull unity-gain follower that holds the replica rail vrep at vvirt both ways | rvt input stacks of 32 fins, slvt mirror, 96-fin pass device, 192-fin rvt pull-down driven through a source follower, 6 pF |
| pulser | gated NAND pulse, width from three 1/32-scale replica ring stages on vrep | NAND 8 fins, start and read-out inverters on vrep, switch driver 32/32 fins |
| pfd | tri-state PFD of static flip-flops, reset delay 23 to 39 ps, reference replica path on vrep | replica copies the pulser's gates, a tap buffer, the divider's receiver and output gate |
| cp | current-steering pump whose unit current is a resistor share plus a replica of the ring header's gate drive, so that it falls as Kvco rises; 23-unit branch on gain AND inj_en, park divider in hold | 45 to 14 uA unit over the window at tt, 24 times with gain; 192-fin steering switches; 600 ohm park |
| lpf | R1 = 4.7 kOhm, C1 = 50 pF, C2 = 2 pF; R1 bypassed on (gain AND inj_en) OR hold | 64-fin slvt bypass gate |
| vmon | two comparators against a ladder at 0.214 and 0.671 of vdd | 8-fin input pairs, about 5 mV hysteresis |
| ring | three stacked-pair inverters on one header, 4-bit bank a stage | 2 x 768 fins a device, header 264 fins slvt plus a 168-fin always-on leg, bank 122 to 976 fF |
| div8 | tap buffer, self-biased receiver, three TSPC stages, output gated by the receiver's edge; a second gate for clk_div | 64/64 tap buffer, 10 fF and 1 MOhm coupling |
| combiner | three tap buffers and the majority of symmetric NAND2 and NAND3 on vvirt | 64/64 tap buffers, 32-fin NAND2, 56/32-fin NAND3 |
| outbuf | AC-coupled self-biased inverter and a chain of two | 5/4, 14/12, 42/36 fins |

## 4 Operating modes

The pump and filter follow the three control inputs as below. The high current and the R1 bypass need gain and inj_en together, so the loop keeps its start-up margin whenever injection is off.

| hold | inj_en | gain | Pump | R1 | vctrl |
|------|--------|------|------|----|-------|
| 1 | x | x | off | bypassed | parked near 0.31 V |
| 0 | 0 | x | unit (33 uA at tt) | in | tracking, injection off |
| 0 | 1 | 0 | unit | in | tracking, injection on |
| 0 | 1 | 1 | 24 units (782 uA at tt) | bypassed | tracking, injection on (normal operation) |

Normal operation must be entered as the sequencer enters it (section 5). The loop is first locked with injection off, then inj_en is raised, and then gain. If the part is started directly in normal operation with the divider a ring period or more from the injection's phase, the pump moves vctrl faster than the injection can hold the ring, so the loop slips ring cycles and does not settle. This was seen in transistor runs of the whole top level started from power-up at tt and ff_cold, which are not among the benches.

## 5 Sequencer

The sequencer `rebec_ctrl` (`rtl/`, synthesisable SystemVerilog) runs on clk_ref and drives band, hold, gain and inj_en. It counts clk_div in its own domain with a 10-bit Gray counter, and samples the count on the falling edge of clk_ref through two flip-flops, because in lock clk_div rises with clk_ref. Each count window is 64 reference cycles, after a gap of 8 whenever the band or hold changes, and its count error is the number of clk_div edges less 64. vlow and vhigh pass two flip-flops, and a window is inside when neither was set in any of its cycles, above or below when vhigh or vlow was set in all of them.

The ports are listed below.

| Port | Dir | Width | Meaning |
|------|-----|-------|---------|
| clk_ref | in | 1 | buffered reference |
| clk_div | in | 1 | divider output |
| rst_n | in | 1 | asynchronous reset, released through two flip-flops in each clock domain |
| vlow, vhigh | in | 1, 1 | vctrl below or above the vmon window |
| reg_we, reg_addr | in | 1, 2 | register write strobe and address, sampled on clk_ref |
| reg_wdata, reg_rdata | in, out | 8, 9 | register data; the read is combinational |
| band | out | 4 | ring capacitor band |
| inj_en, gain, hold | out | 1, 1, 1 | injection enable (changes on clk_ref's falling edge), pump gain, pump hold |
| locked, cal_fail | out | 1, 1 | status |

The registers are listed below. A write to CTRL restarts the sequence with the new settings: gain falls, then injection, and the sequence starts again from the park.

| Address | Register | Bits | Access | Meaning |
|---------|----------|------|--------|---------|
| 0 | CTRL | 0 | read/write | band override enable |
| 0 | CTRL | 4:1 | read/write | override band code |
| 0 | CTRL | 5 | read/write | injection force-off; the loop then locks on the pump alone |
| 1 | STATUS | 0, 1 | read | locked, cal_fail |
| 1 | STATUS | 4:2 | read | state: 0 park, 1 search, 2 acquire, 3 inject, 4 locked, 5 down, 6 fail, 7 pick |
| 1 | STATUS | 5, 6, 7 | read | inj_en, gain, hold |
| 1 | STATUS | 8 | read | ref_lost: the reference has stopped and the outputs are held in their safe state |
| 2 | BAND | 3:0 | read | selected band code |
| 3 | | | read | reads 0 |

The sequence from reset is given below, in reference cycles; the times are those at 312.5 MHz.

| Step | Outputs | Length | Ends when |
|------|---------|--------|-----------|
| Park | hold = 1, band unchanged (8 after reset) | 128 cycles (410 ns) | the park time has passed; the corners' park takes 118 to 285 ns from 0 V (model bench, transistors) |
| Search | hold = 1, trial band | 4 windows of 72 cycles (922 ns), a fifth on band 0 when every trial counts slow | a trial that counts fast or exact keeps its bit |
| Pick | band = the bracketing band with the smaller count error | 1 cycle | |
| Acquire | hold = 0, injection and gain off | 3 to 64 windows | 3 windows running with count error 0 and vctrl inside |
| Inject | inj_en = 1 from the next falling edge | 16 cycles after inj_en | gain rises |
| Locked | gain = 1, locked = 1 | | loss of lock |
| Down | gain = 0, one cycle later inj_en = 0 | 2 to 3 cycles | inj_en is low, then Park and a new search |
| Fail | cal_fail = 1, hold = 1, injection and gain off | | reset or a CTRL write |
| Reference lost (any step) | locked = 0, gain = 0, inj_en = 0, hold = 1 at the outputs | while the reference is stopped | the reference's count moves four times, then Park and a new search |

In Acquire, a window with vctrl above the monitor window steps to the next slower band (code + 1), and one below it to the next faster band, each through a new Park and without a search. Calibration fails when a window leaves towards band 15 from band 15, towards band 0 from band 0, back towards a band already left, or leaves at all under the band override, and when 64 windows pass on one band with no lock. The parked count never decides a failure. Loss of lock is a count error of 2 or more in two windows running, or vctrl above or below the monitor window for a whole window. A loop that slips single ring cycles keeps its window count error within 1 and is not reported as unlocked.

Every register above runs on clk_ref, so a reference that stops would freeze the sequencer with injection and the high pump gain on, while the tri-state PFD holds DN and rails vctrl. A reference watch (`rtl/rebec_ref_watch.sv`) in the clk_div domain therefore follows a two-bit Gray count of clk_ref through two flip-flops, and raises ref_lost when the count has not moved for 8 divider edges. A two-bit count is used instead of a single toggle, because a divider running at half the reference rate would sample a toggle at the same level on every edge. ref_lost forces locked, gain and inj_en low and hold high at the outputs through one gate each, without clk_ref, and sets STATUS bit 8. The STATUS state field keeps the state at which the reference stopped. With clk_div at the reference rate the watch trips 10 to 12 divider edges after the last reference edge, which is 32 to 38 ns at 312.5 MHz and 40 to 48 ns at 250 MHz. It never trips for a divider from a third of the reference rate to six times it. When the reference returns, the sequencer reads ref_lost through two flip-flops, clears cal_fail and starts again from the park, as after a CTRL write. ref_lost clears after four moves of the count, and only once the sequencer reports that it holds the outputs off, so that no output moves when it clears.

On a loss of reference, gain and inj_en fall together through their gates, not gain first as in the Down step. No pulse reaches the ring while the reference is stopped, so the order does not matter there. A reference that stops while high lets inj_en fall while clk_ref is high, and a gap shorter than the watch's trip time does not restart the sequence.

The crossings between the two clock domains are listed below, for the timing constraints of the routed sequencer.

| From | To | Signal | First synchroniser flip-flop | Constraint |
|------|----|--------|------------------------------|------------|
| clk_ref | clk_div | reference count, two-bit Gray | `watch.count_sync[0]` | at most one clk_div period (1000 ps) |
| clk_ref | clk_div | parked | `watch.parked_sync[0]` | asynchronous, held to the same 1000 ps |
| clk_div | clk_ref | ref_lost | `lost_sync[0]` | asynchronous, held to the same 1500 ps as the count |
| clk_div | outputs | ref_lost to locked, gain, inj_en, hold and the register read | output gates only | asynchronous, held to the same 1500 ps |
| clk_div | clk_ref | Gray count of clk_div | `sampler.stage[0]` (falling edge) | at most half a clk_ref period (1500 ps) |

Yosys (read_slang, `synth -top rebec_ctrl`) maps the sequencer to 823 generic cells with no latch and no warning (logic bench run with `signoff sim` on the branch that added the reference watch).

The logic bench (`bench/logic.tcl`, `make logic`) runs the sequencer in Icarus through cocotb and closes its loops around the project's loop model (`rebec/model/plant.py`), which turns band, hold, gain and inj_en into clk_div edges and vlow, vhigh once a reference cycle. The model takes each corner's block figures from the model bench and its band map from the ring bench's printed band figures, both from the sign-off run at commit fde9287 (`tests/cases/logic/`). Every case starts from reset with vctrl at 0 V, and checks every cycle that gain is never high with inj_en low, that inj_en changes only while clk_ref is low, that locked never stands with vctrl outside the monitor window for two windows, that no output is unknown, and that every window in lock with injection reads a count error of 0. The cases and their results are listed below (model and RTL). The first eight rows were read from the logic bench of the sign-off run of commit "Merge the sequencer, its logic bench and the planted logic fault", and the reference-loss rows from the logic bench run with `signoff sim` on the branch that added the reference watch, where the first eight rows gave the same results.

| Cases | Count | Checks | Result |
|-------|-------|--------|--------|
| 250, 312.5 and 333 MHz on each band map | 9 | band, sequence order, lock within 10 us, lock held 4 windows | every check passed; bands 7, 5, 4 (tt), 2, 1, 0 (ss_hot), 15, 12, 11 (ff_cold); lock in 1.94 to 2.84 us |
| 6 % and 9 % above band 0's park frequency (DR-9) | 6 | lock on band 0 where band 0 reaches, else cal_fail | 6 % locks on band 0 at every corner; 9 % lies beyond band 0's reach in the window on these maps and ends in cal_fail |
| 5 % beyond band 0's and band 15's reach | 6 | cal_fail with injection never on | every case flagged (out_of_band_flagged = 1) |
| Band reach cut to 3 %, reference 4 % out after lock (DR-10) | 1 | loss of lock and a new start | lock lost 112 cycles after the step; cal_fail after the new search; the railed ring's drift would have left -8.0 dBc |
| Band reach cut to 3 %, 10 % ramp of the free-running frequency after lock (DR-10) | 1 | loss of lock and a new start | lock lost 313 cycles into the ramp, locked again on band 6 |
| 40 % and 60 % between neighbouring park frequencies (DR-15) | 90 | band, lock | every check passed |
| clk_div 100 ps either side of clk_ref, random aperture of up to 50 ps (DR-11) | 11 | lock, count error 0 in lock | lock in 2.07 us at every skew |
| Band override, injection force-off, force-off in lock (DR-22) | 3 | band and register read-back, lock without injection, gain before inj_en | every check passed |
| Reference stopped for 1 us in lock at 312.5 MHz (DR-33) | 1 | safe outputs within the trip time, STATUS, each output changing once, a new start from the park after the return | ref_lost after 11 divider edges (42.2 ns; DN left on by the stopped PFD slows the ring), STATUS 0x180, locked again on band 5 2.30 us after the return |
| Reference stopped at 250 MHz and never returning (DR-33) | 1 | safe outputs and no unknown output for 10 us | ref_lost after 11 edges (51.9 ns), outputs safe for the whole 10 us, vctrl parked |
| Reference 10 % up in lock (DR-33) | 1 | loss of lock and a new start | lock lost 112 cycles after the jump, locked again on band 6 after 2.26 us; ref_lost never set |
| Reference 10 % down in lock, 300 to 270 MHz (DR-33) | 1 | lock kept where the band reaches | band 5 reaches 270 MHz, lock held with count error 0 after one window; ref_lost never set |
| Reference watch alone (`bench/logic/ref_watch_tb.sv`, Icarus) | 1 | no false trip over 2000 cycles with clk_div at 0.4 to 6 times the reference; every stop caught; every return cleared within 64 cycles | every check passed |

The reset test (`bench/logic/reset_tb.sv`, Icarus) drives every input, releases reset, and checks every output at each of 2000 cycles for X or Z: no output was unknown. The planted fault `count_sampled_on_rising_edge` moves the Gray count's sample to the rising edge of clk_ref, and the logic bench then reads count errors in lock.

## 6 Performance

The figures below come from the sign-off run of this revision (`.ci/run` on a clean clone of commit "make wires2x: the 0.15 fF run is looked for once the doubled run is done", schematic transistors at 0.15 fF a net, and the model fitted to them). Every row that the revision before also had gave the same figure, except bench_start_model, which now includes the range ends' runs. Each table names its bench, and the model's figures say so. A figure that misses its limit says so.

The ring bench measures the tuning, the band coverage inside the vmon window, the pulse width and the injection at the three operating bands (transistors). Every pulsed run starts vvirt and vrep at the levels that a pulser-less run settles to, and the rail's and the pulser's own nodes at their operating point.

| Quantity | tt | ss_hot | ff_cold |
|----------|----|--------|---------|
| Control window from vmon, less 10 mV (V) | 0.166 to 0.461 | 0.161 to 0.437 | 0.174 to 0.485 |
| Output range inside the window (GHz) | 3.08 to 14.66 | 1.87 to 9.00 | 5.33 to 23.64 |
| Least band overlap (%) | 36.8 | 17.8 | 46.9 |
| Band and vctrl for 2.5 GHz (V) | 5, 0.263 | 1, 0.219 | 12, 0.326 |
| Kvco there (GHz/V, ring) | -1.76 | -1.30 | -2.47 |
| beta at 2.0, 2.5 and 2.67 GHz | 0.284, 0.286, 0.285 | 0.285, 0.271, 0.245 | 0.273, 0.274, 0.272 |
| Correction slopes, early and late | -0.296, -0.264 | -0.282, -0.254 | -0.284, -0.250 |
| Lock point against the pulse start at 2.0, 2.5 and 2.67 GHz (ps) | +0.37, +0.24, +0.55 | +1.87, +0.79, -1.52 | -0.27, -0.19, -0.58 |
| Pulse width over half the ring period, bands 0, 1, 5, 12, 15 | 0.831, 0.835, 0.848, 0.847, 0.841 | 0.829, 0.832, 0.838, 0.837, 0.831 | 0.800, 0.813, 0.843, 0.854, 0.849 |
| Spread of that ratio | 0.0169, misses 0.01 | 0.0089 | 0.0533, misses 0.01 |
| Largest vrep - vvirt at a correction run's edge (mV) | 0.76 | 0.33 | 1.22, misses 1 |
| Largest edge kick over 40, 50 and 60 % reference duty (ps) | 0.002 | 0.001 | 0.003 |
| Replica rail minus vvirt at the window ends (mV) | -0.16, -0.12 | -1.17, -0.98 | +0.18, +0.55 |
| Ring power at 2.5 GHz (mW) | 3.68 | 2.35 | 5.57 |

The pulse width is three replica stage delays, each an exact 1/32 of a ring stage, plus the fixed gates that the two pulse edges do not share. Stage 1 is driven by a sharper edge than a ring stage, each replica net carries its own 0.15 fF of wire, and the read-out after the last stage grows less than linearly with the band, so the ratio falls in the low bands. At ff_cold the fixed gates are fast against the capacitors, which the corner scales by 0.8, and the low bands are short by 0.05 (failure note on the pulse width against half a ring period). The start path's 4-fin trim inverters, which hold the lock points within 2 ps and halve the offset's spread under mismatch, start the pulse later and shorten it by a fixed time in every band, so the spread grew from 0.0113 and 0.0427 at tt and ff_cold with the 1-fin trim.

The rail bench steps the supply by -35 mV and vctrl by +20 mV under the replica rail at the 2.5 GHz band and prints the time for vrep - vvirt to come within 1 mV and stay there (transistors). Where vrep never comes and stays within 1 mV, the bench gives the run's length after the step as the settling time and prints `settle_within = 0`, so that the miss has a figure.

| Quantity | tt | ss_hot | ff_cold |
|----------|----|--------|---------|
| Settling after the supply and the vctrl step (ns) | 1.92, 0.63 | 1.77, 9.4 (the run's length, never within 1 mV) | 0.90, 0.46 |
| Settled vrep - vvirt after each step (mV) | -0.12, -0.14 | -0.78, -1.07 | +0.67, +0.43 |
| Worse of the two (ns) | 1.92 | 9.4, misses 2: vrep settles 1.07 mV below vvirt after the vctrl step | 0.90 |

The model bench measures the blocks that the loop model takes at each corner and gives the model's figures. The offset and the PFD zero are transistor figures from its block runs; bandwidth, margin, spur estimate and steady error are the model's.

| Quantity | tt | ss_hot | ff_cold | Source |
|----------|----|--------|---------|--------|
| PFD-and-pump zero after the replica, gain low and high (ps) | +33.6, -3.67 | +50.0, -2.06 | +37.7, -2.90 | transistors |
| Replica delay from the reference pin, driven by the reference buffer (ps) | 94.0 | 123.7 | 75.8 | transistors |
| Pump charge against skew at the high gain (fC/ps) | -1.09 | -0.94 | -1.27 | transistors |
| Divider lag on a free-running and on an injected p0 fall (ps) | 22.5, 22.0 | 26.9, 26.6 | 19.1, 18.5 | transistors |
| PFD zero against the lock point, gain high (ps) | +1.03 | -2.77 | +0.68 | transistors |
| PFD zero's move under the logic's load (ps) | 0.00001 | 0.0006 | 0.0003 | transistors |
| Largest vrep - vvirt at a correction, pattern or zero run's edge, range ends included (mV) | 0.84 | 0.78 | 1.23, misses 1 (2.0 GHz end, band 15; 0.90 at 2.5 GHz) | transistors |
| Reset overlap, gain high (ps) | 31.2 | 41.2 | 23.5 | transistors |
| Park time constant from 0 V in hold (ns) | 47.0 | 71.8 | 29.0 | transistors |
| Lock point and beta at 2.5 GHz with the IP's loads | +0.16 ps, 0.280 | +0.60 ps, 0.267 | -0.25 ps, 0.278 | transistors |
| Kvco at the operating point and the window ends (GHz/V) | -1.83; -0.83, -2.43 | -1.31; -0.96, -2.21 | -2.37; -0.50, -2.59 | transistors, fitted |
| Tracking bandwidth under injection, window low and high end (MHz) | 2.59, 2.73 | 1.93, 1.97 | 3.05, 4.55 | model |
| Phase margin, injection on and off (deg) | 84.4, 67.6 | 87.3, 66.4 | 78.1, 62.4 | model |
| Tracking time constant under injection (ns) | 26.5 | 64.3 | 17.0 | model |
| Injected output edge and the next, displaced against the quiet twin (ps) | -4.06, -0.65 | -3.23, -0.65 | -3.55, -0.41 | transistors |
| Reference spur of the drift alone and of the displacement alone (dBc) | -50.7, -40.7 | -42.5, -41.9 | -54.4, -42.3 | model |
| Reference spur estimate, both terms edge by edge (dBc) | -40.7 | -38.4 | -42.3 | model |
| Steady pre-pulse error at zero pump charge (ps) | -1.44 | +3.79 | -0.94 | model |
| Filter fitted to its impedance: R1 (kohm), C1, C2 (pF), closed bypass (ohm) | 4.70, 50.0, 2.00, 85 | 5.64, 60.0, 2.40, 115 | 3.76, 40.0, 1.60, 63 | transistors, fitted |
| Lock from reset at 250, 312.5 and 333 MHz (us) | 2.84, 2.07, 1.94 | 2.58, 2.51, 2.16 | 2.58, 2.07, 1.94 | model with the sequencer RTL |
| Band locked at 250, 312.5 and 333 MHz | 7, 5, 4 | 2, 1, 0 | 15, 12, 11 | model with the sequencer RTL |

The model's reference spur estimate adds each output edge's displacement, from a pattern run at the corner, to the drift that the steady offset leaves (section 7). The edge that the injected p0 fall makes dominates at tt and ff_cold, and the two terms are of a size at ss_hot, where the offset is largest. The loop bench makes the same estimate from its own block runs and holds it within 3 dB of its transistor spur (row spur_agreement, below).

The model bench also measures every noise source at the 2.5 GHz operating point and sums them at the output through the fitted loop with injection on (section 7). The figures below are model estimates from simulated sensitivities and device noise, not the jitter of a transistor run. Each source's share is its own rms over 100 kHz to 156 MHz, and the shares add in power.

| Quantity | tt | ss_hot | ff_cold |
|----------|----|--------|---------|
| Free-running ring phase noise at 1 MHz from 2.5 GHz (dBc/Hz) | -98.3 | -96.4 | -99.9 |
| Ring's white term, and its share from vvirt | 1.43e-26 s², 46 % | 2.50e-26 s², 36 % | 8.49e-27 s², 56 % |
| Reference buffer and pulser, rms a pulse start (fs) | 236 | 387 | 158 |
| Combiner and output buffer, rms a clk_out edge (fs) | 78 | 124 | 56 |
| Pump on-time a cycle in lock (ps) | 33.0 | 43.8 | 24.5 |
| Jitter share of the ring (ps) | 0.333 | 0.450 | 0.258 |
| of the reference source, assumed (ps) | 0.140 | 0.128 | 0.155 |
| of the reference buffer and pulser (ps) | 0.116 | 0.172 | 0.086 |
| of the pump (ps) | 0.036 | 0.034 | 0.038 |
| of the filter's resistance (ps) | 0.045 | 0.044 | 0.045 |
| of the combiner and output buffer (ps) | 0.016 | 0.025 | 0.011 |
| Random jitter, 100 kHz to 156 MHz at 7.5 GHz, injection on (ps) | 0.38 | 0.50 | 0.32 |
| The same with injection off and the low pump gain (ps) | 0.86 | 1.13 | 0.70 |
| Phase noise at 7.5 GHz at 100 kHz, 1, 10 and 100 MHz (dBc/Hz) | -115.9, -118.1, -112.5, -125.9 | -114.5, -114.0, -110.4, -123.8 | -116.6, -120.2, -114.1, -127.7 |

The plot below gives the phase noise at 7.5 GHz by source at ss_hot, the worst corner (model estimate). The injection high-passes the ring's own noise at about a twentieth of the reference rate, so the ring dominates above about 2 MHz and the reference path below.

![Phase noise by source at ss_hot](plots/phase_noise.png)

The lock from reset at tt and 312.5 MHz is drawn below (model with the sequencer RTL). The park holds vctrl for 128 cycles, the binary search tries bands 8, 4, 6 and 5 and keeps band 5, and the loop acquires with injection off before inj_en rises at 2.0 us and lock follows at 2.07 us.

![Lock from reset at tt](plots/lock_sequence.png)

The acquisition bench measures the loop that the sequencer locks with injection off and the low pump current: the tuning of the 2.5 GHz band at the window ends, the pump's unit currents, the filter and the park (transistor block runs; margin from the model).

| Quantity | tt | ss_hot | ff_cold |
|----------|----|--------|---------|
| Phase margin with injection off, worse window end (deg) | 67.6 | 66.5 | 62.6 |
| Park time constant from 0 V in hold (ns) | 47.0 | 71.8 | 29.0 |

The planted fault `filter_r1_decade_low` enters R1 as 470 ohm instead of 4.7 kohm. The filter's fit then reads it, and the injection-off margin falls to 8.4 to 14.5 degrees, which the sign-off reports as caught (fault rerun of the acquisition bench at every corner). The planted fault `park_switch_preset_size` enters the pump's hold park switches at the dummy preset switches' 8 fins instead of 64. Their resistance adds to the park divider's 600 ohm, and the acquisition bench reads a park time constant of 139.9 ns at ss_hot against the 100 ns limit, with 88.4 ns at tt and 52.4 ns at ff_cold (acquisition bench runs with `signoff sim` on the patched copy, transistors).

The loop bench runs the transistor IP with the serializer's kit flip-flop on clk_out and capacitors of the logic's charge on clk_ref and clk_div. Every transistor run starts from the supply ramp with the pump held until 150 ps after its first reference edge, and a probe of the same start with no reference edge places that edge and reads vctrl at the release. A second probe of the whole loop's start follows the same divider phase, so it stops 0.6 ns after the first probe's edge.

At tt the whole transistor loop starts 0.1 % off frequency and 50 ps off phase from a preset band, settles for 20 reference cycles and then takes a 20 ps reference phase step for 6 cycles. Its figures read the 8 cycles before the step and the pre-pulse errors of the 8 pulses ahead of the step edge, whose own pulse already carries the step, and the step response is compared with the model started from the run's own pre-step state.

At ss_hot and ff_cold the loop bench takes the split run, because the whole loop at ss_hot does not settle within 30 CPU minutes. The same start error is settled in 60 reference cycles of the bench models under `bench/models/`, with the ring and divider fitted to the corner's tuning runs and the correction curve, pump currents and PFD-and-pump offset of its block runs. A five-cycle transistor scout started at the settled vctrl and pre-pulse error steers one secant step on vctrl towards zero pump charge, from the steady charge that its cycles settle to from the third on (the second holds the pump's first pulse after the release, while the pump's dummy node is still tens of mV low). A nine-cycle transistor twin is started at the new vctrl, with its first pulse placed so that its second pulse lands at the steady pre-pulse error that the scout read, because the hand-over cycle drifts by its own amount (1.6 ps at ff_cold), which the scout measures. The split run probes its start once. The scout's and the twin's starts lie a few mV from the probe's, and each is placed from it: a start dv above the probe's moves a fall at time t by -(t - t0) Kvco dv / f, with t0 the phase origin of the probe's ring, and leaves dv exp(-t/tau) of itself in vctrl at the release, tau being the park time constant. In the loop bench's runs at ss_hot and ff_cold a second probe from the scout's start lay within 0.23 ps and 0.002 mV of this (transistors). Every segment starts the pump's dummy node and the replica rail as the probe does, and each segment's vctrl at the release is read from its own waveform. The twin's settled figures read its last 8 cycles and the pre-pulse errors of those cycles' pulses. A five-cycle segment with the twin's start takes the 20 ps step from its second reference edge on, and its phase less the twin's is compared with the model started from the twin's state at that edge, since the two runs are the same run up to the step.

| Quantity | tt | ss_hot | ff_cold |
|----------|----|--------|---------|
| Run | whole loop | split run | split run |
| Ring's frequency error at the start (%) | +0.094 | +0.100, fitted settling run | +0.100, fitted settling run |
| vctrl at the release of the run or of the twin (V) | 0.2578 | 0.2147 | 0.3222 |
| Scout's steady pump charge a cycle, and its first and steady pre-pulse error (fC; ps) | | +0.92; +1.57, +3.74 | +0.63; -0.37, -0.46 |
| Twin's first and steady pre-pulse error (ps) | | -0.89, +4.08 | -2.85, +0.19 |
| Lock drift over 8 cycles (ps) | 0.81 | 0.43 | 0.51 |
| Reference spur (dBc) | -40.2 | -38.3 | -42.4 |
| Model's estimate from the loop bench's block runs, and it less the loop's spur (dBc; dB) | -40.7; -0.48 | -38.4; -0.10 | -42.3; +0.08 |
| Output duty cycle (%) | 46.6 to 48.0 | 46.4 to 47.8 | 47.0 to 48.4 |
| Supply power (mW) | 4.65 | 3.12 | 6.82 |
| Output edges a reference cycle | 24 | 24 | 24 |
| PFD edges a cycle, reference and divider | 1, 1 | 1, 1 | 1, 1 |
| p0's pre-pulse error against the lock point (ps) | +1.14 | +3.94 | +0.06 |
| Net pump charge a cycle over the last cycles (fC) | -1.42 | -0.74 | -0.63 |
| Pre-pulse error moved to zero pump charge, and the model's steady error (ps) | -0.67, -1.45 | +2.86, +3.75 | -0.63, -0.95 |
| Step response against the model, worst cycle (% of 20 ps) | 2.1 | 4.3 | 8.5 |
| First correction after the step | towards the step | towards the step | towards the step |

A short transistor run still pumps a little, while the model's steady error is where the pump's net charge is zero, so the transistor residual is moved to zero charge. The moved residual is the mean pre-pulse error plus the mean net charge a cycle divided by S (1 - beta), where S is the pump's charge against PFD skew from its zero run (fC/ps) and S (1 - beta) is the charge that one ps of pre-pulse error makes, because the pulse leaves 1 - beta of that error at the PFD. The 6.6 ps residual limit is the -36 dBc spur budget's 1.98 ps of drift at 8 GHz divided by the largest beta, 0.3.

`make loop-corners` runs the whole transistor loop at every corner. It has not been run on this revision. Its runs at ss_hot and ff_cold of an earlier revision (commit "Tracking rows met with the header-replica pump; pending inj_offset with its fourth attempt", 24 settling and 6 stepped cycles, the start probed twice with a park correction) gave:

| Quantity | ss_hot | ff_cold |
|----------|--------|---------|
| Start vctrl and the ring's error there (V, %) | 0.2124, +0.095 | 0.3212, +0.088 |
| Lock drift over 8 cycles (ps) | 2.22, misses 2 | 1.01 |
| Reference spur (dBc) | -33.6 | -39.9 |
| Output duty cycle (%) | 46.9 to 47.8 | 46.9 to 48.1 |
| p0's pre-pulse error against the lock point (ps) | 12.9, misses 6.6 | 3.1 |
| Net pump charge a cycle at the end (fC) | 2.21 | 0.34 |
| Step response against the model, worst cycle (% of 20 ps) | 11.5 | 7.1 |
| CPU of the whole bench (min) | 28.7 | 30.9 |

At ss_hot the whole loop is still settling after 24 cycles, which is why the sign-off takes the split run there.

The mismatch bench (`bench/spurs.tcl`, `make spurs`) runs at tt over seeds 1 to 20. In each seed every device's threshold is offset by a Gaussian draw of 15 mV over the square root of its fin count, and the seed is written ahead of the corner's header, because ngspice takes the first seed option of a deck. The operating point (band 5, vctrl 0.2592 V) is found once without mismatch, and each seed runs two decks from it (transistors).

- The output path: the ring with its divider, combiner, output buffer and the serializer's kit flip-flop, injected at 312.5 MHz through the reference buffer, pulser and rail. Every seed starts from one nominal run settled for 12 reference periods. It runs free for two ring periods, and vctrl is moved by its rate error over the nominal ring's gain, as the tracking loop would move it (trims of -1.9 to +2.5 mV). One injected reference period then gives clk_out's lines at 2.5 and 5.0 GHz against the 7.5 GHz carrier, and each tap's rise and fall against its ideal third of the ring period.
- The injection timing path: the reference buffer, the pulser's start path and the ring with its loads, in two pulsed runs 10 ps either side of the nominal pulse start, each read against its own free-running falls, give the lock point by the secant to zero correction, the pulse start and the divider's lag. The PFD with its reference copy and receiver and the pump, run about the zero, give the copy's delay and the zero. The offset is the pulse start plus the lag and the lock point, less the copy's delay and the zero, with the sign of the row inj_offset.

The results of the sign-off run named in the README are given below.

| Quantity | Figure |
|----------|--------|
| Spur at a third or two thirds of the output, worst seed (dBc) | -35.06 (seed 17, at 5.0 GHz); next -35.22 (seed 5) and -36.35 (seed 3) |
| Spur at 2.5 GHz, worst seed (dBc) | -40.96 |
| Spur, mean and standard deviation over the seeds (dB) | -40.5, 3.6 |
| Tap edges against their ideal thirds, mean (ps) | p0 +0.91 and -0.67, p1 +0.60 and -0.78, p2 +1.11 and -1.17 (rise and fall) |
| Tap edges, standard deviation over the seeds (ps) | 0.07 to 0.11 |
| PFD-and-pump zero against the lock point, worst magnitude (ps) | 5.44 (seed 8), misses 4 |
| The same, mean and standard deviation (ps) | +1.57, 2.82; 6 of 20 parts outside 4 ps |
| Standard deviation of the pulse start less the copy's delay, the lock point, the zero and the divider's lag (ps) | 1.78, 1.61, 2.08, 0.29 |
| Reference spur that seed 8's offset gives by the drift term alone, at its beta (dBc) | -34.8 (model estimate, no edge kicks) |
| CPU a seed, output path and timing path (s) | 16.2 and 17.0 on average |

The taps' own edges move little between seeds, so the spread of the spurs comes from later in the output path, the combiner and the buffer, which this bench does not split. A seed's spur read over the second injected period after a 20-period start stayed within 1.4 dB of the first period's (0.10 dB on the five worst seeds) in a 20-seed run while the bench was built, and with the 1-fin trim the 12-period start and one-period read of the sign-off gave seeds 20, 18 and 2 within 0.13 dB of it.

`make spurs100` ran the same bench over seeds 1 to 100, in four runs of 25 side by side, on each start path: at commit "README: results of this revision's sign-off run with the 4-fin trim", whose decks are those of the sign-off run, and at commit "The loaded ring of the block runs and the offset deck from one procedure", with the 1-fin trim. Seeds 1 to 20 gave the sign-off runs' figures in both. Their results are given below (transistors, tt).

| Quantity | 4-fin trim | 1-fin trim |
|----------|------------|------------|
| Spur at a third or two thirds of the output, worst seed (dBc) | -33.86 (seed 81, at 5.0 GHz), meets -30 | -33.28 (seed 51, at 5.0 GHz), meets -30 |
| Spur, mean and standard deviation (dB) | -41.2, 3.7 | -41.2, 4.2 |
| Tap edges against their ideal thirds, largest magnitude (ps) | 1.35 | 1.41 |
| PFD-and-pump zero against the lock point, worst magnitude (ps) | 9.52 (seed 71), misses 4 | 9.97 (seed 28), misses 4 |
| The same, mean and standard deviation (ps) | +1.71, 3.14; 32 of 100 parts outside 4 ps | +1.97, 3.42; 29 of 100 parts outside 4 ps |
| Reference spur that the worst offset gives by the drift term alone (dBc) | -30.5 (model estimate, no edge kicks) | -29.1 (model estimate, no edge kicks) |
| CPU (min) | 67.3 in all, 16.7 to 17.0 a run of 25 seeds | 61.4 in all, 15.2 to 15.7 a run of 25 seeds |

Over 100 seeds the 4-fin trim narrows the offset's spread by about a tenth, far less than the 20 seeds of the sign-off suggest (2.82 against 3.39 ps), and about a third of parts still lie outside 4 ps with either trim. The dummies that the 4-fin trim adds shift every later device's draw, so a seed is not the same part on both. The worst parts of the hundred would leave a reference spur near -30 dBc by their drift alone, so the reference spur of the specification is not held over mismatch, although the nominal loop meets it with 8.3 dB of margin.

The offset spread misses its row. Its three attempts are recorded in the failure note on the offset under mismatch and are listed below (offset deck, seeds 1 to 20 at tt, transistors). The first is built in.

| Design | Worst magnitude (ps) | Standard deviation (ps) | State |
|--------|----------------------|-------------------------|-------|
| 1-fin trim inverters (sign-off run of commit "Design review: DR-36's offset deck as built") | 9.65 | 3.39 | replaced |
| Trim inverters of 4 fins with a dummy load, lock point trimmed again | 5.44 | 2.82 | built; all nine lock points within 2 ps |
| As above, with the start-path inverters at 16 fins | 5.64 | 2.62 | not kept; the lock point follows the replica rail's offset |
| As above, with the pump's DN copy mirror and PMOS diode at four times their fins | 5.08 | 2.19 | not kept; the lock point, set by the rail's offset and the pulser's devices, is the largest part |


## 7 Loop model

The phase-domain model (`rebec/model/`) steps the loop once a reference cycle: the pulse removes the share beta of p0's phase error through the measured correction curve, the ring drifts by its free-running error until the next pulse, the PFD sees the corrected edge plus the offset, and the pump's charge is applied to the filter by its exact two-capacitor update. Its linearised form gives the loop gain, bandwidth and margin in both modes at both ends of the control window, and its time form gives the start-up settling, the residual and the 20 ps phase-step response. The model bench fits it at each corner from block runs made in the same bench: the tuning curve of the 2.5 GHz band, the correction curve at 2.5 GHz, the pump's currents in both gain states at the bottom, middle and top of the control window (each window end's bandwidth and margin take that end's current, and the operating point takes its own), the PFD-and-pump zero in both states with the reference pin driven by the reference buffer and read against that pin, the divider's lag on a p0 fall injected at the lock point, the park, and the filter. The filter's R1, C1, C2 and the bypass resistance are fitted to its own impedance at vctrl from an ac sweep at the corner, with the bypass open and closed. The offset from these runs sets the model's steady pre-pulse error, which the loop bench holds against the transistors' (row residual_agreement). The acquisition bench fits the same model with injection off from its own tuning, pump and filter runs, and gives the injection-off margin and the park.

The reference spur is estimated edge by edge over one reference cycle, at the 24 rising edges of clk_out from the one that the injected p0 fall makes. Each edge carries the steady drift ramp, which starts at (1 - beta) x after the pulse and returns to the steady pre-pulse error x = -offset / (1 - beta) by the next one, plus its own displacement. The displacement comes from a pattern run at the corner: the ring with all its loads, the combiner and the output buffer take one pulse placed at the model's steady pre-pulse error, beside a quiet twin whose pulse is kept off p0, and each of the 24 output edges is read as the pulsed run's time less the twin's, less the settled step that the pulse leaves (the mean of the last three edges). The injected fall is sharper than a free-running one, so the combiner's receiver answers sooner and that output edge comes 2.2 to 4.9 ps early over the corners and both range ends, the next one 0.4 to 1.1 ps, and the rest within 0.3 ps (model bench runs at commit "Merge the injected edge's pattern into the model and loop benches; the range ends take their own pattern and steady error"). The spur is the Fourier term at the reference rate of that time error repeated over eight cycles, with the straight grid fitted out, exactly as the loop bench reads its output edges. The loop bench makes the same run from its own block runs and prints the estimate beside its own spur (row spur_agreement). The range ends take their own correction curve, offset, steady error and pattern run.

The model bench also runs the lock from reset. It measures bands 0 and 15, the nominal band and one band between at the window's centre, takes every band's period there as a cubic in the code through them and each band's window ends from the nominal band's curve, and writes that band map with the corner's park level and time constant. The sequencer RTL then runs in Icarus around the model at this corner (`rebec/model/plant.py`, the logic bench's harness) from reset at 250, 312.5 and 333 MHz, and the bench prints the time to lock at each.

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. Each source's timing noise comes from its impulse sensitivity and its device noise. Small charge kicks (5 fC on the ring's nodes, 2 aC on the edge paths), one a cycle or an edge at stepped phases in one transient beside a quiet copy, give the timing shift per unit charge h(t) of every node. `.noise` at 20 to 40 bias points of the cycle or the edge, with every node held at its level in the quiet run, gives the short-circuit noise current into each node, flicker included. For a window repeated every T the white and flicker terms are A = sum of the integral of h² S_white and B(f) = sum of (integral of h sqrt(S_flicker(f)))², and its timing samples have the spectrum T A + B(f); the ring repeats its cycle eight times between pulses, so its white term adds eight times in power and its flicker term 64 times. The sources are:

| Source | Measured | Enters the loop |
|--------|----------|-----------------|
| ring | p0, p1, p2 (20 kick phases each) and vvirt (12) over one free-running cycle at the 2.5 GHz operating point, 40 bias points | as a timing step of the ring each reference cycle |
| reference buffer and pulser | the ten nodes from refbuf's input to inj over the pulse's starting edge, 20 offsets | as reference timing, at the pulse and at the PFD alike |
| reference source | assumed (below) | as reference timing |
| pump | `.noise` with up and down both on, each gain state, over the reset overlap's on-time | as charge into the filter each cycle |
| filter | 4kT of the series resistance in the mode (R1 with the bypass closed in lock), through C1 / (C1 + C2 + jwRC1C2) | as vctrl noise |
| combiner and output buffer | seven nodes of the output path over one clk_out rising edge, driven by the ring run's own taps | added at the output |

The loop shapes each source by the model's cycle equations with injection on and the high pump gain. With D(z) = (z - a)(1 + L(z)), a = 1 - beta and K = I G H(z) the pump, filter and ring gain of one cycle, the ring's own noise reaches the output as 1/D (high-passed by the injection), reference timing as (beta + a K)/D (unity at low offsets), the pump's charge as G H/D and vctrl noise as G/D. The output's timing spectrum is integrated from 100 kHz to 156 MHz, half the reference rate, and the phase noise at 7.5 GHz is (2 pi 7.5 GHz)² S_x / 2. The reference source is assumed to be a clean crystal oscillator at 312.5 MHz with -120 dBc/Hz at 1 kHz, -135 at 10 kHz, -145 at 100 kHz and -150 from 1 MHz on; this is the project's assumption, not a measured part, and an integrator should put in its own reference's phase noise.

Three parts are left out or simplified. The ring's run holds the stack midpoints and the band plates, so the devices that reach a tap through a midpoint count at the tap's sensitivity; a device-by-device check of stage 0 at tt (`make ring-noise-check`) puts the ring's flicker about 3.7 dB lower than the run's, so the ring's figure is high. The edge runs leave out the internal stack nodes of their gates, which a tt check puts at +4 % of the reference edge's rms and +9 % of the output edge's. The loop's shaping is taken at the reference edges, so noise above half the reference rate is not folded in.


## 8 Simulation conditions

Every figure is from ngspice 45 with the kit's BSIM-CMG models at one thread. ASAP7's device cards take the fin count and set cgeomod = 0, rgeomod = 0 and sdterm = 0, so source and drain parasitics follow from nfin and there is no junction area to give. Every local net carries 0.15 fF of estimated wire load, and every resistor and capacitor is ideal and scaled by the corner's passive factor. Decks with the whole IP, or with the ring and the combiner, run at a 1.5 ps maximum step, because longer steps stall ngspice at the band switches; a run that stalls all the same is rerun once at nine tenths of its step and listed in its folder's stalls.txt. Every run starts from `uic` with the supply ramped in 100 ps and the band capacitors' lower plates at their taps' voltage. Every block run that measures the pulse starts vvirt and vrep at the levels that the corner's free-running ring settles to, and the replica rail's and the pulser's own nodes at their operating point there (a short operating-point run), with the open replica plates at their stage node; its pulses fall on the sixth fall of p0 (on a 2.67 GHz ring the seventh, the first that comes no earlier), after the ring's own start has passed through vvirt and the rail. Every transistor loop run holds the pump until 150 ps after its first reference edge, so that the divider's start-up edges pump nothing, and a probe of the same start places that edge. The mismatch bench draws each device's threshold offset (`delvtrand`) from a Gaussian of 15 mV over the square root of its fin count, with the seed set ahead of the corner's header, and checks the seed that ngspice reports and the draws of a few devices in each deck. The doubled-wire rerun (0.30 fF) is given in section 12.

## 9 Sign-off CPU

`.ci/run` prints the CPU time of every simulation of the sign-off, summed by bench and corner. The logic bench's row holds its Icarus, Yosys and cocotb runs and the planted logic fault's rerun of it, and the acquisition bench's rows hold the reruns of the planted R1 slip and the planted park-switch slip at each corner. The last sign-off run of this revision (commit "Datasheet: the model's spur with the injected edge, the range ends, the crossings and the doubled wire load; README and pending to match") took 22 minutes of wall time for the whole of `.ci/run` (1346 s) on the 8-core machine that ran it, with the bench runs side by side, and 118.4 CPU minutes in all. The table below gives it beside the run whose figures the README gives (commit "make wires2x: the 0.15 fF run is looked for once the doubled run is done", 2605 s and 137.8 CPU minutes, made beside `make wires2x` on the same machine) and the sign-off run of the revision before (commit "Pending and the offset failure note: the 4-fin trim kept, lock_point_low met, the offset spread's figures with it").

| Bench | tt | ss_hot | ff_cold | Beside make wires2x, tt, ss_hot, ff_cold | Revision before (93.4 in all), tt, ss_hot, ff_cold |
|-------|----|--------|---------|------------------------------------------|-----------------------------------------------------|
| ring (min) | 3.6 | 3.8 | 4.6 | 4.2, 4.7, 5.2 | 3.4, 3.7, 4.7 |
| model (min) | 13.8 | 13.0 | 14.1 | 15.8, 15.4, 16.7 | 6.3, 6.0, 6.7 |
| acquire (min), with both faults' reruns | 3.2 | 3.3 | 3.5 | 3.3, 3.3, 4.0 | 3.2, 3.2, 3.4 |
| loop (min) | 12.9 | 11.1 | 12.5 | 15.4, 12.8, 14.6 | 12.1, 10.2, 11.4 |
| rail (min) | 1.0 | 1.0 | 1.6 | 1.0, 0.9, 1.7 | 0.9, 0.9, 1.5 |
| logic (min), with the fault's rerun | 1.1 | | | 1.1 | 1.1 |
| spurs (min), 20 seeds | 14.4 | | | 17.5 | 14.9 |
| sum (min) | 118.4 | | | 137.8 | 93.4 |

The `.ci/run` at commit "Merge the sequencer's stock OpenROAD flow, its planted layout fault and the routed sequencer's documents", which added the flow bench and its layout fault, took 2003 s and 156.5 CPU minutes, over the budget of 150. Helper simulations ran on the same machine for the whole run, and every bench read above the figures above (model 16.0 to 18.2 a corner, loop 13.2 to 16.2, spurs 17.5, flow 12.3 with its fault's rerun). No run was over 30. The `.ci/run` at the later commit "Flow bench: timing reads the flow's own slow and fast library lists instead of naming the platform's corner lists a second time", alone on the machine, gave every figure the same in 1425 s and 116.0 CPU minutes: ring 3.3, 3.6 and 4.2 at tt, ss_hot and ff_cold, model 12.3, 11.7 and 12.7, acquire with both faults' reruns 2.9, 2.7 and 3.1, loop 11.4, 9.6 and 10.9, rail 0.9, 0.8 and 1.3, logic with its fault's rerun 0.9, spurs 12.6, and flow with its fault's rerun 11.1.

Both runs gave every figure the same. The model bench more than doubled, because it now runs each range end's band search, correction curve, divider lag, PFD-and-pump zero and pattern run (about 6 CPU minutes a corner on a loaded machine, of which the pattern runs take 1.2) besides the 2.5 GHz pattern run. The loop bench's own pattern run adds about 0.5 a corner. The same decks take more CPU on a loaded machine, and runs of one revision have read up to 1.6 times as much, so 118.4 minutes leaves less than that factor below the budget of 150 and no run comes near 30. The mismatch bench is the longest run at 14.4 to 17.5 CPU minutes, and the whole loop at tt the longest in wall time.

## 10 Reference range ends

The reference spur is held at 250 and 333 MHz by the model bench, which runs at every corner the blocks that set the spur at each end: the preset band and vctrl for a 2.0 and a 2.67 GHz ring, a correction curve of four pulses 5 and 15 ps either side of the nominal lock point, the divider's lag on an injected fall, the PFD-and-pump zero with gain high at that end's reference period, and the injected edge's pattern run (section 7). Rows ref_spur_low and ref_spur_high hold these estimates at -30 dBc or less. They stand only where the row spur_agreement, which holds the same estimate at 312.5 MHz within 3 dB of the transistor loop's spur, is met.

The model bench's figures at both ends, from the sign-off run named in section 6, are given below (transistor block runs, and the model's estimate from them). The transistor loop's spur of `make loop-range` (commit below) stands beside each estimate.

| Quantity | 250 MHz tt | 250 MHz ss_hot | 250 MHz ff_cold | 333 MHz tt | 333 MHz ss_hot | 333 MHz ff_cold |
|----------|------------|----------------|-----------------|------------|----------------|-----------------|
| Band, vctrl (V) | 7, 0.315 | 2, 0.330 | 15, 0.380 | 4, 0.308 | 0, 0.355 | 11, 0.318 |
| beta, lock point (ps) | 0.288, +0.28 | 0.288, +1.64 | 0.277, -0.26 | 0.284, +0.34 | 0.236, -1.91 | 0.270, -0.65 |
| PFD zero against the lock point, gain high (ps) | +0.64 | -3.00 | -0.15 | +0.22 | -7.27 | +0.48 |
| Steady pre-pulse error (ps, model) | -0.90 | +4.21 | +0.21 | -0.30 | +9.44 | -0.66 |
| Injected output edge and the next, displaced (ps) | -4.90, -0.74 | -4.70, -1.12 | -4.16, -0.47 | -3.68, -0.65 | -2.16, -0.69 | -3.28, -0.38 |
| Spur of the drift alone and of the displacement alone (dBc, model) | -56.5, -41.0 | -42.9, -40.3 | -68.3, -42.8 | -63.9, -40.7 | -35.0, -43.3 | -57.4, -42.3 |
| Reference spur estimate (dBc, model), rows ref_spur_low and ref_spur_high | -41.1 | -37.6 | -42.7 | -40.8 | -33.6 | -42.4 |
| Transistor loop's spur, `make loop-range` (dBc) | -40.4 | -38.1 | -42.3 | -38.6 | -33.0 | -42.0 |

The estimates lie within 2.2 dB of the transistor loops at both ends and every corner, and meet -30 dBc with 3.6 dB of margin at the worst, 333 MHz and ss_hot. There the drift that the -7.3 ps offset leaves is the larger term.

`make loop-range` runs the transistor loop at both ends, outside CI: the whole loop at tt and the split run at ss_hot and ff_cold, as the sign-off does at 312.5 MHz. It ran once at commit "Loop bench: output edges counted between bounds placed midway between edges", before the pattern run and the row spur_agreement were merged, in 75 CPU minutes. Its figures are given below (transistors; the step response against the model and the residual's agreement are model against transistors).

| Quantity | 250 MHz tt | 250 MHz ss_hot | 250 MHz ff_cold | 333 MHz tt | 333 MHz ss_hot | 333 MHz ff_cold |
|----------|------------|----------------|-----------------|------------|----------------|-----------------|
| Run | whole loop | split run | split run | whole loop | split run | split run |
| Band, vctrl (V) | 7, 0.314 | 2, 0.331 | 15, 0.380 | 4, 0.307 | 0, 0.355 | 11, 0.316 |
| beta, lock point (ps) | 0.286, +0.21 | 0.287, +1.61 | 0.283, -0.33 | 0.281, +0.28 | 0.249, -1.81 | 0.278, -0.73 |
| PFD zero against the lock point (ps) | +0.58 | -3.03 | -0.22 | +0.16 | -7.17 | +0.40 |
| Lock drift over 8 cycles (ps) | 1.33 | 0.37 | 0.18 | 0.93 | 0.73 | 0.53 |
| Reference spur (dBc) | -40.4 | -38.1 | -42.3 | -38.6 | -33.0 | -42.0 |
| Output duty cycle (%) | 46.5 to 47.9 | 46.0 to 47.5 | 47.0 to 48.3 | 46.7 to 47.9 | 47.1 to 47.7 | 47.0 to 48.4 |
| Supply power (mW) | 4.28 | 2.69 | 6.08 | 4.36 | 2.61 | 6.91 |
| Output edges a cycle, PFD edges a cycle | 24, 1 and 1 | 24, 1 and 1 | 24, 1 and 1 | 24, 1 and 1 | 24, 1 and 1 | 24, 1 and 1 |
| p0's pre-pulse error against the lock point (ps) | +1.53 | +3.73 | +0.91 | +2.21 | +10.29, misses 6.6 | +0.66 |
| Pre-pulse error moved to zero pump charge, less the model's steady error (ps) | -0.71 | +0.30 | -0.43 | -0.57 | +1.41 | -0.43 |
| Step response against the model, worst cycle (% of 20 ps) | 2.8 | 5.0 | 7.4 | 1.8 | 3.5 | 8.0 |
| Largest vrep - vvirt at a block run's edge (mV) | 0.56 | 0.75 | 1.23, misses 1 | 1.00 | 0.69 | 0.75 |
| CPU (min) | 15.2 | 13.1 | 13.1 | 12.5 | 9.5 | 11.2 |

Every corner locks at both ends with 24 output edges a cycle and the reference spur within its limit. At 333 MHz and ss_hot the PFD zero lies 7.2 ps before the lock point, because the PFD copy's delay rises 11 ps above the nominal one at that end's band 0 and lower vvirt while the pulse start does not follow it fully. The pump then holds p0 10.3 ps late before each pulse, which misses the residual's 6.6 ps and gives the worst spur of the range, -33.0 dBc. At 250 MHz and ff_cold the block runs on band 15 start with the replica rail 1.23 mV off vvirt, its steady offset in that band. Both stand in `signoff/pending`.

## 11 Corner crossings

`make crossings` runs each block's shortest bench once, outside CI, at four crossings of the specification's ranges, each set from a sign-off corner by `signoff sim --at`:

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|----------|---------|------------|-----------------|----------|
| ss_cold | ss | 0.665 | -40 | +20 % |
| ff_hot | ff | 0.665 | 125 | -20 % |
| ff_slow_rc | ff | 0.735 | -40 | +20 % |
| ss_fast_rc | ss | 0.665 | 125 | -20 % |

The ring bench holds the ring's, the monitor's and the pulser's rows, the rail bench the replica rail's, the acquisition bench the pump's and the filter's, and the model bench the reference buffer's, the PFD's and the divider's, with the combiner's and the output buffer's noise. The loop bench ran at every crossing as well, for the output duty cycle and the edge counts that only it measures. The ring, model, acquisition and rail benches ran at commit "Makefile: crossings target runs the block benches at the four corner crossings" (52.7 CPU minutes), the three runs that stopped there were mended in the bench and run again at commit "Preset run: read its figures from 0.45 ns, after the pulser's power-up pulse" (11.5 CPU minutes), and the loop bench ran at commit "Merge the corner-crossing target and its bench mends" with `make crossings CROSS_BENCHES=loop` (47.0 CPU minutes, split run at every crossing). The results are given below (transistors, and the model fitted to them where the row says so). A figure that misses its limit says so.

| Row | ss_cold | ff_hot | ff_slow_rc | ss_fast_rc |
|-----|---------|--------|------------|------------|
| Output range inside the window (GHz) | 1.92 to 10.43 | 4.38 to 17.72 | 3.68 to 18.23 | 2.72 to 11.90 |
| Least band overlap (%) | 40.7 | 27.5 | 41.7 | 24.3 |
| beta | 0.287 | 0.284 | 0.280 | 0.270 |
| Lock point at 2.0, 2.5 and 2.67 GHz (ps) | -0.01, -2.06 (misses 2), -0.78 | +1.21, +1.07, -0.00 | +0.15, -0.31, -0.03 | +0.52, -0.58, -1.59 |
| Pulse width spread | 0.0265, misses 0.01 | 0.0673, misses | 0.0250, misses | 0.0300, misses |
| Largest vrep - vvirt at a ring bench run's edge (mV) | 3.70, misses 1 | 1.19, misses | 0.37 | 1.67, misses |
| Rail settling (ns) | 7.84, misses 2 | 9.4, the run's length, misses | 0.77 | 2.58, misses |
| Injection-off margin (deg), park time constant (ns) | 67.6, 68.6 | 65.7, 31.6 | 65.4, 58.3 | 62.9, 38.3 |
| PFD zero against the lock point (ps) | -0.20 | -2.18 | +0.26 | -2.81 |
| Tracking bandwidth, window low and high end (MHz, model) | 1.18, 1.19, misses 1.5 | 3.90, 4.29 | 1.94, 2.29 | 3.13, 3.78 |
| Phase margin with injection on (deg, model) | 88.4 | 79.7 | 85.0 | 82.2 |
| Random jitter at 7.5 GHz (ps, model estimate) | 0.49 | 0.44 | 0.31 | 0.54 |
| Lock from reset at 312.5 MHz (us, model with the RTL) | 2.07 | 2.27 | 2.07 | 2.07 |
| Largest vrep - vvirt at a model bench run's edge (mV) | 5.50, misses 1 | 1.57, misses | 0.29 | 1.63, misses |
| Lock drift over 8 cycles (ps, split run) | 2.48, misses 2 | 0.49 | 0.35 | 0.47 |
| Reference spur (dBc) | -34.3 | -39.3 | -41.1 | -37.9 |
| Output duty cycle (%) | 47.1 to 47.8 | 46.4 to 47.8 | 47.0 to 48.5 | 46.4 to 47.6 |
| p0's pre-pulse error against the lock point (ps) | +6.33 | +2.96 | +0.20 | +4.57 |
| Step response against the model, worst cycle (%) | 3.6 | 8.3 | 5.6 | 6.5 |
| Supply power (mW) | 2.72 | 4.68 | 6.76 | 2.99 |

Every block keeps working at every crossing: the loop locks with 24 output edges and one PFD edge a cycle on each input, the bands cover 6.0 to 8.0 GHz with overlap, and the spur and duty rows hold. Slow and cold is the weak crossing. The pump's high-gain current falls to 390 uA at mid-window and 213 uA at the top (570 to 856 uA at the other crossings), so the tracking bandwidth drops to 1.18 MHz, p0 sits 6.3 ps late before each pulse and the lock drift reaches 2.48 ps. The replica rail settles in about 8 ns there, so the block runs start with vrep up to 5.5 mV off vvirt. The pulse width spread and the rail's settling miss at the crossings as they do at the sign-off corners. These misses stand in `signoff/pending` under the keys that begin with crossing.

## 12 Doubled wire load

On ASAP7 no analog block is drawn, so the estimated wire load of 0.15 fF a local net stands in for layout. `make wires2x` runs the whole sign-off again with every local net at 0.30 fF and tables each row against the last 0.15 fF run. It ran on commit "make wires2x: the 0.15 fF run is looked for once the doubled run is done" beside the `.ci/run` of the same commit, whose sign-off gave the 0.15 fF figures, and took 136.7 CPU minutes with its fault reruns, on a machine loaded by both runs. The table below is the target's output (`python3 -m rebec.wiretable`, generated from the two runs' `spec/values.csv`). Each figure is the worst corner's, the move is the largest change at any one corner, and the margin is the distance of the 0.30 fF figure from its nearer limit (schematic transistors, and the model fitted to them where the row is the model's).

| Row | Limit | Unit | 0.15 fF, worst (corner) | 0.30 fF, worst (corner) | Largest move (corner) | Margin left at 0.30 fF |
|-----|-------|------|------|------|------|------|
| lock_tt | at most 2 | ps | 0.8143 (tt) | 1.543 (tt) | +0.729 (tt) | 0.4566 |
| lock | at most 2 | ps | 0.8143 (tt) | 1.543 (tt) | +0.729 (tt) | 0.4566 |
| power | at most 12 | mW | 4.65 (tt) | 4.668 (tt) | +0.0172 (tt) | 7.332 |
| ref_spur | at most -30 | dBc | -38.28 (ss_hot) | -40.89 (ss_hot) | -2.61 (ss_hot) | 10.89 |
| duty | 44 to 56 | % | 47.82 (ss_hot) | 48.07 (ss_hot) | +0.271 (tt) | 4.067 |
| model_agreement | at most 20 | % | 8.482 (ff_cold) | 6.736 (ff_cold) | -1.75 (ff_cold) | 13.26 |
| jitter | at most 3 | ps | 0.502 (ss_hot) | 0.495 (ss_hot) | -0.00701 (ss_hot) | 2.505 |
| lock_time | at most 10 | us | 2.509 (ss_hot) | 2.304 (ss_hot) | -0.205 (ss_hot) | 7.696 |
| range_low | at most 6 | GHz | 5.331 (ff_cold) | 5.331 (ff_cold) | -0.00011 (tt) | 0.6691 |
| range_high | at least 8 | GHz | 9.001 (ss_hot) | 8.994 (ss_hot) | -0.0227 (ff_cold) | 0.9941 |
| band_overlap | at least 10 | % | 17.8 (ss_hot) | 17.95 (ss_hot) | +0.154 (ss_hot) | 7.954 |
| spur_third | at most -30 | dBc | -35.06 (tt) | -34.81 (tt) | +0.245 (tt) | 4.811 |
| logic_bench | at most 0 | cases | 0 (tt) | 0 (tt) | +0 (tt) | 0 |
| out_of_band | at least 1 | flag | 1 (tt) | 1 (tt) | +0 (tt) | 0 |
| logic_reset | at most 0 | outputs | 0 (tt) | 0 (tt) | +0 (tt) | 0 |
| route | at most 0 | violations | no value | no value |  |  |
| setup_slack | at least 0 | ns | no value | no value |  |  |
| hold_slack | at least 0 | ns | no value | no value |  |  |
| inj_offset | -4 to 4 | ps | -2.774 (ss_hot) | 3.981 (tt) | +3.02 (ss_hot) | 0.0195 |
| offset_spread | at most 4 | ps | 5.444 (tt) | 11.08 (tt) | +5.64 (tt) | -7.084, missed |
| pfd_zero_move | -0.3 to 0.3 | ps | -0.0005747 (ss_hot) | 0.0005099 (ff_cold) | +0.000216 (tt) | 0.2995 |
| pfd_ref_edges | 1 to 1 | edges | 1 (tt) | 1 (tt) | +0 (ff_cold) | 0 |
| pfd_div_edges | 1 to 1 | edges | 1 (tt) | 1 (tt) | +0 (ff_cold) | 0 |
| beta | 0.2 to 0.3 |  | 0.286 (tt) | 0.2938 (tt) | +0.0179 (ss_hot) | 0.006241 |
| restore_early | -1 to -0.1 |  | -0.2816 (ss_hot) | -0.2911 (ff_cold) | -0.0173 (ss_hot) | 0.1911 |
| restore_late | -1 to -0.1 |  | -0.2505 (ff_cold) | -0.2559 (ff_cold) | -0.0162 (ss_hot) | 0.1559 |
| lock_point | -2 to 2 | ps | 0.7941 (ss_hot) | 3.775 (ss_hot) | +2.98 (ss_hot) | -1.775, missed |
| lock_point_low | -2 to 2 | ps | 1.866 (ss_hot) | 5.071 (ss_hot) | +3.21 (ss_hot) | -3.071, missed |
| lock_point_high | -2 to 2 | ps | -1.525 (ss_hot) | 2.407 (tt) | +3.65 (ss_hot) | -0.4073, missed |
| rail_settle | at most 2 | ns | 9.4 (ss_hot) | 9.4 (ss_hot) | +0.0307 (tt) | -7.4, missed |
| pulse_width_spread | at most 0.01 |  | 0.05333 (ff_cold) | 0.02552 (ff_cold) | -0.0278 (ff_cold) | -0.01552, missed |
| bench_start_ring | at most 1 | mV | 1.219 (ff_cold) | 1.197 (ff_cold) | +0.0387 (tt) | -0.1969, missed |
| kick | at most 0.3 | ps | 0.00312 (ff_cold) | 0.004321 (ff_cold) | +0.0012 (ff_cold) | 0.2957 |
| bench_start_model | at most 1 | mV | 1.231 (ff_cold) | 1.205 (ff_cold) | +0.0431 (tt) | -0.2053, missed |
| bench_start_loop | at most 1 | mV | 0.8987 (ff_cold) | 0.8876 (tt) | -0.0687 (ff_cold) | 0.1124 |
| pm_off | at least 55 | deg | 62.57 (ff_cold) | 62.59 (ff_cold) | +0.0106 (ff_cold) | 7.585 |
| pm_on | at least 55 | deg | 78.07 (ff_cold) | 77.95 (ff_cold) | +0.816 (ss_hot) | 22.95 |
| track_bw_low | at least 1.5 | MHz | 1.927 (ss_hot) | 1.739 (ss_hot) | -0.188 (ss_hot) | 0.2386 |
| track_bw_high | at most 6 | MHz | 4.548 (ff_cold) | 4.567 (ff_cold) | -0.194 (ss_hot) | 1.433 |
| ref_spur_low | at most -30 | dBc | -37.57 (ss_hot) | -37.69 (tt) | +3.41 (tt) | 7.693 |
| ref_spur_high | at most -30 | dBc | -33.64 (ss_hot) | -35.73 (tt) | -5.2 (ss_hot) | 5.728 |
| park_time | at most 100 | ns | 71.83 (ss_hot) | 71.83 (ss_hot) | +0.0006 (ss_hot) | 28.17 |
| track_residual | -6.6 to 6.6 | ps | 3.939 (ss_hot) | -3.445 (ff_cold) | -3.87 (ss_hot) | 3.155 |
| residual_agreement | -1.5 to 1.5 | ps | 0.8949 (ss_hot) | 1.507 (ss_hot) | +0.612 (ss_hot) | -0.00704, missed |
| spur_agreement | -3 to 3 | dB | -0.4773 (tt) | 4.789 (tt) | +5.27 (tt) | -1.789, missed |
| output_edges_min | at least 24 | edges | 24 (tt) | 24 (tt) | +0 (ff_cold) | 0 |
| output_edges_max | at most 24 | edges | 24 (tt) | 24 (tt) | +0 (ff_cold) | 0 |
| correction_sign | at least 1 |  | 1 (tt) | 1 (tt) | +0 (ff_cold) | 0 |

Every row of the specification holds at 0.30 fF. The loop locks at every corner (lock drift 1.54 ps at tt, 0.46 ps of margin), the reference spur improves to -40.9 dBc and the 250 and 333 MHz estimates stay 5.7 dB or more inside -30 dBc. The wire moves the injection's timing, which the project's own rows hold tightest. The replica nets of the pulser carry their own wire, which is a larger share of their load than of a ring stage's, so the pulse widens (W/(T/2) of band 0 at tt from 0.831 to 0.864) and the lock point moves about 3 ps later against the pulse start. The three lock points miss 2 ps at ss_hot and tt, the PFD zero against the lock point reaches +3.98 ps at tt, 0.02 ps inside its 4 ps, and the offset's spread over the mismatch seeds grows to 11.1 ps. The pulse width spread improves to 0.026 for the same reason.

The model's agreement rows move as well. At tt and ff_cold the larger offset moves the model's steady pre-pulse error to -5.7 and -4.7 ps, where the drift term of the spur becomes as large as the injected edge's, but the transistor loop's 20 settling cycles end with p0 2.5 and 3.4 ps before the lock point while the pump still carries charge. The loop's spur (-41.1 and -41.0 dBc) is read in that state and the model's estimate (-36.3 and -38.1 dBc) at its steady state, so spur_agreement misses at tt (+4.8 dB) and meets at ff_cold only just (+2.98 dB). The moved residual agrees with the model's steady error within 0.53 ps at tt, so the model's steady estimate is taken as the part's spur after the loop settles. residual_agreement reads 1.507 ps at ss_hot against 1.5. These misses stand in `signoff/pending` under the keys that begin with wire. The mend for the agreement is an estimate made at the loop run's own pre-pulse error, beside the steady one; for the lock point, replica nets whose wire is a smaller share of their load.

## 13 Routed sequencer

The sequencer goes through the stock OpenROAD flow for the asap7 platform (`bench/flow.tcl`, the command bench `flow`, `make flow`), with the flow's own scripts and settings in `flow/config.mk` and `flow/rebec_ctrl.sdc`. Synthesis uses the slow library (CORNER = WC), the flow repairs at the slow and fast libraries (CORNERS = slow fast), and the constraints are in ps and fF as the platform reads them. clk_ref is constrained at 3000 ps, the shortest reference period. clk_div is constrained at 1000 ps, because band 0 runs the ring at up to 7.9 GHz at ff_cold during the band search, so the divider's clock then reaches 985 MHz. Setup takes 50 ps of clock uncertainty, every path a derate of 0.95 early and 1.05 late, and the crossings of section 5 the bounds given there, with hold cut across them. The reset and the monitor flags are asynchronous inputs whose first flip-flops are synchronisers, so the two monitor synchronisers' first stages are the only unconstrained endpoints. After the flow, each library corner is timed alone in OpenSTA on the routed netlist with the flow's extracted parasitics (`flow/timing.tcl`).

The results below are from `signoff sim signoff/rebec.toml flow` on the branch of this section, with the core at 60 % utilisation (routed standard cells, OpenSTA on the extracted layout). The `.ci/run` at commit "Merge the sequencer's stock OpenROAD flow, its planted layout fault and the routed sequencer's documents" gave the same route, setup and hold figures.

| Quantity | Slow library (0.63 V, 100 C) | Fast library (0.77 V, 25 C) |
|----------|------------------------------|-----------------------------|
| Worst setup slack (ns) | 0.266 | 0.621 |
| Worst hold slack (ns) | 0.048 | 0.022 |
| Routing violations after detailed routing, antenna nets included | 0 | |
| Cells | 176 flip-flops, 743 logic cells, 57 clock tree cells, 43 repair buffers, 178 tie cells | |
| Core and die area (um²) | 230 and 372, 68 % of the core in cells | |

The flow's layout is not checked for LVS, because the flow's `make lvs` fails as installed, and the flow's KLayout DRC was not run; the detailed router's own check above is the only layout check. The planted fault `clock_period_in_ns` writes both clock periods in ns (3.0 and 1.0) in the constraints, and the worst setup slack then reads -1.11 ns at the slow library, so the row setup_slack fails. The flow took 4.7 CPU minutes in the `signoff sim` run above (5.9 with the core at 40 %), and 12.3 with the fault's rerun in the `.ci/run` at commit "Merge the sequencer's stock OpenROAD flow, its planted layout fault and the routed sequencer's documents", on a loaded machine.

The routed layout is drawn below (the flow's own picture, reduced).

![Routed sequencer](plots/routed_sequencer.png)

The other plots are the tuning curves of every band at tt (ring bench), the lock transient of the whole transistor loop at tt (loop bench), and the lock from reset and the phase noise by source in section 6.

![Tuning curves at tt](plots/tuning_curves.png)

![Lock transient at tt](plots/lock_transient.png)
