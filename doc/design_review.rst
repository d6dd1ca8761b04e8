.. ==============================================================================
.. design_review.rst  review findings of the Rebec plan and their cover
.. ==============================================================================

Rebec design review
===================

1 Scope
-------

The plan was reviewed before design work by passes that had no part in it.
Each finding below is a concrete failing case worked through the plan. The
table gives the fix taken into the design and the test or run that covers
it. Where that test does not exist yet, the row says so, and the item is
listed in ``signoff/pending``.

2 Findings of the first review
------------------------------

The first review found twelve faults in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Under injection the PFD sees the ring's frequency error scaled by
       T_ref (1-beta)/beta, so the planned pump current gives a tracking
       loop near 0.1 MHz that cannot settle in the loop run.
     - high
     - Pump gain input raises the current under injection, and the same
       input bypasses R1 (see case 2 of the second review).
     - Loop bench ``loop``: settles from a 50 ps error within 100 reference
       cycles and prints ``track_tau_ns``.
   * - DR-2
     - A reference spur of -30 dBc at beta 0.4 and a 6 ps offset.
     - high
     - beta held at 0.2 to 0.3, offset at 4 ps or less.
     - Ring bench prints ``beta``; loop bench ``ref_spur`` at every corner.
       Spur at 250 and 333 MHz is not run yet.
   * - DR-3
     - PFD zero and injection lock point 40 to 70 ps apart, and a toggling
       replica flop halving the PFD's reference rate.
     - high
     - Divider output retimed by p0's tap-buffer edge; gate-for-gate
       replica of the pulser and tap path in the PFD's reference input;
       non-toggling replica flop.
     - Model bench ``model`` (row ``inj_offset``) gives the offset from the
       PFD-and-pump zero and the lock point; the loop bench counts the PFD
       edges per reference cycle on each input (rows ``pfd_ref_edges``,
       ``pfd_div_edges``).
   * - DR-4
     - The pulser's NAND idles high, clamping p0 and stopping the ring
       with injection off.
     - high
     - Inverting switch driver after the NAND, inj_en ahead of the NAND.
     - Ring bench runs every band with injection off; pulser idle level
       printed as ``inj_idle_mv``.
   * - DR-5
     - A narrow pull-down pulse leaves a flat region around the lock point.
     - high
     - Pulse width made by three replica ring stages, so the pulse
       straddles p0's low phase at every ring period.
     - Ring bench prints the correction curve's slope on both sides of the
       lock point (``slope_early``, ``slope_late``).
   * - DR-6
     - Small ring and combiner devices give a Fout/3 spur near -25 dBc in
       the worst of 20 seeds.
     - high
     - Ring and tap-buffer devices of 64 fins or more, combiner gates of
       32 or more.
     - Mismatch bench ``spurs`` at tt over seeds 1 to 20 (row
       ``spur_third``), printing each tap's rise and fall offset beside
       the spur; ``make spurs100`` over 100 seeds.
   * - DR-7
     - Taps swinging to vvirt cross into vdd logic at a fixed threshold,
       giving 36 to 44 % output duty.
     - high
     - Every vvirt-to-vdd crossing AC-coupled into a self-biased inverter.
     - Loop bench prints the least and greatest duty at every corner.
   * - DR-8
     - C1/C2 = 12.5 limits phase margin to 55 degrees at ss_hot.
     - medium
     - C2 = C1/25.
     - Acquisition bench ``pm_off_deg`` and model bench ``pm_on_deg`` from
       the measured Kvco at both window ends and the filter fitted from its
       own impedance, every corner (rows ``pm_off``, ``pm_on``). The
       planted fault ``filter_r1_decade_low`` must fail ``pm_off``.
   * - DR-9
     - Calibration failure judged from the parked count rejects references
       that the band reaches through vctrl.
     - high
     - Failure only on no lock in 64 windows, or vctrl leaving the window
       on an end band.
     - Logic bench cases ``band0_CORNER_plus6`` and ``band0_CORNER_plus9``
       on the tt, ss_hot and ff_cold band maps: 6 % above band 0's park
       frequency locks on band 0 at every corner; 9 % lies beyond band 0's
       reach inside the window on these maps (7.1 to 8.6 % above the
       park), and ends in ``cal_fail`` with injection off. The lock cases
       at 250 and 333 MHz lock at every corner.
   * - DR-10
     - A loop railed at its compliance end keeps a 0.5 % error that the
       count cannot see, with a -18 dBc spur and lock asserted.
     - high
     - vmon window on vctrl; lock needs vctrl inside the window.
     - Logic bench cases ``reach_cut_reference_out`` (tt map with every
       band cut to 3 % of reach, reference 4 % out after lock) and
       ``free_running_ramp`` (the same map, a 10 % ramp of the ring's
       free-running frequency after lock): each loses lock and starts
       again. Every case checks that ``locked`` never stands while vctrl
       has been outside the window for two count windows. The bench
       prints ``railed_spur_dbc``, the model's spur from the railed
       ring's drift in the first case.
   * - DR-11
     - Sampling the Gray count on clk_ref's rising edge lands on the
       count's change in lock.
     - medium
     - Sample on the falling edge of clk_ref.
     - Logic bench cases ``aperture_skew_-100ps`` to ``+100ps``: clk_div
       swept 100 ps either side of clk_ref in 20 ps steps, edges within a
       seeded random aperture of up to 50 ps resolved to a random side;
       the bench prints the lock-time distribution, and every window in
       lock must read a count error of 0. The planted fault
       ``count_sampled_on_rising_edge`` fails that check.
   * - DR-12
     - The loop run's CPU time could exceed the CI budget.
     - medium
     - Settle in 100 reference cycles; record CPU time; split run as
       fallback.
     - Loop bench prints ``cpu_s_per_ns``; ``.ci/run`` prints the CPU of
       every bench and corner; README states it and the CI wall time.

3 Findings of the second review
-------------------------------

A second reading of the plan found four more cases. Each is kept below with
its state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-13
     - A fixed pulse width W puts the injection lock point (T_ring/2 - W)/2
       from the pulse start, so matching at one ring period leaves 25 ps of
       offset at 250 MHz and a spur near -24 dBc.
     - high
     - The pulse width is made by three replica ring stages on vvirt with
       the same band code, so W tracks T_ring/2 and the lock point stays at
       the pulse start.
     - Ring bench prints the lock-point offset at 2.0, 2.5 and 2.67 GHz
       (``inj_offset_ps``, ``_low``, ``_high``). The loop's reference spur
       at 250 and 333 MHz is not run yet.
   * - DR-14
     - With R1 in the filter under injection, the tracking loop keeps a
       pole below 1/(2 pi R1 C1) = 0.68 MHz whatever the pump current, so
       100 reference cycles cover less than one time constant.
     - high
     - The gain input also closes a transmission gate across R1 and raises
       the pump to 24 times its low current (480 uA). With the injection's
       own phase memory the loop is second order, with a 23 ns time
       constant in the behavioural loop; the planned seven times would give
       about 120 ns.
     - Loop bench prints ``track_tau_ns`` from the vctrl settling.
   * - DR-15
     - A binary band search that keeps one side of the target can end on a
       band that cannot reach an in-range reference, and fails at once on
       band 0 or 15.
     - high
     - The search must keep whichever bracketing band has the smaller count
       error, step to the neighbour when vctrl leaves the window towards
       it, and fail only when no band remains.
     - Logic bench cases ``boundary_CORNER_BB_40`` and ``_60``: on each
       band map, references 40 % and 60 % of the way (in log frequency)
       between the park frequencies of every pair of neighbouring bands,
       each checked against the band that the count errors call for and
       required to lock.
   * - DR-16
     - Range and overlap judged over the pump's compliance window overstate
       what the sequencer accepts, which is vmon's window, and can leave a
       gap between bands.
     - medium
     - The control window is vmon's simulated trip points at each corner,
       less 10 mV on each side for comparator offset.
     - Ring bench derives the window from a DC sweep of vmon and judges
       range and overlap inside it.

4 Findings on the first transistor loop
---------------------------------------

The first closed transistor loop was read again against its netlists,
benches and waveforms. Seven faults came out.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-17
     - The PFD zero was judged without the pump. At ss_hot the reset
       overlap was 46 to 48 ps and the dummy node sat 30 to 55 mV off
       vctrl, so pump mismatch moved the zero by several ps.
     - high
     - Dummy-node follower tails scaled with the gain branch, dummy node
       preset, reset delay trimmed towards 30 ps at every corner.
     - Model bench ``model``: ``pump_zero_low_ps``, ``pump_zero_high_ps``
       and ``reset_overlap_ps`` from the PFD-and-pump zero runs, and row
       ``inj_offset`` on ``offset_ps``, which counts the pump. The loop
       bench saves the dummy node, up and dn and prints ``residual_ps``.
   * - DR-18
     - clk_ref and clk_div were the PFD's own inputs, so the logic's
       flip-flops moved the PFD zero by 3.1 to 3.5 ps at ss_hot.
     - high
     - A third refbuf branch drives clk_ref and a separate div8 stage
       drives clk_div; the PFD pins drive nothing else.
     - Model bench ``pfd_zero_move_ps`` (row ``pfd_zero_move``) between
       the logic's load and none; every bench loads the ports alike.
   * - DR-19
     - hold parked vctrl through R1, with a 0.6 to 0.9 us time constant,
       so the first count windows of the band search read a ring about
       11 % fast.
     - medium
     - hold also closes the R1 bypass and parks vctrl through a low
       impedance.
     - Acquisition bench ``park_tau_ns`` from 0 V (row ``park_time``,
       under 100 ns) and ``park_ns``. Every logic bench case parks vctrl from
       0 V with its corner's park time constant and checks that vctrl is
       within 5 mV of the park level when the first count window starts
       (check ``no_park_short``).
   * - DR-20
     - The replica stages drew on vvirt at both reference edges, and
       the falling edge's kick sat mid-cycle, where injection cannot
       remove it.
     - medium
     - Replicas moved to their own rail (see DR-24).
     - Ring bench quiet runs over whole reference periods at 40, 50 and
       60 % duty, printing each edge's kick (row ``kick``).
   * - DR-21
     - The lock figure cannot fail when the tracking loop fails, because
       injection holds the mean phase still.
     - medium
     - The loop starts 0.3 % off frequency as well as 50 ps off phase,
       and prints the tracking loop's residual.
     - Loop bench ``residual_ps`` (row ``track_residual``); see DR-27.
   * - DR-22
     - gain raised the pump and bypassed R1 whatever inj_en was, leaving
       8 to 21 degrees of margin with injection off.
     - medium
     - The 24-unit branch and the bypass need gain AND inj_en in the
       circuit.
     - Acquisition bench ``pm_off_deg`` and model bench ``pm_on_deg`` at
       both window ends (rows ``pm_off``, ``pm_on``); pump currents with
       inj_en low. Every
       logic bench case checks each cycle that gain is never high while
       inj_en is low, and that inj_en changes only in the reference's low
       phase; case ``register_force_off_in_lock`` checks that gain falls
       before inj_en.
   * - DR-23
     - About 3.5 CPU hours of sign-off would not land on a 2-core
       machine.
     - high
     - Shorter block runs, no offset bench, capacitors for the logic's
       load in the loop deck, and the split run at ss_hot and ff_cold;
       the whole loop runs at tt alone. The last sign-off run took 111.4
       CPU minutes, 23.2 at most for one bench and corner.
     - ``.ci/run`` prints the CPU table by bench and corner and its sum.

5 Findings on the revision
--------------------------

The revised plan was read once more. Five faults came out.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-24
     - A 1/32 replica header cannot hold the replica rail at vvirt; the
       rail sits 80 to 175 mV high and the lock point moves 9 to 27 ps.
     - high
     - ``reprail``: a unity-gain follower with its own decoupling holds
       vrep at vvirt.
     - Ring bench ``rail_offset_low_mv`` and ``rail_offset_high_mv`` at
       both window ends, and the lock point at 2.0, 2.5 and 2.67 GHz
       (rows ``lock_point``, ``lock_point_low``, ``lock_point_high``).
   * - DR-25
     - A transistor segment started from a behavioural lock measures
       the hand-over, not the transistors.
     - high
     - Each segment starts from one probe of the IP's own start-up with
       the pump held until its first reference edge, shifted for the
       segment's own start, at the pre-pulse error that it should hold. A
       five-cycle scout takes one secant step on vctrl (none under 1 fC a
       cycle) and reads the steady pre-pulse error; the twin starts there,
       gives the model its pre-step state, and its phase is subtracted
       from the stepped segment's, which takes the step at its second
       edge.
     - Loop bench at ss_hot and ff_cold prints the scout's and the twin's
       ``seg_charge_mean_fc``, ``seg_first_ps`` and ``seg_error_ps``, and
       the twin's ``lock_drift_ps`` and ``charge_fc`` (rows ``lock``,
       ``ref_spur``, ``duty``, ``model_agreement``).
   * - DR-26
     - The listed benches add up to about 190 CPU minutes before the
       planted faults.
     - high
     - Measured CPU table first; offset from the PFD-and-pump runs and
       the lock point; one kit flip-flop and an equivalent capacitance
       for the logic's load in the loop deck; the split run at ss_hot and
       ff_cold; shorter tuning, preset, vmon and injection runs.
     - ``.ci/run`` prints the table and the sum.
   * - DR-27
     - A residual read from vctrl's rate of change cannot fail for a
       dead or slow tracking loop.
     - high
     - The residual is p0's pre-pulse error against the lock point, and
       the loop starts off frequency.
     - Model test with the pump's gain branch off, which must miss the
       residual limit (``tests/test_model_loop.py``).
   * - DR-28
     - The spur at 250 and 333 MHz cannot come from the 312.5 MHz runs.
     - medium
     - Range ends from the short benches through the model, and full
       loops at both ends as a make target.
     - Model bench rows ``ref_spur_low`` and ``ref_spur_high``, from the
       range ends' own band, correction curve, divider lag, PFD-and-pump
       zero and pattern run at every corner; ``make loop-range`` for the
       whole loop at tt and the split run at ss_hot and ff_cold at both
       ends, with its results in the datasheet.

6 Findings on the split-run revision
------------------------------------

The revision that brought in the split run was read once more, with short
decks of the ring, rail, reference buffer and pulser and a read of the tt
loop waveform. Four faults came out.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-29
     - Block decks start vvirt and vrep at 0.55 V and the pump-zero deck
       feeds vrep at 0.55 V scaled by vdd, so vrep is still 10 mV high at
       the reference edge at ss_hot and the lock point reads 1.9 ps off.
     - high
     - Every block deck starts vvirt and vrep at the preset run's settled
       levels, the rail's and the pulser's own nodes at their operating
       point (``preset::rail_start``), holds vctrl at the operating point,
       the zero deck included, and places its pulses on the sixth fall,
       after the ring's own start.
     - Ring, model and loop benches print vrep - vvirt over the ring
       period before each correction run's edge (rows
       ``bench_start_ring``, ``bench_start_model``,
       ``bench_start_loop``). The model bench's lock point at ss_hot
       moved from -9.02 to -4.63 ps with the settled start alone, against
       the ring bench's -4.34 ps (failure note on the block decks'
       start).
   * - DR-30
     - The pulse width does not follow half the ring period over bands and
       corners (W/(T/2) 0.849 at tt, 0.792 at ss_hot).
     - high
     - Exact 1/32 replica stages, the floor included, and the pulse start
       taken through a vrep copy of the start path, which the PFD's
       reference copy repeats.
     - Ring bench prints W/(T/2) for bands 0, 1, 5, 12 and 15 (row
       ``pulse_width_spread``, pending at tt and ff_cold), and the lock
       point at 2.0, 2.5 and 2.67 GHz (rows ``lock_point``,
       ``lock_point_low`` and ``lock_point_high``, met at every corner
       since the start path's 4-fin trim of DR-34).
   * - DR-31
     - The replica rail has no active pull-down, so vrep stays high for
       about 10 ns after vvirt falls.
     - medium
     - Push-pull follower output with a source-follower-driven pull-down,
       and an offset trim of the mirror.
     - Rail bench ``rail``: a -35 mV supply step and a +20 mV vctrl step
       at every corner (row ``rail_settle``, pending at ss_hot).
   * - DR-32
     - The model leaves out a static offset that the transistor loop
       holds at every corner.
     - high
     - Three terms were found and are now measured in the block runs: the
       zero's pin skew, read against the div pin; the reference pin's
       edge, which the zero deck drove with a slow ramp in place of the
       reference buffer; and the divider's lag on the injected fall. The
       PFD copy was then retrimmed to the corrected zero.
     - Loop bench prints the model's steady pre-pulse error beside the
       transistors' residual moved to zero pump charge (row
       ``residual_agreement``), and the model bench the offset (row
       ``inj_offset``).

7 Findings on the exact-replica revision
----------------------------------------

The revision with the exact 1/32 pulser replica, the push-pull rail, the
sequencer, the noise model and the lock from reset was read once more, with
an Icarus run of the sequencer, a 16-seed deck of the reference buffer, the
pulser and the PFD's reference copy, and a read of the tt loop waveform edge
by edge. Four faults came out.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-33
     - Every register of the sequencer runs on clk_ref, so a reference
       that stops freezes it in lock with injection and the high pump gain
       on, while the tri-state PFD rails vctrl.
     - high
     - A reference watch in the clk_div domain (``rebec_ref_watch``)
       raises ref_lost after 8 divider edges with no move of a two-bit
       Gray count of clk_ref, forces locked, gain and inj_en low and hold
       high at the outputs, shows it in STATUS bit 8, and restarts the
       sequence from the park when the reference returns.
     - Logic bench ``logic`` (row ``logic_bench``): a reference stopped
       for 1 us in lock, one that never returns, and jumps of 10 % up and
       down in lock; the reference watch's own Icarus test with clk_div
       at 0.4 to 6 times the reference. The reset test still reads no
       unknown output (row ``logic_reset``).
   * - DR-34
     - Mismatch alone spreads the PFD zero against the injection lock
       point (16 seeds of the start path: 3.3 ps rms), and no bench
       sees it.
     - high
     - The mismatch bench carries the injection timing path. The start
       path's trim inverters, in the pulser and in the PFD's copy, have
       4 fins and drive a dummy load that keeps their delay, and the lock
       point was trimmed again, all nine points within 2 ps. This halved
       the worst of seeds 1 to 20 but narrowed the spread over 100 seeds
       by only a tenth. The worst part still lies outside 4 ps, and the
       row stands in ``signoff/pending`` with its attempts. The split run's twin is
       now placed in the loop's steady state, which its first placement
       missed by 3 ps at ff_cold with this trim.
     - Mismatch bench ``spurs`` over seeds 1 to 20 (project row
       ``offset_spread``); ``make spurs100`` over 100 seeds.
   * - DR-35
     - The model's reference spur estimate holds the drift term alone
       and reads 5 to 8 dB below the transistor loop's, which is mostly
       the early output edge that the injected p0 fall makes.
     - medium
     - A pattern run (ring with its loads, combiner and output buffer,
       one pulse at the steady pre-pulse error beside a quiet twin)
       gives each output edge's displacement, which the model adds to
       the drift ramp edge by edge and reads as the loop bench does.
       The estimate now lies within 0.5 dB of the loop's spur at every
       corner.
     - Project row ``spur_agreement`` at every corner (loop bench); rows
       ``ref_spur_low`` and ``ref_spur_high`` stand on it.
   * - DR-36
     - The 150 CPU-minute budget of the sign-off does not hold once the
       mismatch bench, the flow and the faults land.
     - medium
     - The second circuit fault reruns the acquisition bench, the
       shortest bench with a row it can move. The mismatch seeds start
       from one settled nominal run and read one reference period, and
       the offset deck reads the lock point from two pulsed runs against
       their own free-running falls, without a quiet run.
     - ``.ci/run`` prints the CPU by bench and corner at every landing.
       The run that added the mismatch bench read 92.1 CPU minutes in all,
       with no run over 14. The range ends and the pattern runs in the
       model and loop benches brought it to 118.4, with the flow and its
       layout fault still to come, so the model bench's range-end runs
       are the first to look at when they land. The run that added the
       flow (4.7 CPU minutes alone, 12.3 with its fault's rerun on a
       loaded machine) read 156.5 in all beside other simulations, over
       the budget. The next run, alone on the machine, read 116.0 with
       the flow at 11.1 and its fault's rerun included.
