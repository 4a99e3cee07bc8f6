Design review
=============

The plan was reviewed twice before the circuits were drawn. Each finding below was worked
from the plan's numbers and holds a failing case, a fix and the test or run that covers it.
Where that test is not built yet the table says so, and ``signoff/pending`` holds the part.
No limit of the specification was eased for any fix.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band search at tt with vctrl held at 0.85 V and bands at 799 and 808 MHz. One fb count
       in 128 reference cycles is 6.25 MHz at the oscillator, so the 799 MHz band can read 127
       and be rejected. Lock then needs vctrl near 0.18 V at 12 MHz/V, below the pump's
       compliance.
     - fatal
     - The counter counts both edges of d200 over the 128-cycle window, in two halves clocked
       on d200's rising and falling edges, so one count is 1.56 MHz at the oscillator and a
       locked count reads 512. The search measures the neighbour of the result and keeps the
       nearer, and the vwin comparator steps the band towards the centre after acquisition, at
       most twice. Each half runs in its own d200 domain with its own reset synchroniser
       (second review, case 3). Until commit 340e9bd the counter counted rising edges only,
       3.125 MHz a count (fifth review, U5).
     - The ``make rtl`` case band_off holds the oscillator one band step fast during the
       search, and vwin steps back to the right band. The case half_step puts the target
       1.5 MHz either side of the half-step between two bands at 97.5, 100 and 102.5 MHz and
       twenty reference phases, and the search keeps the nearer band in all 120 searches
       (block models, Icarus and Verilator). With the former 3.125 MHz counter it kept the
       farther band in 2. ``model.lock_us`` is 13.90 µs at tt, ss and ff (``signoff sim``,
       schematic, commit 9849927).
   * - R2
     - A locked loop with a 4 to 5 % pump mismatch sits 12 to 15 ps off, and the step
       response's slow tail adds about -8 %, so a ±10 % window about zero reads unlocked.
     - serious
     - The transistor run starts in lock, takes the static offset over ten cycles, then
       steps the reference by 500 ps. ``held`` is judged about that offset with a ±20 %
       window over the last ten cycles, and ``lock_wide`` must stay low.
     - ``loop_x5`` and ``loop_fb`` print ``transistor_offset_ps``, ``transistor_count_ok``,
       ``transistor_sign_ok``, ``transistor_held``, ``settling_settled`` and ``locked``.
   * - R3
     - Settling to 2 % takes 144 to 200 reference cycles, 50 to 70 minutes a corner on
       transistors.
     - serious
     - Two runs. The settling run has the transistor pfd, cp and lpf with a behavioural
       oscillator and divider fitted at the corner (300 cycles after the step). The
       transistor run shows the count and the sign of the correction.
     - Rows ``lock_tt``, ``lock_corners`` and ``lock_fallback``. Each run's CPU time is
       printed in the bench log.
   * - R4
     - ss at 125 °C with Kvco of 34 MHz/V. A pump current mirrored from the constant-gm
       cell rises to 348 to 393 µA, the loop crosses at 3.7 to 3.9 MHz and peaks by 1.42 to
       1.72 dB.
     - serious
     - The pump reference is a fraction of vdd across a res_high_po resistor drawn like R1,
       so Icp·R1 does not move with temperature. A 2-bit icp setting a band keeps Icp·Kvco
       steady. The model includes the detector's half-period delay.
     - ``benches/iref_tempco.spice`` (Icp·R1 from 27 to 125 °C at tt, against the
       constant-gm leg). ``model.peaking_db`` is not built yet (pending: ``model``).
   * - R5
     - The bench table adds up to 246 to 270 CPU-minutes before the drawn core's own
       configuration.
     - serious
     - Short benches (ilfm in four transients a frequency, spur in 1.5 minutes) and one short
       row for the drawn core.
     - CI's own run time, printed per bench by signoff.
   * - R6
     - With ±4 % on the ILO tank, an 820 MHz input at ss or 780 MHz at ff puts the target on
       the last trim code, and an integer centre of a two-code run rounds inwards, losing
       2.3 to 7.3 dB of the fifth harmonic.
     - serious
     - The trim span is widened to 3.68 to 4.35 GHz at tt, and a run of pk_hi that reaches
       code 0 or 7 takes the end code.
     - ``benches/ilfm_trim.spice`` (the eight codes at tt). The ``make rtl`` case end_code takes
       code 7 from a run of pk_hi that reaches it. The ilfm bench at every corner is not built
       yet (pending: ``sopquint:spec:out_swing``).
   * - R7
     - x5 mode, locked, and the reference stops. Every lock rule is clocked by the
       reference, so lock stays asserted while the oscillator drifts about 9 MHz low.
     - serious
     - A watchdog clocked by fb clears lock and gates clk_out after 8 fb cycles with no
       reference edge.
     - The ``make rtl`` case stopped_reference: lock and clk_out drop within 12 fb cycles of the
       last reference edge, and the loop relocks when the reference returns.
   * - R8
     - A current-switched pump draws Icp all the time, 0.45 mA with its bias rather than
       0.2 mA.
     - minor
     - The power budget is 28.2 mW in x5 mode and 20.6 mW in fallback.
     - ``loop_x5.power_mw`` (row ``power_x5``).
   * - R9
     - Small slips in the jitter and selectivity sums (reference term 0.19 ps at 34 MHz/V,
       fallback total 0.93 ps, ILO selectivity 19.1 and 17.4 dB).
     - minor
     - The plan's figures were corrected.
     - ``model.jitter_x5_ps`` and ``model.jitter_fb_ps`` are not built yet (pending:
       ``model``, ``budget``).

Second review
-------------

These cases came from a second reading of the plan and the specification, with nothing
simulated. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The top level reverses trim[2:0], or outbuf selects the 800 MHz input in x5 mode. The
       multiplier is outside the feedback path, so every lock figure still passes with no
       4 GHz output.
     - serious
     - ``transistor_count_ok`` also needs 400 ±1 clk_out cycles over the last ten reference
       cycles in x5 mode (80 ±1 in fallback) and a swing of at least 400 mVppd.
     - ``benches/loop.py``, checked in ``loop_x5`` and ``loop_fb``.
   * - S2
     - A calibration fault in x5 mode gates clk_out. The rules then disagree on whether
       fallback mode, which needs no multiplier, delivers its clock, and on a return to x5
       the multiplier stays off during the new trim search.
     - serious
     - cal_fault gates clk_out in x5 mode only. It is cleared, and the ILFM enabled, at the
       start of each trim search.
     - The ``make rtl`` case fault_fallback_x5: fallback locks with cal_fault set, and the
       return to x5 clears it with the ILFM on at the start of the trim search.
   * - S3
     - The 128-cycle window opens and closes on reference edges while fb edges sit on them,
       so a locked loop can read 508 or 516 counts of 400 MHz, and the loss limit of 2 drops
       lock.
     - serious
     - The counter is clocked by d200, with the window synchronised into that domain, and
       the sampled low bits are dropped. The loss limit is two whole fb cycles (four d200
       counts).
     - The ``make rtl`` case edge_windows: with no offset or divider delay the windows open and
       close on fb edges, the locked counts stay within 255 to 257, and lock holds.
   * - S4
     - ff with low capacitance and a 780 MHz input. The two lowest trim codes pass the 70 %
       threshold because the peak is large, the run reaches code 0, and the end code is
       taken 4 dB off the peak. The ilfm bench picks its code another way, so it cannot see
       this.
     - serious
     - The peak detector has two more thresholds, 100 and 140 % of the typical amplitude
       (thr[2:0]), searched first. The ilfm bench must choose its code by the logic's rule.
     - The thresholds are in ``xschem/pkdet.sch`` (``benches/pkdet_tb.spice``). The trim
       search starts at thr 5, and the ``make rtl`` case end_code (fast corner, large tank)
       passes codes 6 and 7 at 140 % and takes code 7. The ilfm bench picks its code by the
       same rule (rows ``hrr4``, ``hrr6``, ``out_swing``).

Review of the first loop
------------------------

The first closed loop on transistors was reviewed against its netlists, the tt waveforms, the
ILO tank scan at ff and the block benches. Each row names the failing case, the fix and the
run that shows it. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - vtune carries 1.2 to 2.0 pF of varactor, five to seven times C3, which moves the
       filter's second pole to about 4 MHz. With the 5 ns detector delay that gives 54° and
       1.05 dB of peaking at tt, 1.43 dB with the varactor bias network, and 43° and 2.7 dB
       at 34 MHz/V with 300 µA.
     - serious
     - R1 7.5 kΩ, C1 134 pF and a pump of 30 µA fingers, 360 µA to 1 mA on icp[2:0], with
       720 µA on the middle code. The first re-solved set rang in the settling run because
       its single dump follower slewed after the step. Eight followers and 6 pF now hold
       dump. The detector's gain near zero skew was 1.3 times Icp, and after its repair it is
       0.99 times Icp at tt and ss and 0.90 at ff (failure notes).
     - ``model.pm_deg``, ``model.peaking_db`` and ``model.fc_mhz`` at every corner (67.3°,
       68.2° and 64.2° at tt, ss and ff, peaking at most 0.89 dB, ``signoff sim`` of the
       model bench on the merged schematic), and the settling run of ``loop_x5`` at tt, with
       copies of its deck at ss and ff (failure notes, filter and pump attempts).
   * - L2
     - The ILO loop gain is 0.96 at trim code 0 and 0.72 at code 7 at ff, against 0.60 and
       0.37 at ss. Near unity the ILO free-runs on the codes that the trim search visits
       first. The pair's gm spreads 1.69 from ss to ff at a flat tail current, and the
       coil's loss adds 1.48 from code 0 to code 7.
     - serious
     - The ILO tail steps with the trim code (66 units plus 8, 16 and 32), the pair is
       L=0.25 W=40 so that its gm follows the tail, and the tail is set for about 0.77 at
       ff on every code. The output buffer's idle fallback pair coupled clk_out back onto
       the pre-generator's inputs and raised the loop gain to about 0.9, so it now has
       cascodes that are off in x5 mode. The corner spread of about 1.5 is not removed:
       the kit has no reference that tracks the coil, and a constant-gm bias only moves
       the spread into the poly resistor (1.44 from ss to ff).
     - ``benches/ilo_gain_tb.spice`` (loop gain and idle amplitude on all eight codes, real
       iref, one mismatch sample) at ff and ss: at most 0.77 at ff without mismatch and
       0.71 with it. ss harmonics and swing in ``benches/clk_hrr_tb.spice``. The ilfm bench
       logs both figures for every code in each of its 8 mismatch samples a corner: a loop
       gain of at most 0.72 at ff and an idle amplitude of at most 0.011 mV, with ``hrr4``,
       ``hrr6`` and ``out_swing`` met at ss (schematic).
   * - L3
     - The varactor gate bias is 0.61·vdd behind a 9 MHz pole, so supply noise above the
       loop bandwidth pushes the oscillator by −14.5 MHz/V.
     - serious
     - The bias divider is 141 and 223 µm of res_high_po with 20 pF, a pole near 65 kHz, and
       stays on with the oscillator off so that it has settled before band search.
     - ``vco_push_tb.spice`` at tt: −4.7 MHz/V 80 ns after a 50 mV supply step.
   * - L4 (PLL cells)
     - The cells carry no wire loads of their own, only the nets between blocks do.
     - serious
     - Estimated capacitors at 0.1 fF/µm of route, marked lvs_ignore, on the vco tank bus,
       varactor, bank and tail nodes, the CML latch of div8, the detector's flip-flop, NOR
       and driver nodes, and the pump's straps, gate lines, segment gates and dump route.
     - Every bench that reads the netlists (``vco_tb.spice``: 789.6 MHz on band 8 at tt,
       790.5 MHz before). pfd and cp: ``cp_match_tb.spice``, ``pfd_cp_tb.spice`` and the
       settling run of ``loop_x5``.
   * - L4 (multiplier cells)
     - Inside the multiplier cells only the tank's nets between blocks carried wire loads.
     - serious
     - Estimated wire loads marked lvs_ignore on the ILO tank (20 fF a side), the trim bank
       nodes (3 fF), the tail, source and bias nets of ilfm, and the output, tail and
       pre-amplifier nets of outbuf, each with its basis in a comment.
     - The ilfm and outbuf schematics; every bench that includes them.
   * - L5
     - The settling run takes its vtune load from a table measured at tt on one band, its
       oscillator follows vtune at once and its divider has no delay.
     - serious
     - The bench's two fit runs step vtune by 30 mV and measure the vtune load from the charge
       that vtune takes (1.35 to 1.78 pF at tt), a lagging branch where one is resolved (none at
       tt), and the divider delay traced stage by stage (1.23 ns at tt). The settling run and
       the model's step use them.
     - ``loop_x5`` and ``loop_fb``; ``tests/test_loopmeas.py`` (load, lag and delay with known
       answers).
   * - L6
     - Eight one-line slips in the loop bench's measurement code left the tests passing.
     - serious
     - Known-answer tests for the fit (both orders of the two points), the settling window
       (exactly 20 cycles, exactly 2 % of the step, every cycle), the offset (exactly the ten
       cycles before the step), a failed ngspice run and a fatal line in its log, every missing
       environment variable, the hold window (a bad value first and last, either sign), and
       lock_wide high in the middle of the run as well as at its end. The block benches'
       measurement code was written with such tests from the start.
     - ``tests/test_loopmeas.py``, ``tests/test_loop_analysis.py``, ``tests/test_loop_bench.py``,
       ``tests/test_blockmeas.py`` and ``tests/test_blockbenches.py``. The eight slips were not
       applied one by one again.
   * - L7
     - A reference PWL whose times go backwards is only a warning, and the step is found by
       edge count. Nothing checks that the run starts in lock.
     - medium
     - The bench refuses reference edges closer than half a period or earlier than 50 ps,
       treats ngspice's non-increasing PWL warning as fatal, and matches every counted
       reference edge to its planned time. The spread of the ten pre-step errors and the drift
       of C1's node over them are printed and bounded in ``locked`` (10 ps and 1 mV).
     - ``loop_x5`` and ``loop_fb``; ``tests/test_loop_analysis.py``.
   * - L8
     - ``ilfm_trim.spice`` takes ``max_at`` over 3 to 5 GHz, which returns a sweep end for a
       tank outside it, and a failed meas keeps the last code's value.
     - medium
     - Each code's values are reset, and a peak on a sweep end prints no figure, so the row
       fails as not measured.
     - Rows ``trim_span_high`` and ``trim_span_low``. The sweep was narrowed by hand once
       and both rows failed.
   * - L9
     - Size comments that are false: the varactor bias resistors read 3.45 kΩ at tt, not
       2.5 kΩ, because the end contacts add 0.72 kΩ, Kvco is 21 to 29 MHz/V at tt, not 20,
       the vco bank switches give no reason, and the ILO's "loop gain 0.6" was 0.72 to 0.96
       at ff.
     - minor
     - The vco and ilfm schematics and the failure notes were corrected.
     - ``xschem/ilfm.sch``, figures from ``benches/ilo_gain_tb.spice``.
   * - L10
     - At tt in x5 mode the 800 MHz and 2.4 GHz lines stood 22 and 24 dB under the 4 GHz
       line at clk_out, so the 4 GHz period repeated a 14 ps pattern.
     - serious
     - Both output pre-amplifiers have tuned loads (a 9 nH coil outside the cell, a MIM and
       a 2.35 kΩ resistor for a loaded Q near 5), with their tails at 0.9 mA.
     - ``benches/clk_hrr_tb.spice`` at tt, ss and ff, worst of 780, 800 and 820 MHz:
       ``clk_hrr_db`` 46.3, 39.5 and 45.1 dB against at least 30 dB, ``swing_mvppd`` 536
       mV at ss against at least 400 mV.
   * - L11
     - vtune carries 92 to 97 mVpp at 1.6 GHz and vctrl 13 to 14 mVpp. A shunt capacitor
       cannot cure it, because every picofarad on vtune costs loop margin.
     - medium
     - Not fixed. The line comes from the varactors' C–V curvature, and the 2f0 charge is
       set by Kvco and the tank swing. Traps in the tail and across the tank, a centre-tap
       choke and an LC block between the filter and the varactors were simulated and fall
       short (see the failure notes).
     - Own row ``vtune_2f0`` (at most 6 mVpp, ``vtune_ripple_tb.spice``), not met: 92 mVpp at
       tt (pending: ``sopquint:spec:vtune_2f0``).
   * - L12
     - The transistor run steps before it has settled: fb − ref moves from −51 to +2 ps over
       the first 29 cycles while vctrl still rises, so the static offset is a point on a
       transient.
     - serious
     - The run starts held at the whole deck's own 800 MHz level (two held runs), with the
       reference on the held fb edges at the settling run's offset, and ten uncounted cycles
       after the release. At tt in x5 mode the pre-step spread was 4.6 ps and the drift
       −0.40 mV (``signoff sim`` of commit 77b0e2b). The first two attempts are in the failure
       notes.
     - ``loop_x5`` and ``loop_fb`` (``prestep_spread_ps``, ``prestep_drift_mv``).
   * - L13
     - ``make loop CORNER=tt MODE=x5`` ran over 21 minutes with progress that gave no total.
     - medium
     - ``make loop`` prints each run's simulated time against its total with the time left,
       draws the whole settling run, and shows signoff's table; so does ``make bench``. The
       fit runs go side by side and the settling run beside the held runs. The bench still
       takes about 30 minutes at tt on a shared machine, because the transistor run alone is
       630 ns of the whole IP at about 2 CPU-s a nanosecond (pending: ``ci_time``).
     - ``make loop``.
   * - L14
     - ``.ci/run`` installed make and rsync only.
     - medium
     - It installs with apt every tool it uses that is missing (ngspice, xschem, iverilog,
       verilator, yosys, make, rsync, patch, git, time), checks for Python 3.11, and prints
       the CPU time of the whole run.
     - ``.ci/run`` on a clean clone.
   * - L15
     - ``iref_tempco.spice`` swept 27 and 125 °C only, and the range starts at −40 °C.
     - minor
     - The deck sweeps −40 °C too and reports the larger change.
     - Own row ``icp_r1_tempco``: +0.62 % at 125 °C and −0.39 % at −40 °C (tt).

Review of the logic, model and corners
--------------------------------------

The design was reviewed again once the logic, the model and the corner benches were in. The
review read every leaf cell and bench, ran a short tt deck of the bias line with the real iref,
oscbuf, div8, mult_core and outbuf, recalculated the loop from the drawn R and C values, planted
one-line slips in the measurement code, and started the model from reset at twenty reference
phases. Its figures come from those schematic decks and from the model. A row marked open is
not closed yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - All tails mirror one 10 µA diode on ``nbias`` with about 2 pF of decoupling. When lock
       asserts, ``en_out`` puts 190 µm² of gate on that line. At tt ``nbias`` dips from 0.834 to
       0.724 V for about 60 ns, oscbuf falls from 1.50 to 0.66 Vppd, div8 swallows four cycles
       and fb arrives 5.03 ns late, so lock drops and the search starts again. ``en_ilfm`` and the
       trim code disturb the same line. No loop bench runs through these events, because every
       enable starts high.
     - serious
     - nbias feeds only 10 µA copies that are never switched, one a block, and each switched
       block mirrors its tails from its own local diode with its own decoupling. An enable
       stops its copy with a series switch, and the ILO trim units switch at their drains.
       The peak detector has its own copy too.
     - Rows ``bias_fb_period`` and ``bias_dip`` of the bench ``bias_events`` (every enable,
       every trim code in the search's order and both mode changes): 3.06, 4.39 and 2.95 ps
       and 0.45, 0.59 and 0.37 mV at tt, ss and ff in the CI run of commit 1c75610, against
       4959 ps and 157 mV on the old line. In ``loop_x5`` and ``loop_fb`` the logic wakes two
       clean cycles short of lock, asserts lock and turns clk_out on inside the transistor
       run, and holds it through the step at every corner.
   * - T2
     - The icp table resets to code 4 on every band and nothing writes it. The model bench
       judges each band at its best code, the loop benches preset hotter codes and the spur
       bench runs code 1. With code 4 on every band the margin is 55.1°, 52.4° and 49.8° at 26,
       30 and 34 MHz/V, with 1.54 dB of peaking at 34 MHz/V.
     - serious
     - The icp table resets to codes that ``scripts/icp_table.py`` generates from the tt
       tuning run's band gains (code 1 on bands 0 and 1, 2 on bands 2 to 10, 3 on bands 11 to
       15). The model, loop and spur benches take the code that it gives their band.
     - ``loop_margin``, ``loop_bandwidth`` and ``peaking`` on that table on every band that
       reaches 780 to 820 MHz: at least 65.9°, 1.66 to 2.12 MHz and at most 0.89 dB at tt, ss
       and ff (CI run of commit 1c75610). rtl case ``icp_table``.
   * - T3
     - The spur bench runs 20 cycles from a zero-phase start, while the loop comes to rest at
       −40 to −63 ps only after 150 to 200 cycles.
     - medium
     - The spur bench starts 60 ps early with C1 held at the 800 MHz level for 16 cycles and
       runs 4 free cycles before the 10 it reads, at the table's code, and prints the phase and
       C1 drift over the read window to show the loop at rest.
     - ``ref_spur``: −86.5, −87.1 and −86.2 dBc at tt, ss and ff, 8 samples (CI run of commit
       1c75610).
   * - T4
     - The budget put the ILO tank's flat ``.noise`` level through (ω/ω_p)²/(1+(ω/ω_p)²), the
       transfer of a free-running oscillator's phase noise. A tank held below unity gain adds
       its noise at full level inside ω_p, so the ILO term over 10 kHz to 50 MHz was 4 to 8
       times low in power. The pre-generator term was the same ``.noise`` output referred to
       the input, so that output was counted twice.
     - medium
     - The budget feeds the transfer the free-running equivalent S·(ω_p/ω)², so the tank's
       level passes whole below ω_p and falls as (ω_p/ω)² above it. The ``.noise`` output is
       counted once, as the ILO term.
     - ``tests/test_budget.py``. A flat tank level passes at full level far below ω_p, is half
       at ω_p, and gives the known jitter of a 100 MHz Lorentzian over the band, and the
       13.98 dB test holds. The model bench's jitter figures change at its next run.
   * - T5
     - ``pytest.approx`` keeps an absolute tolerance of 1e-12, so tests of values in seconds or
       farads accepted zero, and others allowed 17 to 83 % where 1 to 5 % was written. Eight
       of sixteen planted slips survived: a failed ngspice run with a clean log in the loop and
       model benches, the trim step's sign, the tuning bench's unit, the jitter band, a zero
       parameter, the lock plot's cycle axis, and a lost edge read as zero spread.
     - serious
     - Values in seconds, farads and hertz compare with abs=0 or in ps, and ``np.allclose`` on
       times has atol=0. Each path named has a known-answer test that also refuses a garbled
       input. The loop model's ``icp_for``, ``nominal_product`` and its command took a zero
       Kvco, current or reference without a clean refusal, and now refuse it with their own
       error.
     - ``tests/`` (a stand-in ngspice for the three runners, the trim step and tuning units
       through the benches' main, the band, zero parameters, the plot's axis and lost edges).
       The new tests of the runners, the trim step, the tuning units, the budget's transfer and
       band, the plot's axis and the lost edges were each run here against planted slips of
       their path and failed. Open until the next review's own set of slips.
   * - T6
     - Model and transistors are 20.4 % apart at ff, a row of the specification. The detector
       and pump give 1.3 times Icp near zero skew and less at the 500 ps step, while the model
       takes the DC current. The pump repair already tried (6 µm flip-flop stacks, larger UPB
       and DNB inverters, 4 pF on the sink gates) gave 0.95 to 1.06 times Icp and 15.8 % at ff.
     - serious
     - Both. The repair is adopted (6 µm flip-flop stacks and pull-ups, 3 µm reset pull-downs,
       6/3 UPB and DNB inverters, 4 pF on the sink gate), and the model's step takes the
       charge a second of error that the settling run's detector and pump deliver after the
       step at the step's code.
     - ``model_agreement``: 6.82, 8.87 and 11.85 % at tt, ss and ff, and every lock row met in
       both modes (CI run of commit 1c75610).
   * - T7
     - At ss, 1.71 V and −40 °C with res and cap high, ``pk_hi`` sticks and finds no
       threshold. Over the main corners the detector's thresholds move against the tank
       amplitude by 2.0 to 2.3 times at ss and 0.42 times at ff.
     - serious
     - The detector holds the best peak so far and raises ``pk_hi`` when a code beats it by a
       margin, with one floor for the calibration fault. Its comparator has a low-threshold
       pMOS input pair, so it decides at slow_cold.
     - ``pkdet_tb.spice`` at tt, ss, ff and the four crossings (``doc/crossings.rst``), and
       the ilfm bench with the transistor detector making the trim decisions (every ilfm row
       met at tt, ss and ff with 8 samples, CI run of commit bbb1570, out_swing 440 mVppd at
       worst). The search's wrong pick in one tt sample came from the bench's short load and
       the comparator's offset; the bench now loads for the logic's 30 ns and the comparator
       pair is 32 by 2 µm (failure notes, smaller code kept at seed 6).
   * - T8
     - Clean-clone CI runs took 4235 to 5385 s and 476 CPU-minutes, with fourteen ngspice
       processes on eight cores. Each loop bench runs 633 ns of transistors at 10 ps, while the
       lock rows ask for ten cycles started in lock, ``model_agreement`` reads the step in
       ``loop_x5`` only, and the fallback run has no 4 GHz content.
     - serious
     - The transistor runs stop 12 cycles after the step in x5 mode and 11 in fallback, the
       transistor decks solve with KLU at reltol 1e-3, and a bench's inner runs go side by
       side only when the load leaves cores free.
     - Partly. CI's printed time: 37.2 minutes and 215.8 CPU-minutes for commit bbb1570
       (38.7 and 207.4 for commit 1c75610), against 86.4 minutes and 476.4 CPU-minutes before.
       The faults are aimed at short benches (268 s against 427 s). The clean-clone CI run of
       commit d83d616, with the README's first command ahead of the tests, took 20.5 minutes
       and 102.8 CPU-minutes on 8 cores. The ilfm bench still spends up to 62 CPU-s a sample
       at ff against its 60 (``block_bench_cpu`` in ``signoff/pending``).
   * - T9
     - Stale figures. The phase-noise plots predate the re-solved filter and pump, the
       README's model table comes from another run than it names, four dump followers are
       written where eight are drawn, and "97 % of its final step within 2.5 ns" leaves out
       the varactor network's doublet near 61 kHz (82 % at once, 94 % at 57 ns, 99 % at 5 µs),
       which costs about 1° of margin and 6 to 8 % of bandwidth beside the model's 40 ns fit.
     - minor
     - The README's tables and the lock, tuning and phase-noise plots are drawn from the CI
       run of commit 1c75610, eight dump followers are named, and the model bench fits the
       varactor bias network from an AC sweep (82.1 % at once, 94.1 % at 57 ns, 99.1 % at
       5 µs at tt).
     - The results tables against the CI run that they name.
   * - T10
     - In the x5 transistor loop runs clk_out carries −62 to −65 dBc at ±100 MHz and −59 to
       −65 dBc at ±200 MHz at tt, ss and ff, and the spur bench's −81 dBc at 800 MHz gives
       about −67 dBc at 4 GHz. The model reports −105.8 to −116.6 dBc from a pump-mismatch
       formula that leaves out the resting offset, charge injection and the bias line.
     - medium
     - ``spur4g_dbc`` is the spur bench's loop spur at the corner through the multiplier's
       transfer measured with a phase-modulated drive (``benches/spur4g.py``). The loop
       runs' ±200 MHz line is numerical. The reference source's corners are breakpoints, and
       at the loop bench's 10 ps steps each kicks clk_out's phase, on both edges.
       ``scripts/sideband_study.py`` with vctrl held, 2 ps steps and a reference without
       corners gives −119.5 dBc at ±200 MHz and −113.0 dBc at ±100 MHz (tt, failure notes,
       200 MHz line at clk_out). No circuit change.
     - Partly. ``spur_4g``: −77.0, −75.7 and −74.3 dBc at tt, ss and ff (CI runs of commits
       1c75610 and bbb1570). The loop runs' −62 to −65 dBc were read through a rectangular window at the
       loop bench's settings, where the carrier leaks and the simulator adds lines. The
       sideband study covers clk_out's lines at tt only.

Review of the drawn core, the flow and the top
----------------------------------------------

The design with the drawn multiplier core, the logic's flow, the datasheet and the SPICE top
was reviewed along the start-up path from reset release to lock as the transistors would run
it. The review ran short tt decks of the transistor detector, pump, filter and iref with hold
high beside an oscillator that follows one band's tt tuning curve, and of the varactor bias
from a supply ramp, a clean-clone CI with an empty HOME and the README's first command from a
fresh clone. Figures of the failing cases come from those schematic decks.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The detector and pump had no enable, so through the bias wait and the band windows the
       pump drove vctrl against the hold switch and the vmid divider (280 Ω). With the
       oscillator off, the first reference edge left UP high and vctrl reached 1.27 V in the
       top run at tt. With the oscillator running, each band count was pulled 49 to 78 % of the
       way to its target and C1 entered acquisition up to 85 mV off vmid.
     - serious
     - hold keeps both flip-flops of the detector in reset (the NOR reset becomes an OAI with
       hold), so UP and DN stay low and the pump steers to its dump. The reset pulse moved
       from 274 to 277 ps at tt. The detector model is held in reset the same way.
     - Rows ``hold_vctrl`` and ``hold_count`` of the bench ``band_count`` (a bias wait with
       the oscillator off, then the bands one code either side of the lock band with hold
       high, against decks with vctrl forced to vmid): 4.11, 2.28 and 4.56 mV and 0.0026,
       0.0003 and 0.0004 count at tt, ss and ff (``signoff sim``, schematic, commit 17f8ddf).
       Most of the vctrl figure is the 2f0 line, and over an oscillator cycle vctrl stays
       within 0.7 mV. With the detector's hold input tied low the same bench read 413 mV and
       2.43 counts at tt. ``make calibrate CORNER=tt MODE=fallback``, a whole calibration on
       transistors with the logic acting (commit 1b11aea, schematic with the drawn core), read
       the same five bands as the model with counts within one of its own, held vctrl within
       4 mV and C1 within 0.6 mV of vmid, and locked at 11.723 µs against the model's
       11.725 µs (README, Calibration on transistors).
   * - U2
     - In a fresh clone, ``make loop CORNER=tt MODE=x5``, ``make bench BLOCK=ilfm CORNER=ff``
       and ``make budget CORNER=tt`` stopped within seconds with no
       ``build/netlist/lvs/ilfm.spice``, because only ``make test`` built the drawn core.
     - serious
     - The three targets depend on the core's extraction, which runs ``make layout-gds``
       when it is missing or stale, and ``.ci/run`` runs the README's first command before
       ``make test``.
     - In a fresh clone with an empty HOME, ``make budget CORNER=tt`` and ``make bench
       BLOCK=ilfm CORNER=ff`` ran to their tables (exit 0), and every CI run now starts with
       ``make loop CORNER=tt MODE=x5``.
   * - U3
     - The varactor bias network settles in about 15 µs, while the first band window opens
       about 1.2 µs after reset release. From a 100 ns supply ramp vbias read 0.825 to
       1.076 V in the five windows against 1.101 V settled, up to about two counts fast.
     - serious
     - A replica of the bias divider at 1/24 of its resistance drives vbias through a pMOS
       switch while en_vco is low (reset and the bias wait), 130 ns against 2.6 µs. With en
       high the switch is off and the replica carries no current.
     - Row ``vbias_settle`` of the deck ``vbias_settle_tb.spice`` (a 100 ns supply ramp, the
       logic's enable timing, vbias at the first window's opening): 3.88, 2.16 and 5.65 mV at
       tt, ss and ff against 10 mV, and 344, 366 and 313 mV before the fix (``signoff sim``,
       schematic, commit 0afa059). At slow_cold the switch sits below threshold and the deck
       reads 209.3 mV. Two repairs were dropped, and the case is listed in
       ``signoff/pending`` (``doc/crossings.rst``).
   * - U4
     - ``bias_events`` changes the mode with en_ilfm and en_out high, while the sequencer
       drops them with the mode, so several of the logic's events never ran on transistors.
     - medium
     - Open. The event list and order are to be taken from the sequencer.
     - The next piece of work.
   * - U5
     - The counter counted d200 at 3.125 MHz a count, half the resolution that R1 asked for.
     - medium
     - Both edges of d200 are counted (R1's row).
     - The ``make rtl`` case half_step (R1's row).
   * - U6
     - The README had grown into a designer's log of 1,228 lines.
     - minor
     - Open. A README for users, with the detail in ``doc/``.
     - The next piece of work.
   * - U7
     - The pre-generator's noise is folded into the ILO tank's ``.noise`` level and has no
       line of its own, and ``jitter_x5`` equals ``jitter_fallback`` by construction.
     - minor
     - Open. A pre-generator term with its transfer.
     - The next piece of work.
   * - U8
     - vlow was 0.371 V at fast_hot_low, below the pump's 0.4 V, and vhigh 1.313 V at
       ff_rc_high, above its 1.3 V, so a pump at its limit went unflagged there.
     - minor
     - The low comparator's mirror is lvt, so its pair keeps gain at fast_hot_low, the ladder
       taps sit at 0.253 and 0.671 of vdd, and the input pairs are larger for matching. The
       model bench reads each flag where it asserts on a slow ramp.
     - ``vwin_tb.spice`` at tt, ss, ff and the four crossings (schematic, commit 6e96f9f):
       each flag asserts at least 30.4 mV inside 0.4 to 1.3 V, against a 20 mV design margin
       and a mismatch spread of 7.7 and 5.3 mV σ at tt (``doc/crossings.rst``). The rtl case
       band_off still steps back to the right band with the narrowest and widest windows.
   * - U9
     - Drawn-core details: MIM bottom plates, track placement, spine metal and current density
       not checked against the kit's rules; ``fb_period_change`` accepted one whole period
       before the first event.
     - minor
     - Open.
     - The next piece of work.
   * - U10
     - Calibration can lock far from vmid, on the curve's flat part: 1.61 dB at ff.
     - serious
     - vmid follows the varactors' steepest vtune.
     - Model bench at every lock point: 0.99 dB at ff (commit 1b3ad79).
