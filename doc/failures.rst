Design failures
===============

Each entry is a design or bench failure met while the blocks were drawn and the loop was
closed, with its cause and the fix. Figures name the deck that showed them and are from the
schematic.

Oscillator and buffer
---------------------

Pair output conductance ate the tank
   With L=0.15 the cross-coupled pair had 2.1 mS of gds a device, which took the tank from
   284 to 200 Ω and left a loop gain of 2.2 at ss. The pair went to L=0.25, W=800 with a 6 %
   smaller tail resistor, which gives 3.24 on the ss preset band (``vco_gain.spice``).

Buffer mirror did not match the 10 µA unit
   A tail of 5 µm fingers gave 2.33 mA from a W=1 diode, because narrow devices have a higher
   threshold. The tail is now 210 devices of W=1 L=0.5 (2.0 mA).

Buffer tail out of headroom
   With the input gates biased at 1.1 V the tail drain sat at 0.11 V at ss and the tail gave
   1.48 mA. The gate bias went to 1.3 V and the pair to W=30, so the drain is 0.26 V at ss.

Start-up kick from the initial condition
   A 50 mV differential ``.ic`` on the tank forces a DC current of 16.7 mA through the coil's
   series loss, because the coil is a short at DC. Every deck now kicks the tank by 1 mV.

Divider
-------

Slow bias settling at ss
   The enable device that passes nbias into the divider (nfet_01v8 W=0.42, source near
   0.84 V) was barely on, so the fb period crept for 100 ns after enable. It is now an
   nfet_01v8_lvt W=1, and the local bias tracks within 1 mV by 60 ns.

Clock pair in deep triode at ss
   With W=2 lvt data and hold pairs the CML latch stopped dividing at 0.6 Vppd at ss, because
   those pairs needed about 1 V of Vgs and left the clock pair no Vds. The data and hold pairs
   went to W=4 and the clock pairs to W=6.

Detector and pump
-----------------

Reset pulse too wide
   A long-L NOR followed by two inverters gave a 550 ps reset at tt. The NOR now drives the
   flip-flop reset gates directly, with W=4 L=0.15 series PMOS (216 to 227 ps at tt).

UP/DN mismatch with plain mirrors
   Simple mirrors gave about 6 % mismatch at vctrl 0.4 and 1.3 V from the NMOS output
   resistance. A replica branch with an amplifier that steers the sink gates brings it to
   0.56 to 1.4 % at every corner (``cp_match_tb.spice``).

Lock window spread
   At 25 kΩ the window flagged a 0.5 ns early-fb case at ff, because the RC product spans 0.65
   to 1.21 ns from ff to ss. The resistor is 34 kΩ, so 0.5 ns never flags and 2 ns always
   does (``pfd_lock_tb.spice``). The threshold is 1.3 ns at tt, not centred on 1 ns.

Static charge offset (open)
   At zero phase error the pump delivers +8.8 fC a cycle at tt, set by the shape of the real
   UP and UPB edges at the steering pair. Resizing the DN drivers made it worse, so it stands
   as a static phase offset. The settling run measures about −27 ps at tt (fb leading).

Reference and filter
--------------------

nbias settled in 1.25 µs
   The beta multiplier's core diode carried the whole nbias load, about 1000 µm of gates. The
   core now has its own diode, nbias is a copy on a separate diode with a 30 µA boost that a
   detector cuts off near the final level, and settling is 334 ns at tt (``iref_tb.spice``).

Floating boost node above vdd
   With en low the boost PMOS coupled its floating drain to 2.4 V. A PMOS clamps it to vdd
   while en is low.

Hold too slow through R1
   With one switch, C1 charged through R1 (about 1 µs). A second switch precharges C1 straight
   from vmid, and ss settles in 175 ns (``lpf_tb.spice``).

Hold precharge slower with 134 pF
   With C1 at 134 pF the hold settled in 263 ns at tt instead of 112 ns, and C1 was still
   22 mV off after 200 ns (``lpf_tb.spice``). The C1 precharge switch went to 2.4 times its
   width, and the hold now settles in 226 to 238 ns with C1 10.7 mV off at 200 ns. The
   280 Ω vmid divider sets the rest. At 25 MHz/V that is 0.27 MHz at the start of the first
   band count, and it decays within the window.

Window comparator drew 22 µA when off
   nbias stays alive when vwin is disabled, and pulling its output low opened a path to vss.
   The output and the first-stage node are now pulled up instead (0.67 nA off at tt).

Window comparator thresholds outside the pump's compliance
   The ladder took both thresholds as fractions of vdd (0.251 and 0.694), so vhigh asserted at
   1.313 V at ff_rc_high (1.89 V), above the pump's 1.3 V. At fast_hot_low vlow asserted at
   0.365 V, below 0.4 V, because the low pair had lost its gain. Its NMOS mirror diode sat at
   0.65 V there, only 0.09 V below the lvt pair's sources, so the pair ran in triode and the
   second stage set the trip point about 65 mV below the tap (DC sweep, schematic). The mirror
   is now nfet_01v8_lvt (W=4, L=2), the second-stage device has half its W/L so that it trips
   where ol meets dl1, and the taps moved to 0.253 and 0.671 of vdd. The pairs grew to 4 and
   2 µm² a device, which brings the mismatch spread of the thresholds to 7.7 and 5.3 mV at tt.
   Both flags now assert at least 30 mV inside 0.4 to 1.3 V at tt, ss, ff and the four
   crossings (``vwin_tb.spice``, commit 6e96f9f, see the crossing notes). A window set by
   fractions of vdd can come no nearer 1.3 V than the 1.89 V supply allows, so vhigh now
   asserts at 1.21 V at tt instead of 1.25 V.

Multiplier
----------

Weak fifth harmonic
   With the pre-generator pair at W=20 the tank carried only 23 mVpp at 4 GHz, because a
   1.2 Vppd sine switches a narrow pair slowly. At W=100 it carries 193 mVpp
   (``ilfm_tb.spice``, tt, 800 MHz).

ILO tail in triode, and loop gain falling at high trim codes
   At W=6 the ILO pair left its tail drain at 0.18 V, so it went to W=18. Switches of 20, 40
   and 80 µm loaded the tank down to 139 Ω at code 7, so they were doubled.

Tank moving with the corner
   The resonance moved −5 % at ss and +5.5 % at ff, more than the MIM alone, because device
   capacitance moves too. The tt span was set to 3.63 to 4.39 GHz.

Peak detector and output buffer
-------------------------------

Comparator kickback moved the thresholds
   The threshold node had 0.2 pF against 1 pF on the replica node, so the StrongARM's
   kickback hit them unequally and the thresholds sat 70 to 105 mVpp high. Both nodes now
   carry equal capacitance.

Latch loading gave hysteresis
   A NAND latch on the comparator outputs loaded them unequally with its state, which gave
   about 7 mV of hysteresis, and code 0 never switched. Each output now drives an inverter,
   and the latch is a NOR.

Output buffer too weak for the multiplier
   One CML stage with 300 Ω loads gives 494 mVppd at 4 GHz from a 600 mVpp tank, but the
   multiplier's fifth harmonic is about 190 mVpp at tt, and the first closed loop at tt gave
   only 259 to 286 mVppd at clk_out (``loop_x5``, transistor run). One 1.2 mA pre-amplifier
   was not enough at ss, because each stage is held to about gm/(ωC) at 4 GHz. The ILO input
   now has two 0.6 mA pre-amplifier stages (``outbuf_pre``) ahead of an lvt output pair on a
   2 mA tail, which gives 537 mVppd from 120 mVpp at ss (``outbuf_tb.spice``).

Output tail in triode at ss
   Regular-threshold output pairs needed 1.0 to 1.1 V of Vgs at 125 °C and left the x5 tail
   drain at 0.04 to 0.30 V. The output pairs are nfet_01v8_lvt.

Peak detector blind at the real amplitude
   The detector was sized for a 600 mVpp tank. At the real 200 mVpp its followers gave about
   1 mV for the lowest threshold, below the comparator's kickback offset. A CML pre-amplifier
   (gain 2.46 at 4 GHz) now drives the followers, and the replica takes the pre-amplifier's
   common mode. The thresholds are within 2 % at tt (``pkdet_tb.spice``) but move against the
   amplitude over the corners (next note).

Thresholds moving against the tank amplitude
   The ladder and replica sinks are mirrored from nbias, which the constant-gm reference holds
   nearly flat over the corners, while the tank amplitude at the trim code nearest 4 GHz moves
   to 0.63 of tt at ss and 1.77 at ff (``clk_hrr_tb.spice``, 800 MHz), because the ILO pair's
   gm follows mobility and the loop gain magnifies it. ``pkdet_tb.spice`` now finds each
   threshold by bisection, one 30 ns transient a step, with nbias from the real iref, because
   its old ramp spanned only 0.7 to 1.4 times the tt value (it read +26 to +30 % at ss and
   −18 to −24 % at ff). Run by ``make bench BLOCK=pkdet`` on the schematic, it gives 52, 85,
   117, 149, 217 and 309 mVpp for codes 0 to 5 at tt, 1.28 to 1.45 times those at ss and 0.73
   to 0.74 times at ff, so the thresholds as a share of the amplitude stand at 2.0 to 2.3
   times their tt share at ss and 0.41 to 0.42 at ff. pk_hi falls 36, 39 and 36 ns after the
   tank drops from 200 to 15 mVpp at tt, ss and ff, well inside the 20 reference cycles that
   the trim search holds each code.

   One attempt took the sinks' gate from 0.45·vdd through a switched res_xhigh_po divider, so
   the ladder follows mobility and supply: 1.53 to 1.74 at ss and 0.67 to 0.85 at ff, about
   half the error, but no code within ±10 %. It also left the detector stuck high at ss
   after a large swing (pk 2.4 mV above the replica 35 ns after 200 mVpp fell to 15 mVpp), and
   took 26.5 ns to settle down at tt against the 20 reference cycles a code, so it was not
   adopted. The followers run in weak inversion (31 mV a side at code 0 against nVt of about
   36 mV), so the low codes are close to square law and grow with temperature. A hand
   calculation puts the ladder needed at 0.35 of its tt voltage at ss and 2.8 times at ff.
   Meeting the aim needs a tank amplitude that does not move with mobility, or a detector
   that sees a swing well above nVt on every code within its 0.2 mA. A third attempt put the
   ladder and a replica sink on a bias that tracks mobility. It reached 1.27 to 1.42 at ss and
   0.82 to 0.97 at ff on codes 0 to 4, but code 5 no longer tripped at ff below 924 mVpp and
   the detector drew 216 µA at ff. The trim decision no longer rests on these thresholds (Trim
   decision on a held peak, below).

Peak detector stuck at slow_cold
   At the slow_cold crossing (ss, 1.71 V, −40 °C, res and cap high) ``pkdet_tb.spice`` found no
   threshold. Codes 0, 1, 3, 4 and 5 read pk_hi high at 0.3 times their typical amplitude, the
   bottom of the bisection, and code 2 read low at 3.1 times, the top. pk_hi on code 0 never
   fell after the tank dropped from 200 to 15 mVpp, so both settling measures failed. The
   detector draws 97 µA there against 147 µA at tt. The cause was the comparator's input
   common mode. The followers put the peak and replica nodes at 0.65 V at slow_cold (0.72 V at
   tt), and the clocked comparator's nMOS pair does not conduct enough there to resolve in
   half a clock period. 5 ns after the clock edge its outputs sat at 1.73 and 1.48 V, where at
   tt they had split to the rails (hand-run transient of the old cell, 200 mVpp). The new
   comparator has a low-threshold pMOS pair, and ``pkdet_tb.spice`` now runs at slow_cold.

Trim decision on a held peak
   Any absolute threshold on the detector's output follows the detector's bias, while the tank
   amplitude follows mobility, and the attempts above to make the ladder follow the tank did
   not hold. The trim search now compares peaks with each other. The detector keeps the best
   peak so far on a 2 pF hold, and a static comparator says whether the current peak, less a
   margin of about 4 mV across a resistor in the follower's sink, lies above the hold. After a
   pass the logic loads the hold from the peak node. Every comparison goes through the same
   followers, so their offset and their corner drop out, and only the comparator's own offset
   adds to the margin (its pair is a 64 µm² pfet_01v8_lvt on a 4 by 2 µm mirror). The floor
   for the calibration fault is the same margin against the hold cleared to the replica, so it
   keeps the mismatch between the followers and the replica: the operating points of 12
   mismatch samples at tt give 6.8 mV σ with the 4 by 0.25 µm followers, against about 11 mV
   with the old 2 by 0.15 µm ones. We chose this over thresholds drawn from a replica of the
   tank, because a replica would need its own coil and would still have to match the ILO's
   loop gain over the corners.

   The comparator is static. A clocked pMOS comparator on the same hold moved the floating
   hold by about 10 mV with the clock phase through its input devices, and a static pair has
   no kickback. The hold is 2 pF, so that the swing of the pair's drain moves it little
   through the gate-drain capacitance. Over the 240 ns ramp of the margin case at tt it rises
   by 0.34 mV with the first 16 µm² pair and by 1.2 mV with the present 64 µm² one, steadily
   and not in a step at the pass. The output stage trips low on that drain, so a pass arrives
   within 27 to 37 ns of a step at tt, ss and ff, inside the 11 cycles the logic gives a code
   before it reads pk_hi. The detector draws its bias from its own 10 µA copy on nbias, which
   is never switched, through a pMOS mirror that en gates into a local diode with 0.8 pF, so
   enabling it no longer switches the shared nbias line. The copy draws its 10 µA while the
   detector is off. The figures at every corner and crossing are in *Crossings* (Peak
   detector).

Detector kept a smaller code in one sample
   In one tt sample of the multiplier bench (seed 6) the detector's search kept code 3 at
   820 MHz over code 2. The run of commit 61e6d65 shows it again, with 163.8 mVpp searched on
   code 3 and 182.5 mVpp on code 2 (181 and 162 in the run of commit c7683c7), and the sample
   numbers and seeds are unchanged. Every row still held in that sample. We probed its
   detector deck by hand, with the same instances, so the same mismatch, and the same pk_hi at
   every read. At 820 MHz code 2 passed with cmp 9.0 mV over the hold. The 17 ns load then
   pulled pk down to 781.3 mV and left the hold at 783.9 mV, 3.5 mV under code 2's own peak of
   787.4 mV, because pk recovers slowly with the 2 pF hold on it. Code 3's peak settled at
   784.3 mV, 3.1 mV under code 2's, and the 2.9 mV tap put cmp 2.5 mV under the hold. This
   detector's comparator passes with cmp 2.5 to 3.7 mV under its hold, so pk_hi stayed high
   and the bench loaded code 3.

   The same deck with the logic's own timing (200 ns a code, pk_hi taken 130 ns into it and a
   30 ns load) left the hold 2.2 mV under code 2's peak, cmp came to 3.9 mV under it on
   code 3, and code 2 was kept, with the other two inputs unchanged. The bench's short load
   decided this sample, so its load now lasts the three reference cycles of the logic's thr[0]
   pulse, and a code gets 100 ns (``test_detector_load_lasts_as_long_as_the_logic_s``).

   Under the logic's timing code 3 still failed by only 0.2 to 1.4 mV, because the
   comparator's offset is larger than the margin left. A hand-run DC sweep of 96 copies of the
   comparator on an ideal 10 µA bias, with the kit's mismatch (seeds 1 and 6, tt), gave
   −0.62 mV mean and 3.96 mV σ for the 16 by 1 µm pair. The other two detectors of seed 6
   needed cmp 4.6 to 5.6 mV over the hold, and passed 2.7 mV under it. In these runs cmp sits
   about 3 mV under pk and a loaded hold 1.2 to 2.2 mV under it, so the nominal margin at the
   comparator is 1 to 2 mV. Near 180 mVpp pk moves by 0.16 mV a mVpp, so 4 mV of offset is
   about 14 % of the swing. At 780 MHz in the same sample code 3 (129 mVpp) failed to pass
   over code 2 (84 mVpp), and the search was saved by code 4. The pair is now 32 by 2 µm,
   which gives −0.37 mV mean and 2.31 mV σ on the same 96 copies. Doubling the mirror as well
   gave 1.97 mV but a pass 38.8 ns after the step at tt, so it was not kept. The larger pair
   costs 6.6 ns of pass time and 7.6 mVpp of floor at tt (``pkdet_tb.spice``, table in
   *Crossings*). The hold now drifts up by 4.9 mV/µs while cmp ramps towards it (1.4 before),
   which holds a pass back rather than helping it, and a loaded hold sits 1.57 mV under pk
   (1.25 before). With a normal offset of that σ and 1.5 mV of margin, a code 10 % below the
   held one near 180 mVpp still passes on about 4 % of dies (17 % with the old pair, an
   estimate), and only an offset-cancelled comparator would remove that.

   With both changes, ``signoff sim`` of the multiplier bench at tt (8 samples and the nominal
   run, one at a time) kept the code with the largest swing at every input, and seed 6 keeps
   code 2 (182.5 mVpp) at 820 MHz. Before them the same command kept code 3 there and the
   largest swing everywhere else. The detector run now takes 59 to 77 CPU-s a sample against
   48 to 60, and a sample 117 to 144 CPU-s against 106 to 131. At ss every row held
   (440.1 mVppd at clk_out and 40.1 dB of clk_hrr at worst), and at 820 MHz four of the 8
   samples kept code 0 where code 1 swings 5.2 to 6.5 % more. That is the margin at work,
   which keeps the earlier of two codes this close, and the offset decides which way such a
   pair goes on a die. In the run of commit c7683c7 every ss sample kept the larger one, which
   we put down to the hold that the 17 ns load left short. At ff every row held too
   (541.5 mVppd and 41.3 dB at worst). There the swings of neighbouring codes lie closer, and
   10 of the 24 searches kept an earlier code within 0.2 to 6.0 % of the largest swing (within
   4 % in the run of commit c7683c7). A sample takes 127 to 159 CPU-s at ss and 169 to 185 at
   ff.

Vanishing time step at an edge on the step grid
   The detector's testbench stopped with "timestep too small" at 90 ns, where the hold's load
   pulse ends, whatever the solver or gmin. The edge fell on a multiple of the 8 ps maximum
   step. Moving it 50 ps off the grid let the run finish, and the multiplier bench's detector
   run moves every edge 3.7 ps off its grid for the same reason.

Narrow fingers stopped ngspice at ff
   The oscillator input pair with 2 and 3 µm fingers at L=0.15 stopped the run with "u0 is not
   positive". The pair uses 5 µm fingers.

Closed loop
-----------

The loop was first closed on behavioural blocks (``benches/loop_behav.spice``), then with the
transistor pfd, cp, iref and lpf around a fitted oscillator (the settling run), then with every
block on transistors (the transistor run).

Ground left floating
   The first transistor run tied the top level's vss port to a node named vss rather than to
   ground, so nothing was biased. The instance now ties vss to node 0.

Detector started with DN asserted
   The operating point left the TSPC flip-flops in a state with DN high, so the pump pulled
   vctrl from 0.84 to 0.12 V before the first reference edge and the settling run spent its
   first 50 cycles recovering. Both runs now set both flip-flop outputs with ``.ic``, so the
   NOR reset fires at once and clears them within about 200 ps.

fb edges differ between decks
   The divider has no reset, and its power-up state follows the operating point of the deck
   it sits in. The fit deck's first fb edge came at 5.9 ns, the whole deck's at 2.3 ns, so a
   reference aligned to the fit deck left DN on for 3.5 ns and vctrl fell to 0.1 V. A first
   fix ran the whole deck with the reference input tied to fb, but that changed the operating
   point too, and the edges moved again. The bench now finds the edges with short runs of the
   very deck it will run, each with a reference edge on every fb edge found so far, until an
   fb period is within 2 % of the reference period.

fb powered up at mid-rail
   At ff the divider's output sat at 0.86 V in the operating point and rose at 0.4 ns. The
   detector took that as an edge, but the bench's edge search, which waited for the signal
   to fall below its hysteresis band first, did not, so DN stayed on until the first
   reference edge and vctrl fell from 0.95 to 0.09 V. The search now counts a first rise from
   anywhere below the crossing level (``test_rising_edge_from_a_middle_start``).

Varactor bias pole inside the loop bandwidth
   The varactor gates are AC-coupled to the tank (4 pF) and biased through 10 kΩ, so a step
   on vtune reaches the varactor only partly at first and in full after about 55 ns. That
   pole and zero near 3 MHz sat on the loop's crossover. The settling run, whose oscillator
   follows vtune at once, settled cleanly, but the transistor run overshot and left 17 to 21 %
   of the step after 40 cycles (``loop_x5`` and ``loop_fb``, tt and ff), which missed the
   ±20 % hold window at ff. The bias resistors went to W=0.35 L=2.5, which reads 3.45 kΩ at tt
   because the end contacts add 0.72 kΩ. With the 4.05 pF coupling capacitor that moves the
   pole to about 11 MHz, and it costs 2 % of the start-up loop gain at ss (3.14 on the preset
   band, ``vco_gain.spice``).

Start-up inside the offset window
   With the varactor pole fixed, the tails were still 17 to 18 % at tt and ff, against 1 % in
   the settling runs. The error drifted by about 25 ps over the ten cycles that give the
   static offset, while the oscillator's amplitude and bias settled after start-up, so the
   offset itself was off. The transistor run now begins with 20 reference cycles that are
   not counted, and the tails are 7 to 8 % at tt and ff and 15 % at ss (``loop_x5`` and
   ``loop_fb``, transistor runs).


Control logic and block models
------------------------------

Band counts pulled towards lock during the hold
   The first filter model added the pump current to vctrl before the hold forced it back to
   vmid, so the charge still reached vtune through R3. With the detector pumping through the
   whole band search, band 4 (834 MHz at vmid) counted 264 instead of 267 and the search kept
   band 7 for an 800 MHz target. The hold switch now takes the pump current, and the counts
   match the band table (``make rtl``, case x5_lock, Icarus).

vctrl at the rail when the hold was released
   The pump's compliance was taken only when UP or DN changed, so a long DN pulse at release
   drove vctrl to 0 V in one 1 ns step. The filter now applies the compliance at every step and
   steps at most 25 ps while the pump drives and the hold is off. vctrl now bottoms out near
   0.12 V, where the pump's sink runs out of headroom.

Trim search at the wrong code in Verilator only
   Verilator rounds ``$realtime`` to the time unit (1 ns) when it appears inside an
   expression, so the ILFM model measured a 780 MHz oscillator as 800 or 727 MHz and the
   end_code case took code 6. The filter's time steps and the detector's pulse widths were
   rounded the same way. Every model and the testbench now read ``$realtime`` into a variable
   before using it, and both simulators take code 7.

Register writes lost just after reset
   The register block is reset through the reference domain's reset synchroniser, so it
   leaves reset two reference cycles after rst_n rises. A write to the mode field on the
   first cycle was lost and fallback_lock ran the trim search. The testbench now waits three
   cycles, and the README gives the delay.

Pump table with no part behind it
   The icp table reset to code 4 on every band and nothing in the design wrote it, while the
   model bench judged each band at the code that suited it best, the loop benches preset codes
   of their own (2 at tt, 3 at ss, 4 at ff) and the spur bench ran code 1. With code 4 on every
   band the model bench's parameters give 61.4°, 63.1° and 64.9° of margin at tt, ss and ff,
   and 2.75 and 2.55 MHz of bandwidth at tt and ss, over the 2.5 MHz limit (linear loop). The
   reset values are now generated by ``scripts/icp_table.py`` from the band gains of a tt run
   of the tuning bench into ``rtl/sopquint_icp_reset.sv``, which the register block takes as its
   reset. The model bench judges every usable band on that table, and the rtl case icp_table
   reads every entry after reset and checks the icp output on each band the search tries. On
   the design value alone the table left 1.52 MHz at ss, because the pump and the gain together
   fall by about 30 % there, so the script aims 7 % higher. On that table the model bench gives
   65.9°, 68.0° and 67.0° of margin, 1.97 to 2.12, 1.66 to 1.92 and 1.66 to 1.90 MHz, and at
   most 0.59, 0.51 and 0.89 dB at tt, ss and ff (``model`` in ``signoff sim``, schematic).

Tuning bench's gain a third low near vmid
   The tuning bench gave each band's gain from 0.4 to 1.3 V, 20.5 MHz/V for band 7 at tt,
   where the model bench reads 28.7 MHz/V from 0.70 to 1.00 V. The tuning curve is steepest
   near vmid and flattens towards both ends, so a table built on the wide gain would have put
   every band two codes too hot. The tuning bench now also runs 0.70 and 1.00 V on the bands
   that reach 780 to 820 MHz (band 7 at 28.3 MHz/V) and reads those points from 18 to 26 ns,
   because band 4 at 0.70 V still rose by 0.9 MHz after 19 ns and read 34.3 against
   30.1 MHz/V.
Band search kept the farther band at 3.125 MHz a count
   The band counter counted rising edges of d200 in a 128-cycle window, 3.125 MHz at the
   oscillator a count, so a band 3.1 MHz from the target and its neighbour 6.1 MHz away could
   both read one count off, and the fifth window then kept the search's own result. With the
   target 1.5 MHz below the half-step between two bands, the search kept the farther band in 2 of
   120 searches (rtl case half_step on a copy with the old counter, 102.5 MHz, phases 4 and 14,
   the same in Icarus and Verilator). The counter now counts both edges of d200 in two halves,
   1.56 MHz a count, and every search keeps the nearer band.

Block benches
-------------

Trim codes stepped faster than the tank settles
   The first multiplier bench held each trim code for 5 ns in one transient and read the tank
   over the last two input cycles. The swings came out erratic (71 to 151 mVpp with no
   resonance shape at tt, 780 MHz), because after a code change the ILO rings at its own
   frequency and, with a loop gain of 0.6 to 0.9, that ring decays over about 10 ns. Every
   searched code now gets its own transient from rest, which settles in 6 ns because the
   injection builds the tank from zero.

Reversed trim bits passed every multiplier row
   With ``tests/faults/trim_reversed.patch`` applied, the ilfm bench still found the right
   tank at every input (trim codes 1, 6 and 2 in place of 3, 3 and 2 at tt), since the search
   visits the codes by their measured swing and the rows only judge the code it picks. The
   rule of the logic takes runs of adjacent codes, so the tank must fall with every code
   step. The bench now prints the smallest step of the tank resonance from its AC scan
   (``trim_step_mhz``) for the row ``trim_order``, which the fault fails.

Trim search on an end code at ff
   At ff the ILO loop gain is close to unity on the high codes (design-review finding L2).
   Started from rest, some codes ring up to 1.1 to 1.7 Vpp within 6 ns (codes 5 to 7 at
   780 MHz, code 3 at 800 MHz), the run above the 280 mVpp threshold reaches code 0 or 7, and
   the rule takes that end code.
   At 800 MHz that is code 0 (4.59 GHz tank), which gives 16.3 dB of fourth and −3.9 dB of
   sixth harmonic rejection and 260 mVppd at the output (``ilfm`` at ff, seed 0). The repair
   is the ILO bias that holds the loop gain at 0.8 at ff.
   With a reset before each transient (below) the ff samples take code 5 or 6 at 800 MHz and
   meet every multiplier row.

Odd harmonics at clk_out (open)
   The output buffer passes the 800 MHz and 2.4 GHz lines of the injection. At tt the worst
   lower harmonic at clk_out is 22.0 dB below the fifth at 800 MHz input and 15.2 dB at
   780 MHz, where the chosen tank sits 80 MHz above the fifth, and the 4 GHz period spreads by
   14.5 and 32.5 ps (``ilfm`` at tt, seed 0). The row ``clk_hrr`` asks for 30 dB.

Operating points of the oscillator decks
   Every transient of the tuning bench started with an operating point that needed gmin and
   source stepping, about 6000 iterations at ff, which cost a third of the bench. The block
   benches now solve one operating point first and give it to every later one as
   ``.nodeset`` lines, which converge in about 20 iterations.

Even runs round toward the higher tank (open)
   When two codes pass the highest threshold, the centre of the run is taken as the lower
   code, which has the higher tank. At 780 MHz input (3.90 GHz) that gave code 3 (4.00 GHz)
   beside code 4 (3.895 GHz) in one tt sample, and 388.5 mVppd at the output (``ilfm`` at tt,
   sample 6). The rule of the logic decides this case. Since the reset below, ``out_swing`` is
   met in every sample at every corner.

Second transient of a session started from a wrong state
   The bench ran several transients in one ngspice session, each after ``destroy all``.
   Every transient after the first started from an operating point with the tank at 1.91 V,
   above the supply, and the ILO tail at 0.81 V in place of 0.71 V. The tank then swung 0.7 to
   1.1 Vpp and gave 14 to 16 dB of fourth harmonic rejection (tt, seed 0, code 3 at 800 and
   820 MHz), while the same run placed first in its session settled at 321 mVpp with 46 dB.
   The trim search ran its codes the same way, all in one session. Each transient now
   follows a ``reset``, which costs about 1.2 s. The note on the ff end code above was written
   from runs with several transients in each session, and its swings of 1.1 to 1.7 Vpp look
   like this fault. The tuning bench also runs several transients in a session and was not
   checked for it. The model bench's band runs did the same (see Model bench, band runs
   shared one session).

Stepped trim codes did not reach the locked swing
   One transient that stepped the codes with the input running, 8 to 12 ns a code, still read
   62 mVpp on code 4 at 780 MHz at tt, the code nearest the fifth. The same code started from
   rest settles at 318 mVpp within five input cycles. The cause was not traced. The logic holds
   each code for 20 reference cycles, so the bench must read a settled swing, and it now starts
   every code from rest. The drive steps from 780 to 800 to 820 MHz within one run a code,
   5, 4 and 4 input cycles with a continuous phase, which saves two resets a code. Against a
   separate run from rest for each input, those swings are within 6 % on the codes near the
   fifth (tt, seed 0: 315 against 329 mVpp on code 3 at 800 MHz, 318 against 338 mVpp on code
   2 at 820 MHz), and the search picks the same codes.

Coarser steps moved the searched swings
   To bring the ilfm bench nearer its CPU time we tried 20 ps steps and fewer input cycles in
   the trim search. On code 3 at tt (nominal, hand-run copies of the bench's search deck) the
   swings at 780, 800 and 820 MHz read 161, 250 and 249 mVpp at 5 ps, 176, 259 and 230 at the
   bench's 10 ps, and 237, 263 and 146 at 20 ps. The trapezoidal rule runs a 4 GHz tank slow
   by about (ωh)²/12, which is 2 % (80 MHz) at 20 ps and 0.5 % at 10 ps. That is close to the
   spacing of the codes, so the swing of a code next to the fifth moves a lot. Cutting the
   search from 5, 4 and 4 input cycles to 4, 3 and 3 read 186, 247 and 247 mVpp, against 172,
   266 and 216 for 8, 6 and 6 cycles. Both changes were dropped, and the search keeps 10 ps
   and 5, 4 and 4 cycles.

Detector run in the multiplier bench
   The bench now replays each code's searched swing into the transistor detector, 8 codes
   for each of the three inputs, and that run took 40 to 56 CPU-s a sample at tt and ss
   against 62 to 68 for all the multiplier's own runs. Three cuts were tried on the decks
   of one tt sample (seed 1), against a run at 110 ns a code. Steps of 40 ps in place of
   25 ps changed the decision at 800 MHz (code 4 for code 3), because six points a cycle
   miss the 4 GHz peak by up to 13 %. 50 ns a code after a 15 ns lead changed the decisions
   at 800 and 820 MHz: pk was still rising 28 ns after a step, and loading the 2 pF hold
   had pulled pk down by about 6 mV, so the comparator had not answered by the read.
   40 ns a code after a 40 ns lead agreed, but it read pk_hi 25 ns after the step, inside
   the comparator's 25 to 35 ns, so it agreed by its timing only. The bench keeps 25 ps
   steps and 80 ns a code, which agreed with 110 ns, and saves the lead and the tail after
   the last read. The logic reads pk_hi 130 ns into a code, so the chip is not short of time
   here. A code now gets 100 ns, so that the hold gets the logic's 30 ns load (Detector kept a
   smaller code in one sample).

Hand-run decks disagreed with the bench
   A bench deck run by hand with ``ngspice -b`` gave 313 mVpp of tank swing and 1161 mVppd at
   the output on the chosen code at 780 MHz (tt, nominal), where the same deck under
   ``signoff sim`` gave 254 mVpp and 990 mVppd. signoff starts ngspice with its own start-up
   file, which sets ``ngbehavior=hsa``. A hand run must set ``SPICE_USERINIT_DIR`` to the
   run's ``spice`` folder under ``build/signoff`` to match. With it, KLU and Sparse 1.3 gave
   the same figures to every printed digit. ``make bench BLOCK=<deck>`` now writes the same
   start-up file, and ``vtune_ripple_tb.spice`` at tt gives 92.33 mVpp on vtune through it and
   through ``signoff sim`` alike, against 96.20 mVpp without it.

Tuning points share one ngspice session (open)
   The tuning bench runs its 48 points as transients in one session without a reset, the
   pattern that gave the multiplier bench a wrong operating point. Band 7 at 0.85 V and tt,
   run alone with signoff's start-up file, reads 797.84 MHz and 1.95 Vpp on the tank from 11
   to 19 ns, where the bench's 21st transient in its session read 798.19 MHz and 1.68 Vpp
   (``tuning`` in ``signoff sim`` at tt, schematic). The frequency moves by 0.04 %, far inside
   the margins of ``range_low``, ``range_high`` and ``band_overlap``, but the amplitude shows
   that the start differs. The model bench's band runs now reset before each run (see Model
   bench).

Multiplier repairs after the first loop
---------------------------------------

ILO loop gain near unity at ff
   The tank scan gave a loop gain of 0.96 at trim code 0 and 0.72 at code 7 at ff, against
   0.60 and 0.37 at ss. The pair's current is flat over the corners (0.88 to 0.90 mA a
   device with the real iref, because the constant-gm core holds µR², not gm), so the
   spread is the pair itself: 5.26, 6.35 and 8.89 mS at ss, tt and ff, a ratio of 1.69.
   A constant-gm bias of the pair would not remove it, because it moves the spread into
   the resistor (the iref core resistor reads 11.3, 9.44 and 7.88 kΩ at ss, tt and ff, a
   ratio of 1.44), and the kit has no reference that tracks the coil. The coil's loss adds
   a slope of 1.48 from code 0 to code 7. The tail now steps with the trim code (66 units
   plus 8, 16 and 32 switched with trim0 to trim2), the pair went to L=0.25 W=40 so its gm
   follows the tail, and the tail was set so that ff stays at or below 0.77 on every code
   with the real output buffer and detector on the tank. The corner spread of about 1.5
   remains, so ss runs at 0.43 to 0.51 and tt at 0.59 to 0.63 (table below). ss still
   meets hrr4, hrr6 and out_swing in ``clk_hrr_tb.spice``. C1 went to 23.2 µm to keep code
   0 at 4.41 GHz at tt, and the even-harmonic resistor to L=0.93 (125 Ω) to hold the tail
   drain at ss. The loop gain figures of ``ilfm_trim.spice`` take gm at code 0 only, so
   they now read low on codes 1 to 7, and ``ilo_gain_tb.spice`` is the figure to use.

Odd harmonics at clk_out
   The square-wave injection leaves the 800 MHz and 2.4 GHz lines only about 20 dB under
   the fifth on the ILO tank, and the resistive pre-amplifiers passed 800 MHz 6.8 dB and
   2.4 GHz 3.7 dB better than 4 GHz. At tt the 800 MHz line stood 16.2 dB and the 2.4 GHz
   line 19.5 dB under the fifth at clk_out (``clk_hrr_tb.spice``, 800 MHz input, before the
   change). The first loop's transistor run had shown 22 and 24 dB. Both
   pre-amplifiers now have a tuned load: a 9 nH coil outside the cell (``coil_pre``, on the
   new outbuf ports tune1 and tune2), a MIM across it and a 2.35 kΩ resistor that holds the
   loaded Q near 5, so the gain moves only about 2 dB over the corners and the 3.90 to
   4.10 GHz range. Each tail went from 0.6 to 0.9 mA to make up the gain at ss. Every
   other harmonic is now at least 39.5 dB under the fifth at clk_out at every corner, and
   the swing at ss is 536 mVppd (table below). The current of the multiplier, detector and
   output buffer together is 8.05 mA at tt, close to the 8.2 mA that the old 1.8 mA ILO
   tail and resistive pre-amplifiers would draw, so the 25.4 mW of the first loop should
   barely move. ``loop_x5`` has not been rerun on this design.

Output buffer fed back into the pre-generator
   With the real output buffer on the tank, the ILO loop gain at ff read about 0.90 on
   every code instead of 0.77 with plain capacitive loads (``ilo_gain_tb.spice``, ff,
   mismatch off, loop gain only). In x5 mode the idle fallback pair
   still coupled the output swing through its gate-drain capacitance onto oscp and oscn,
   which also drive the pre-generator, so the pre-generator closed a second loop around the
   tank. The first output buffer had the same path. The fallback pair now has cascodes that
   are off in x5 mode, and the loop gain with the real loads is back to 0.74 to 0.77 at ff
   without mismatch.

False operating point after a transient
   In the first version of ``ilo_gain_tb.spice`` the op of each code followed the previous
   code's transient, and on four codes at ff it settled with the tank nodes 0.8 to 1.2 V
   above vdd and one ILO device off, which read as a loop gain near 0.38. The deck now
   resets the circuit before each code. It also takes the real part of the tank admittance
   at the peak, so that a tank with negative net conductance reads above 1 instead of
   aliasing to a low figure.

The repaired multiplier gives these figures on the schematic. The loop gain comes from
``ilo_gain_tb.spice`` with the real iref, detector and output buffer on the tank. The
mismatch sample is the header's seed 1, and the column without mismatch is the same deck
with mismatch off and a short transient (loop gain only). The idle amplitude is taken 20 ns
after the drive stops. The harmonic
figures come from ``clk_hrr_tb.spice`` (mismatch off, 15 mV of drive offset), worst of
780, 800 and 820 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain, no mismatch
     - Loop gain, mismatch
     - Idle, mismatch (mV)
     - clk_out, other harmonics under the fifth (dB)
     - Swing (mVppd)
     - Tank hrr4 / hrr6 (dB)
   * - tt
     - 0.59 to 0.63
     - not run
     - not run
     - 46.3
     - 1028
     - 36.5 / 37.6
   * - ss
     - 0.43 to 0.51
     - 0.41 to 0.48
     - below 0.001
     - 39.5
     - 536
     - 32.1 / 35.9
   * - ff
     - 0.74 to 0.77
     - 0.67 to 0.71
     - 0.006
     - 45.1
     - 1115
     - 39.7 / 38.4

Logic in the transistor run
---------------------------

Logic outputs low at the operating point
   In the first co-simulated deck every code and enable read 0 V at the operating point,
   because d_cosim holds its outputs at 0 until the first time step. The loop started with the
   bias and divider off, fb stayed high for 20 ns and lock_wide was set from the start. An
   output that starts high now leaves the wrapper (``tb/sopquint_cosim.sv``) inverted and
   passes an XSPICE inverter before its bridge, so the operating point has the preset codes
   and no output moves at the start.

PLL repairs after the first loop
--------------------------------

Supply pushing through the varactor bias
   The varactor gates were biased at 0.61·vdd by a divider behind a 9 MHz pole, so supply
   noise reached the varactors faster than the loop can correct it. A 50 mV step on the
   oscillator supply moved the frequency by −14.5 MHz/V, read 80 ns after the step
   (``vco_push_tb.spice``, tt). The divider is now 141 and 223 µm of res_high_po with 20 pF,
   a pole near 65 kHz, and the same step gives −4.7 MHz/V, which is left from the tank's
   own junctions. The divider is no longer switched by en, because it needs about 15 µs to
   settle and band search starts 1 µs after enable, so it draws 5 µA with the oscillator off.

Wire loads inside the oscillator and divider
   Only the nets between blocks carried wire loads. The vco (tank bus, varactor, bank and tail
   nodes) and the CML latch of div8 now carry estimated capacitors at 0.1 fF/µm of route,
   marked lvs_ignore so that a later extraction replaces them. The oscillator moved from
   790.5 to 789.6 MHz on band 8 (``vco_tb.spice``, tt).

Pump reference checked at the hot end only
   ``iref_tempco.spice`` swept 27 and 125 °C, but the range starts at −40 °C. It now sweeps
   −40 °C too and reports the larger change: Icp·R1 moves −0.39 % at −40 °C and +0.62 % at
   125 °C (tt), against −21 % and +29 % for the constant-gm leg.

2f0 on vtune (open)
   vtune carries 92 to 97 mVpp at 1.6 GHz and vctrl 13 to 14 mVpp (``vtune_ripple_tb.spice``,
   tt, band 7). With linear 1.5 pF capacitors in place of the varactors the line drops to
   7.6 mVpp, so it comes from the varactors' C–V curvature, not from the tank or the tail.
   The 2f0 charge into the tuning node is half the square of the tank swing times the
   derivative of the tank capacitance with vtune, and that derivative is what sets Kvco, so no
   arrangement of the varactors removes it while keeping the tuning gain. At tt (28.6 MHz/V,
   0.82 V tank peak) this predicts 0.8 mA at 1.6 GHz, which gives the measured 92 mVpp in
   about 1.7 pF. 6 mVpp would need about 26 pF on vtune, and every picofarad there below
   2 MHz costs loop margin. These were tried on the same bench and all miss the own row
   ``vtune_2f0`` (6 mVpp): a 2f0 trap in the tail (88 to 91 mVpp), a 1 or 2 nH choke in the
   centre tap (108 and 129 mVpp), a common-mode trap across the tank (73 mVpp, and the tank
   3.7 % low), and a parallel LC between the filter and the varactors (51 to 236 mVpp,
   because it resonates with the varactors' own capacitance).

Re-solved filter and pump rang in the settling run
   The first filter (R1 18 kΩ, C1 56 pF, 150 to 375 µA) assumed 1 pF of varactor on vtune and
   leaves 54° at tt. A re-solved set was drawn and simulated: R1 7.5 kΩ, C1 134 pF, and a pump
   of 30 µA fingers, 411 µA to 1.2 mA in eight steps on icp[2:0]. With the old switches the
   UP side fell to 832 µA at vctrl 1.3 V at ss on code 7 (29 % mismatch), so the steering
   and dump switches and the detector's output drivers went to three times their width,
   after which the mismatch was at most 2.4 % over 0.4 to 1.3 V on every code
   (``cp_match_tb.spice``). The wider drivers put UP and UPB 42 ps apart, and the pump's
   charge rose by 1.9 fC for each picosecond of skew near zero, three times Icp. The settling
   run at tt (band 7, 28.6 MHz/V) then rang at ±25 % of the step for all 300 cycles on code 1
   (527 µA). Pre-drivers at twice the width brought the slope to 1.75 times Icp, but the run
   still rang at ±30 % with a period of about 14 cycles, while on code 0 (411 µA) it settled
   with a 1.03 % tail and a −50.5 ps offset. A linear model gives 66° at code 1, and 56° with
   the pump gain at 1.75 times Icp, so the ringing is not a plain lack of margin and its
   cause is not found. The set also cost +43 fC a cycle of static charge and a reset pulse of
   314 to 336 ps at tt. The first-cut filter and pump stay in the design, and the margin and
   peaking rows stay open until the cause is known.

Dump follower slewed after a large step
   The ringing above was not a lack of margin. A copy of the settling deck that also wrote the
   pump's inner nodes (tt, code 1, 527 µA) showed dump swinging from 0.19 to 1.67 V while
   vctrl settled near 0.88 V. During a phase error one source is steered to dump for the
   whole error, so the dump follower must carry Icp times the error over the period, about
   26 µA for a 500 ps error on code 1, and one cp_ota has a tail of about 15 µA. Once dump
   had run away, the source and sink nodes (an estimated 0.6 pF each with 42 fingers) shared
   their charge with vctrl at every switch-over across up to 0.8 V, and that kept the loop
   ringing.
   Before the step the same run was quiet, because a locked loop leaves little current on
   dump. With four followers in parallel the same deck settles at tt (dump within 0.53 to
   0.94 V during the step), but at ss (code 3) dump still ran from 0.21 to 1.49 V and the
   loop rang at ±45 % for about 100 cycles before it settled. Eight followers and 6 pF on
   dump (three times the first MIM) keep dump within 0.39 to 0.79 V at ss, and the ringing
   is gone (copies of the settling deck to 1.3 µs, by hand).

Replica switches sized for the wrong finger count
   With 30 µA fingers the replica's switches (W=1.5 and 0.5) matched the main switches at
   about 32 fingers, so the low codes had more drop in the replica than in the pump, and UP/DN
   mismatch reached 2.41 % at ss on code 0 over 0.4 to 1.3 V (``cp_match_tb.spice``). Sized
   for code 2 (W=2.7 and 1), the mismatch is at most 0.84 % at ss, 0.40 % at tt and 0.45 % at
   ff on every code.

Detector gain near zero skew
   A sweep of the input skew from −100 to +300 ps (tt, code 1 of the 42-finger pump with one
   dump follower, a throwaway deck like ``pfd_cp_tb.spice`` with the real iref and lpf) gave a
   charge slope of 0.80 fC/ps near zero, 1.5 times Icp. On the final pump (``pfd_cp_tb.spice``
   at tt, code 2, 531 µA) the slope was 0.70 fC/ps within ±20 ps of zero, 1.3 times Icp, the
   pump delivered +28.7 fC at zero skew, the reset pulses were 314.7 ps (UP) and 335.9 ps (DN),
   and UPB lagged UP by 21.2 ps. The loop rested at −54.4 ps at tt, and at ff the model's step
   and the transistor loop's were 20.4 % apart, with the model taking Icp from DC currents.

   Most of the excess was in the detector. The difference of the two pulse widths grew
   1.4 ps for each picosecond of skew near zero, because the late pulse narrowed by 12 ps over
   the first 20 ps of skew while the early one followed the skew. The 2 µm stacks pulled yu
   and yd down slowly against their load (the NOR, the window NAND and both output paths), and
   the NOR tripped about 116 ps after the inputs when both edges came together, but 104 ps
   after the late edge at 50 ps of skew, when the early node was already low. The reset came
   sooner for both flip-flops, but the early one then took 14 ps longer to recover than at
   zero skew, so only the late pulse lost the time. We did not trace that slower recovery
   further. Sharper edges on yu and yd take most of it away. About half of the static charge
   came from UPB's first inverter (4/2 against a 12/6 driver), which let UPB lag UP by about
   20 ps. We take it that in that gap the source, steered nowhere, charged its own node and
   then emptied it into vctrl.

   Each step below was a copy of ``pfd_cp_tb.spice`` with only the shifts 0 and ±20 ps (and
   ±50 ps for the first three), run by hand at tt. The width slope is the change of the UP
   less the DN pulse width per picosecond of skew, and the charge slope is per picosecond
   against 0.531 fC/ps (Icp at code 2).

   .. list-table::
      :header-rows: 1

      * - Step
        - Reset, UP / DN (ps)
        - Width slope
        - Charge slope (times Icp)
        - Charge at zero skew (fC)
      * - first detector
        - 314.7 / 335.9
        - 1.37
        - 1.30
        - +28.7
      * - 6 µm NMOS stacks (MN2, MN3, MN5, MN6)
        - 415.8 / 406.0
        - 1.19
        - 1.11
        - +43.9
      * - and 6 µm pull-ups on yu and yd, 3 µm reset pull-downs on xu and xd
        - 219.0 / 226.2
        - 1.10
        - 0.99
        - +18.4
      * - and 6/3 first inverters for UPB and DNB
        - 225.5 / 232.3
        - 1.10
        - 0.97
        - +9.4
      * - and 4 pF on the sink gate (vbn)
        - 225.5 / 232.3
        - 1.10
        - 1.06
        - +9.0
      * - and 6 µm PMOS stacks (MP1, MP2, MP4, MP5), adopted
        - 274.1 / 278.0
        - 1.04
        - 0.99
        - +11.7

   The larger NMOS stacks alone loaded xu and xd, so the 1 µm reset pull-downs took longer and
   the reset pulse grew to 416 ps. The pull-ups and the 3 µm pull-downs brought it back. With
   the 6/3 inverters UPB falls within 0.5 ps of UP. An 8/4 inverter gave +3.8 fC at zero skew
   but put UPB 11 ps ahead of UP, so we kept the edges aligned and left a static offset of
   about −22 ps to the loop. The 4 pF on vbn raised the pump's charge per picosecond of width
   difference from 0.89 to 0.96 times Icp, which we read as the sink gate following the DN
   edges through the sinks' gate-drain capacitance. The PMOS stacks bring the reset back
   near 275 ps and the width slope to 1.04.

   ``make bench BLOCK=pfd_cp`` on the repaired cells gives the figures below, against the
   pump's DC current at code 2 from ``cp_match_tb.spice`` at the same corner (531, 505 and
   557 µA, and 505 µA at ss_rc_low). The slope is taken across ±20 and ±500 ps, and the two
   500 ps figures are the charge at +500 or −500 ps less that at zero, over 500 ps. UP/DN
   match stays within 0.40, 0.86 and 0.44 % at tt, ss and ff (``cp_match_tb.spice``), and
   ``pfd_lock_tb.spice`` flags the 2 ns pulses and passes the 0.5 ns ones at tt, ss, ff and
   ss_rc_low.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
        - ss_rc_low
      * - slope within ±20 ps, times Icp
        - 0.99
        - 0.99
        - 0.90
        - 1.02
      * - slope within ±500 ps, times Icp
        - 0.98
        - 0.97
        - 0.96
        - 1.01
      * - 0 to +500 ps (fb late), times Icp
        - 0.89
        - 0.87
        - 0.89
        - 0.89
      * - 0 to −500 ps (fb early), times Icp
        - 1.07
        - 1.07
        - 1.03
        - 1.12
      * - charge at zero skew (fC)
        - +11.7
        - +11.0
        - +12.4
        - +11.3
      * - skew of zero charge (ps)
        - −22.3
        - −21.8
        - −24.7
        - −21.9
      * - reset pulse, UP / DN (ps)
        - 274 / 278
        - 332 / 343
        - 212 / 220
        - 332 / 343
      * - lock_wide from (ps)
        - 1000
        - 1600
        - 800
        - 1000
      * - pfd and cp supply (µA)
        - 89, 866
        - 87, 824
        - 92, 909
        - 87, 823

   At ff the detector's width slope is still 1.04, but the pump gives only 0.87 of Icp for
   each picosecond of width difference, against 0.96 at tt. With vctrl held (10 nF in place of
   C2 in a copy of the deck, shifts 0 and ±20 ps) the pump gives 1.00 and 1.03 of Icp a
   picosecond of width difference at ff and tt, and the detector and pump 1.03 and 1.06 times
   Icp. So the shortfall comes with the swing of vctrl on C2 during each pulse, which is
   largest at ff (C2 0.28 pF, 557 µA). We take it to be the switched node of the source or
   sink following vctrl during the pulse and then emptying into dump, but have not shown
   that. The model bench reads its detector with vctrl held at 0.85 V, so it sees the held
   figure and not the one on the filter. The 500 ps figures differ by side because vctrl leaves the pump's compliance on 0.3 pF during a
   long pulse. With fb early (the loop bench's step) the pump gives more than Icp·t.

   ``signoff sim`` of ``loop_x5`` at ff on the repaired cells gives ``step_error_pct``
   16.25 % against 20.44 % before, locked = 1, a transistor offset of −37.4 ps (−63.3 before),
   a settling offset of −29.0 ps (−63.1), a transistor tail of 11.1 %, a pre-step spread of
   1.6 ps, a C1 drift of −0.87 mV and 31.1 mW. The transistor run is still slower than the
   model, and the largest difference falls 11 cycles after the step. The settling run, with
   the transistor detector, pump and filter around the fitted oscillator, stays within 2.1 %
   of the step of the model for eight cycles and then falls behind it, by up to 9.8 % at
   cycle 13, when the error is 50 to 150 ps. The whole deck falls behind the settling run
   from the second cycle, by up to 12.3 % at cycle 6. So what is left comes in about equal
   parts from the oscillator and divider against their fitted behaviour, while the error is
   large, and from the detector, pump and filter against the model's, as it falls through
   150 to 50 ps.

   At ss the same bench gives 9.29 % against 7.61 % before, locked = 1, a transistor offset
   of −34.6 ps (−40.5 before), a settling offset of −24.2 ps (−42.2), a transistor tail of
   8.0 % (4.9 %), a pre-step spread of 1.5 ps, a C1 drift of −0.35 mV and 23.4 mW. There the
   settling and transistor runs overshoot more than the model, to 12.5 and 12.9 % of the step
   against 6.8 %, and the settling run is up to 12.4 % from the model 21 cycles after the
   step.

Wire loads in the detector and pump
   The detector's flip-flop, NOR and driver nodes and the pump's source and sink straps, gate
   lines, segment gates and dump route now carry estimated capacitors at 0.1 fF/µm of route,
   each with its route length beside it and marked lvs_ignore, as in the vco and div8. They
   came with the re-solved set and are in every run below.

Filter and pump attempts
   Each set was run in the model bench (``model``, linear loop with the measured parameters,
   worst usable band) and in the settling deck of ``loop_x5`` (transistor pfd, cp, iref and
   lpf around the fitted oscillator, 500 ps step, 300 cycles, run by hand at the preset band
   and code). Figures are from the schematic.

   .. list-table::
      :header-rows: 1

      * - Set
        - Model bench, tt / ss / ff
        - Settling run
      * - R1 18 kΩ, C1 56 pF, 150 to 375 µA in four steps
        - 57.9° / 56.1° / 56.8°, 0.76 / 0.77 / 1.24 dB, 1.72 / 1.76 / 1.54 MHz
        - tt code 1: settled, tail 0.78 %, offset −28.0 ps
      * - R1 7.5 kΩ, C1 134 pF, 411 µA to 1.26 mA in eight steps, one dump follower
        - not run
        - tt code 1 (527 µA): rings at ±30 %, tail 29.6 %, offset −50.3 ps
      * - R1 7.5 kΩ, C1 134 pF, 360 µA to 1 mA in eight steps, four dump followers
        - 67.4° / 68.0° / 64.5°, 0.58 / 0.45 / 0.90 dB, 2.21 / 2.10 / 1.76 MHz
        - tt code 2: settled, tail 0.83 %, offset −53.1 ps. ss code 3: settled, tail 1.07 %,
          offset −42.8 ps, after ±45 % ringing for about 100 cycles
      * - as above, eight dump followers and 6 pF on dump
        - 67.4° / 68.0° / 64.5°, 0.58 / 0.45 / 0.90 dB, 2.21 / 2.10 / 1.76 MHz
        - tt code 2 (the settling run of ``loop_x5``): settled, tail 0.88 %, offset −54.4 ps.
          ss code 3: settled, tail 1.03 %, offset −42.9 ps. ff code 4: settled, tail 1.13 %,
          offset −63.2 ps

   The model bench's figures are the worst usable band at each corner. At ff it reads about
   13.4 MHz/V on every usable band (see ``model_band_gain`` in the pending list) and puts them
   all on code 7, the top of the table, while the loop bench's fit reads 20.8 MHz/V and puts
   band 11 on code 4.

   The whole ``loop_x5`` bench at tt on the final set gives locked = 1: the transistor run
   counts right, corrects with the right sign and holds (offset −29.5 ps, tail 5.5 %), the
   settling run settles (tail 0.88 %, offset −54.4 ps), and power is 26.4 mW. It took
   74 CPU-minutes on a loaded machine, 55 of them in the transistor run.

Loop bench repairs, first attempt
---------------------------------

The loop bench was rebuilt once to measure its settling-run parameters at the corner and to
start the transistor run from the resting state. That version is not in the design yet,
because of the case below and its run time, and the findings it gave are kept here.

Settling run fitted with a vtune load from another corner
   The behavioural oscillator carries 1.74, 1.17 and 1.95 pF on vtune, a table measured only at
   tt on band 8, and has no divider delay. Stepping vtune by 30 mV in the fit runs and
   measuring the charge it takes gave 1.69 pF at 0.70 V and 1.28 pF at 1.00 V at tt, a mean of
   1.48 pF. The divider delay traced from the tank through the buffer, the CML stage, the
   converter and both CMOS stages is 1.22 ns at tt. No varactor lag was resolved (under
   0.05 ns), because each varactor is tiny against its 4.05 pF coupling capacitor.

vtune sampled at one tank phase read the wrong step
   Sampled at each rising tank crossing, vtune rose by 26.2 mV for a 30 mV step, because the
   shape of its 94 mVpp ripple at 2f0 moves with vtune. Means over whole oscillator cycles
   give 29.9 mV.

Start-up kick on vctrl (open)
   Started at the resting offset of the settling run (−27.9 ps at its first cycle against
   −27.5 ps), the transistor run still sees vctrl climb from 0.851 to 0.878 V before and at
   the first reference edge, and the loop rings through the ten pre-step cycles (−28 to −55
   to −21 ps). With bounds of 10 ps on the pre-step spread and 1 mV on the vctrl drift, the
   run reads locked = 0 at tt (spread 33.8 ps, drift −4.8 mV), although count_ok, sign_ok and
   held are 1 and the settling run settles (0.81 % of the step). lock_wide is high from 1 ns
   on in the first alignment run, so the detector holds UP or DN from the start despite the
   ``.ic`` on its flip-flops, while the pump current is still building up. That run also took
   57 CPU-minutes at tt on a loaded machine, over its aim of 22.

Start-up kick traced, and a held start (open)
   A 15 ns run with no reference edge showed vctrl rising by 15 mV at 3 to 7 ns with UP and
   DN idle, while the tank amplitude built up: the varactors and their bias network push
   charge into vtune as the swing grows, and the ``.ic`` on the detector starts both
   flip-flops active, which adds about 4 mV. A second attempt held vctrl at its resting level
   through a bench switch for the first 65 ns, set that level and the reference phase from
   three held runs of the whole deck, and opened the hold 2 ns after the last aligned edge.
   The kick went (pre-step spread 8.6 ps at tt in x5 mode and 5.6 ps at ss in fallback), and
   the model's step response agreed with the transistor run to 7.25 % of the step at tt, but
   vctrl still drifted by −2.76 mV over the ten pre-step cycles at tt (bound 1 mV), so that
   run read locked = 0, and the bench took 63 CPU-minutes at tt and 52 at ss, more than the
   bench it would replace. It stays outside the sign-off benches until the drift is found
   and the transistor run is shortened.

Alignment held by the deck's structure alone
   The transistor run placed its reference on fb edges found by short runs of the same deck.
   That held only while both decks had the same control block. A copy of the tt transistor deck
   without its progress breakpoints started the divider in another state (first fb edges at
   2.78 and 12.26 ns against 7.14 and 17.17 ns), so the reference met fb 4.4 ns late and vctrl
   fell by 0.6 V. In the sign-off runs the first cycles were far from lock too. Sampled halfway
   through each cycle, vctrl fell by 31 mV at tt in x5 mode and by 0.9 V at ff in fallback
   before the preamble brought the loop back, which the 20 cycles of preamble hid. The bench
   now holds vctrl through a bench switch until the tank has built up, takes the fb edges from
   a held run of the same deck, and stops when the transistor run's fb edges before the
   release differ from the held run's by more than 20 ps.

Fit level off in the whole deck
   The fit runs drive vtune through 2 kΩ from a source, and their 800 MHz level was 7.9 mV low
   for the whole deck at tt in x5 mode (0.8817 V, and the held run's fb period was 10.0028 ns
   there). The bench corrects the level from one held run through the fitted gain and checks
   it with a second (0.8896 V, 9.999 ns).

vctrl carries each pump pulse
   C2 is 0.3 pF, so a pump pulse of 500 µA for 50 ps lifts vctrl by about 80 mV, and it decays
   through R1 in about 2 ns. vctrl sampled on the reference edges gave drifts of 1 to 4 mV over
   the ten pre-step cycles that were mostly the pulse's tail. The drift is now read on C1's node
   (``xlpf.nc1``), which carries no pulse.

Model step against a straight-line oscillator gain
   The first runs of the model's step gave ``step_error_pct`` 12.6 % at tt and 17.7 % at ss in
   x5 mode, with the transistor run slower than the model at tt and faster at ss (it overshot
   to +40 ps where the model had not reached zero). The fit had read the gain as a straight
   line from 0.70 to 1.00 V, but the held runs' two levels gave the slope at the loop's own
   level: 32.6 MHz/V at ss against the fitted 24.5, and 25.4 against 20.9 at ff. The fit runs
   now sit 0.05 V either side of the level where the held runs found 800 MHz at each corner.

Level tolerance left a drift before the step
   With the held level within 0.02 % of the reference period, ``loop_x5`` at ff read a drift
   of −1.29 mV on C1's node over the ten pre-step cycles, so ``locked`` was 0 although every
   other figure held (the level was 0.0135 % off, about 4 mV). The held runs now read the
   period over the last two of five fb cycles, correct the level with the whole deck's own
   secant after the first run, and stop at 0.003 %. With that, the drift at ff read −0.98 mV in
   x5 mode and −0.88 mV in fallback (``signoff sim`` runs of commit 818c5dd), inside the bound
   by little, and negative at every corner (−0.38 mV at tt, −0.26 mV at ss in x5 mode). Its
   cause is not traced further.

Loop bench run time
   At tt in x5 mode an 80 ns piece of the transistor run took 174 s with 5 ps steps and 115 s
   with 10 ps, with fb edges 1.4 ps apart a cycle (the 10 ps run's oscillator is 0.014 %
   slower, which the loop takes up as 4 mV of vctrl). KLU gave 167 and 121 s, reltol 1e-3 182 s,
   gear 10 ps and trtol 20 with 20 ps steps no better figures, and 20 ps steps alone took
   longer than 10 ps (160 s, more rejected steps). Both modes now run at 10 ps. The settling
   run's steps are set by the detector's and pump's edges: 200 ps between them gave 59141 time
   points against 94309 at 50 ps, the resting offset 0.8 ps apart and the step response within
   2.7 ps; 1 ns gave a response with 30 ps of numerical noise. A whole ``loop_x5`` bench at tt
   then took about 2150 CPU-s on a shared machine at a load of 9 to 10 (fit 149, settling 450,
   held runs 227, transistor run 1314), against about 3670 in the CI run of commit 0f31851.

KLU did not pay
   With ``.option klu`` the first alignment run at tt was no faster, and the divider's first
   fb edges moved (5.92 and 16.01 ns against 10.92 ns), because the divider has no reset and
   its power-up state follows the numerics. The benches keep the default solver.
Model bench
-----------

Loop gain judged at vmid and not where the loop locks
   The band search counts each band with vctrl held at vmid, so the loop locks up to about
   half a band step and one count away from it. The bench took each band's gain over
   vmid ± 0.15 V and gave at most 0.89 dB of peaking. The varactors' curve is steepest at
   about 0.61·vdd − 0.23 V − 1.75 mV/K, and flat a few hundred millivolts either side, while
   vmid was 0.465 of vdd. At the lock points that the search and vwin's steps can leave
   (``lockpoints.py``), ff locked band 12 at 0.599 V on 7.7 MHz/V with 1.61 dB, and fast_hot
   (ff, 1.89 V, 125 °C) locked band 13 at 1.269 V on 2.6 MHz/V with 3.00 dB and 54.1°
   (schematic, commit 39d39a3). The bench now judges the lock points, and the filter's vmid
   generator follows the steepest point with a pfet diode under RT, within 46 mV from 1.71 to
   1.89 V and −40 to 125 °C. A pnp junction under the same resistors was tried first and
   left 58 mV, because a passive network with one junction follows at most 0.19 of the
   supply. With the standard hold switches the cold precharge took 891 ns at ss and 1.71 V,
   so they are lvt now. The loop then gave 0.70, 0.67 and 0.99 dB at tt, ss and ff, 0.58 dB
   at slow_cold and 0.92 dB at fast_hot (commit 1b3ad79). The bandwidth still reads 1.22 MHz
   at ss where the gain is 17 MHz/V, and that row is listed. A whole calibration on
   transistors with the new filter (``make calibrate CORNER=tt MODE=fallback``, design of
   commit 6797403) held vctrl within 13 mV and C1 within 0.4 mV of the new vmid, read the
   model's bands with counts within one, and locked at 11.723 µs against its 11.725 µs.

2f0 line on vctrl in hold at the new vmid
   With vmid at the steepest vtune, band_count read hold_vctrl 5.58 mV at ff against its
   5 mV (4.56 mV before), nearly all of it the 2f0 line, because the varactors push more 2f0
   current there and the lvt pMOS switch at L=0.35 conducts less than the standard one did.
   The switch's nMOS is now 20 µm wide, and the bench reads 3.51, 1.87 and 4.62 mV at tt, ss
   and ff (``signoff sim``, schematic, commit 65849af).

Varactor bias doublet left out of the step fit
   The step run fitted one pole to the first 40 ns after a vtune step, and at tt gave 0.49 kΩ
   and 13.3 pF behind 1.47 pF of varactor. The drawn network has a second stage behind the
   bias resistors, the divider to vbias (R4 and R5) with its 20 pF MIM. An AC sweep of vtune
   with the oscillator off now gives the gate node 8.2 pF and 1.72 kΩ, and the divider 86 kΩ
   and 20.1 pF (fitted within 0.35 % at tt). With the varactors' own 1.78 pF the varactors take
   82.1 % of a step at once, 94.1 % at 57 ns and 99.1 % at 5 µs, a pole at 61.2 kHz against a
   zero at 65.1 kHz. On band 6 at code 2 at tt the stage takes the loop from 67.2° and
   2.24 MHz to 66.1° and 2.09 MHz. The SystemVerilog filter keeps one stage with rvar to ground,
   because the loop bench writes the models' parameters by their loaded names.

Band sweep read the wrong bands
   The first oscillator run stepped the band code every 10 ns in one transient and read
   bands 0, 2, 4 and 8 at the same 871 MHz at tt. Each bank switch node is biased through a
   37 kΩ res_high_po against its 0.31 pF MIM, about 11 ns, so the bank had not switched
   when the frequency was read. The bench now starts every band from its own operating
   point, and the bands fall monotonically from 871 to 729 MHz at tt. Note that a band step
   in the circuit takes about 50 ns to settle, which the band search's 20-cycle wait covers.

AC tank response read from the wrong column
   ngspice's ``wrdata`` names the real and the imaginary column of a complex vector alike,
   so a table reader keyed by name kept the imaginary part. Its magnitude peaks half a
   bandwidth off resonance, and the ILO trim table came out 1 to 3 % high. The bench reads
   AC tables by position (``read_ac``).

Slow start at ss
   With a 1 mV kick the slowest band at ss still grew at 20 ns and gave only two crossings
   in a 4 ns window. The light oscillator deck kicks the tank by 10 mV and reads each
   vtune point over 6 ns.

Oscillator gain read during start-up
   The oscillator's frequency follows its amplitude, which is still growing 12 ns after
   start-up (780 to 793 MHz between 4 and 12 ns on band 7 at tt). The first band runs read
   the low vtune point during that rise and gave 30 to 36 MHz/V at tt. The varactor bias also
   lags a vtune step by several ns at ss, so a reading 2 ns after the step gave 15 to 18 MHz/V
   there. Each band run now reads the low point from 13.5 ns and the high point 8 ns after the
   step.

Oscillator gain read before vtune had settled
   Each band run stepped vtune and read the high point 8 ns later. On the preset band this
   gave 25.2 MHz/V at tt against 28.6 MHz/V from the loop bench's oscillator fit. An 80 ns
   light-oscillator run of band 7 at tt shows why. After a 0.3 V step the frequency is
   801.9 MHz 9 ns later and 802.8 MHz 57 ns later, while the same point held from the
   operating point settles at 803.3 MHz within 16 ns. The fast part is the bias network
   that the step run fits (0.49 kΩ and 13.3 pF, about 7 ns). A slower remainder of about 6 %
   of the step is not in the model. Each vtune point now has its own run with vtune held from
   the start, read from 18 to 25 ns, and a usable band whose frequency still moves by more
   than 0.4 MHz in that window stops the bench. The preset band then reads 28.9, 26.4 and
   21.9 MHz/V at tt, ss and ff (model bench, schematic).

Band runs shared one session
   The 32 band runs ran as transients in one ngspice session, the pattern that gave the
   multiplier bench a wrong start. At tt (hand runs of the bench's deck with signoff's
   start-up file) the first run of the session, band 0 at the low vtune point, matched a run
   alone to every digit, but the second, band 0 at the high point, read 873.44 MHz against
   873.15 MHz alone. Band 7 read 28.91 MHz/V in the session and 28.73 MHz/V alone, band 15
   24.79 against 24.66 MHz/V. With a ``reset`` before each run the session matches the runs
   alone to every digit, and the largest drift in a usable band's read fell from 0.17 to
   0.14 MHz at tt (``model`` in ``signoff sim``). Each band run now follows a reset, which
   adds about a quarter to the deck (44 against 36 CPU-s at tt, run back to back). Note that
   a reset also undoes every ``alter``, so the band code is set again after it.

Larger start kick stopped the oscillator
   To shorten the band runs we tried a start kick of 25 and 50 mV in place of 5 mV on each
   tank node. At ss band 15 then gave only four crossings between 18 and 25 ns. The ``.ic``
   also sets the coil's current through its series loss, so the kick is about ten times larger
   than it looks. A 2 pC current pulse across the tank in place of the larger ``.ic`` did the
   same, with four crossings between 10 and 17 ns. The 5 mV kick and the read from 18 to 25 ns
   stay.

Detector sweeps spent their time in gmin stepping
   Under signoff's start-up file (``ngbehavior=hsa``) every point of a DC sweep of the peak
   detector started dynamic gmin stepping, about 300 iterations a point, and the eight
   sweeps took 60 CPU-s at ff. The mux passes its tap to vth with no DC current, so the bench
   now sweeps once, reads every ladder tap, and takes the tap of each thr code from an
   operating point. The thresholds are the same to every printed digit at ff (6.6 against
   45 CPU-s for the deck run by hand).

Lock flag followed the time step
   With the detector run's maximum step raised from 50 to 200 or 500 ps, the 0.6 ns pulse set
   the lock flag at ff, which it does not at 50 or 100 ps, and at 500 ps the lock window read
   outside its sweep. At 100 ps the flags match those at 50 ps at tt, ss and ff, and the
   offset moves by at most 0.9 %, so the run now takes 100 ps steps. The window pulses also
   follow each other without a quiet cycle between them, because the flag is taken again at
   every pulse. At ff and 50 ps that gave the same offset, reset pulse and window to five
   digits as the run with quiet cycles.

Pushing read across the vtune step
   The step run steps vtune by 25 mV at 25 ns and the supply by 30 mV at 75 ns. The pushing
   was taken against the frequency before the vtune step, so it held the vtune step too. It
   read 17.6, 25.5 and -17.1 MHz/V at tt, ss and ff, where the supply step alone gives -6.1,
   -2.3 and -22.2 MHz/V in the same runs. The pushing testbench gives -4.7 MHz/V at tt (see
   supply pushing through the varactor bias). The bench now reads it against the 15 ns just
   before the supply step.

Multiplier noise filtered out of the budget
   The budget put the ILO tank's flat ``.noise`` level through (ω/ω_p)²/(1+(ω/ω_p)²), which
   is the transfer of a free-running oscillator's phase noise. The tank is held below unity
   gain, so its noise is added at full level inside ω_p, and the budget kept only a small part
   of it. By the budget's own formulas a flat level over 10 kHz to 50 MHz lost a factor of
   3.7, 7.5 and 12.8 in power for a corner of 50, 75 and 100 MHz. The pre-generator term was
   the same ``.noise`` output referred to the input, so that output was counted twice. The
   budget now feeds the transfer the free-running equivalent S·(ω_p/ω)², so the level passes
   whole below ω_p, and it counts the output once, as the ILO term. The model bench still
   writes ``fpg_sphi``, which the budget no longer reads, and its jitter figures in the
   results table predate the fix.

vwin read at its release point
   The model took vwin_low_v from a rising DC sweep, which finds the point where vlow releases,
   about 10 mV above the point where it asserts on falling vctrl. A DC sweep also falls back on
   gmin stepping inside the hysteresis and can land on either branch. On the redrawn
   comparator a falling sweep in 2 mV steps read 0.463 V at tt, the release point, where the
   flag asserts at 0.454 V. The bench now ramps vctrl in a transient, up through vhigh and down
   through vlow at 2 mV/µs, and takes each threshold where its flag asserts. On the earlier
   comparator this gives 0.446 and 1.251 V at tt, against 0.455 and 1.245 V from the sweep.

Sign-off runs
-------------

x5 transistor runs cut at 40 minutes
   In the CI run of commit 89fcbbe the x5 transistor runs at tt and ff stopped at about 700 of
   their 725 ns, because the loop bench gave each ngspice run 40 minutes, and with six loop
   runs side by side the x5 run takes a little more than that. The bench now allows 90 minutes
   a run and 120 minutes a bench.

A run's CPU time read below zero
   ``make check`` failed once in a CI run, because ``blockrun.run_ngspice`` returned
   −6.9e-18 s for a deck that ran in less than the clock's tick: it summed the user and
   system times before and after and took the difference of the sums, which rounding can put
   below zero. Each difference is taken on its own now (in the loop bench too).

Idle amplitude read as a unit slip
   signoff took ``idle_mv`` = 0.011 as a figure printed without its prefix, because a
   well-damped ILO leaves only microvolts 20 ns after the input stops. The ilfm bench now lists
   it under ``as_printed``.

Filter fault judged on the old netlist
   The fault ``c1_decade_small`` patches ``xschem/lpf.sch``, but its first run simulated the
   netlist built before the patch and the peaking stayed at 0.76 dB at tt. The fault now
   rebuilds the netlists (``make netlist``) before its run.

README's first command failed in a fresh clone
   In a fresh clone with an empty HOME, ``make loop CORNER=tt MODE=x5``, ``make bench
   BLOCK=ilfm CORNER=ff`` and ``make budget CORNER=tt`` stopped within seconds because
   ``build/netlist/lvs/ilfm.spice`` was missing. signoff needs the drawn core's GDS, LVS
   netlist and extraction before any bench of a configuration that lists it, and only
   ``make test`` built them, so CI never took the path a new user takes. The three targets now
   depend on the core's extraction, which runs ``make layout-gds`` when it is missing or
   stale, and ``.ci/run`` runs ``make loop CORNER=tt MODE=x5`` before ``make test``.

Spur bench
----------

fb edge stepped over in the spur loop
   The fb edge comes from a behavioural source and leads the reference edge by 25 to 65 ps
   at rest, so no breakpoint fell on it. With a 200 ps maximum step one step spanned most fb
   edges (120 to 200 ps across the 10 to 90 % rise, loop deck of sample 1 at tt), and the
   detector saw an edge whose timing depended on where that step fell. The phase error then
   jumped between −56 and −101 ps from cycle to cycle, where the same deck with breakpoints
   settles smoothly to −79 ps. The reference source now holds flat points 100 and 200 ps
   ahead of each edge. The longest step across an fb edge is then 44 to 51 ps, and the bench
   stops when one in the window is longer than 60 ps. With breakpoints (then four, 100 to
   400 ps ahead) and a 1 ns maximum step, the 35-cycle bench read −80.35, −84.20 and
   −82.14 dBc on samples 1, 3 and 6 at tt, against −79.82, −84.66 and −81.63 dBc before.

Device bypass upset the first cycle
   ``.option bypass=1`` took about a quarter off the loop deck's load time, but in sample 7 at
   tt the first reference cycle lifted vtune by 100 mV. The loop swung to +114 ps and read
   −61.5 dBc, where the same deck without bypass reads −82.6 dBc. The loop deck runs without
   bypass.

Oscillator operating points at ff
   At ff the kicked operating point of every oscillator transient failed dynamic and true gmin
   stepping in some samples before source stepping found it, about 3000 iterations each
   (sample 6). The oscillator session now goes to source stepping at once, which finds the
   same solution (gain within 5 ppm) in about 400 iterations and halves the iterations of
   the gain runs in that sample. The loop deck keeps gmin stepping, which is faster there.

Oscillator session hung at ff after the varactor bias precharge
   In the CI runs of commits d29303d and 9bf18d3 the spur bench's oscillator session at ff
   timed out after 10 minutes in one mismatch sample (1, then 6). With the precharge in the
   oscillator, source stepping failed on the band 15 and band 11 operating points, and the
   transient operating point that followed never ended. The session took its nodesets from
   band 0's operating point, and without them every point converged (sample 6 in batch with
   signoff's start-up file, then all eight samples at ff and at tt and ss through
   ``signoff sim``, 108 CPU-s for the eight at ff). The session now runs without nodesets,
   and the gain moved by at most 0.05 % in the samples compared.

Gain runs start from different states (open)
   The first transient of an ngspice session starts with the coil carrying the current that
   the 0.4 V kick forces through its series loss, about 130 mA, so the tank starts at 3.3 V
   differential. A later transient in the same session starts from about 0.4 V and grows.
   The 0.7 V gain run therefore decays onto its amplitude while the 1.0 V run grows onto it,
   and both still move at 18 ns. Read from 10 to 18 ns this gives 27.27 MHz/V (tt, sample 1),
   against 24.75 MHz/V with a reset before each run and 26.95 MHz/V with a 50 mV kick and a
   reset before each, while the two frequencies approach about 27.0 MHz/V. The bench keeps
   the order of its earlier decks, with a reset between the band runs and the gain runs,
   which reproduces 27.2726 MHz/V, so ref_spur stays comparable with earlier runs. The kick
   is still 0.2 V, where the other decks use 1 mV.
   The reading depends on the start far more at ss and ff. With a 50 mV kick, a reset before
   each run and a 6 to 12 ns window, the gain reads 26.6, 24.0 and 19.6 MHz/V at tt, ss and
   ff (samples 1, 1 and 6), against 27.3, 19.0 and 26.7 MHz/V from the bench, and the vtune
   for 800 MHz moves by up to 0.11 V. The spur figure follows the gain as 20·log10, so this
   is an uncertainty of 2 to 3 dB at ss and ff.

Spur read before the loop settled
   With 8 cycles of settling ahead of the 10 read, sample 8 at ss read −84.23 dBc, against
   −89.30 dBc over cycles 15 to 35 of a 35-cycle run of the same deck, because its phase error
   still moved by about 1 ps a cycle. With 10 cycles of settling it reads −87.03 dBc, and
   sample 1, the worst at ss, reads −85.27 dBc against −85.55 dBc.

Spur read from a zero-phase start
   The loop deck started with the phase error at zero and every filter node at the vtune for
   800 MHz, while the loop rests 43 to 78 ps early. In 300-cycle runs of that deck (tt, ss and
   ff, sample 1, icp code 4, outside signoff) the approach put 1.2 to 2.1 mV too much on C1,
   which was still 0.05 to 0.25 mV high at the end, so the ten cycles read belonged to a loop
   that was still moving. The bench also ran icp code 1 at every corner, where the logic's
   table gives codes 1 to 3 by band. The deck now takes the code that the table gives the band
   it runs, starts with the phase 60 ps early and holds C1 at the 800 MHz level through a
   bench switch for the first 16 cycles. The switch takes the charge of the pump's own
   start-up, which swings the phase 6 to 18 ps further out in the first two to six cycles.
   The loop then runs free for 4 cycles before the 10 that are read. Over those 10 cycles the
   phase error moved by at most 5.1 ps and C1 by at most 0.2 mV in the runs of the spur
   bench's results (commit c04b3e6), both in ff sample 2. Run on to 70 cycles, that deck
   (commit 1389b04) kept its phase between −55 and −59 ps, wandering by up to 4 ps from one
   10-cycle window to the next, and its spur within 0.7 dB of the figure read. With 10 held cycles and 3 free ones, which sufficed at icp code 4, the slowest samples
   at code 2 still moved by 1.5 ps a cycle at the release. From a zero-phase start with C1
   held, C1 still took 0.15 mV after the release and the phase needed about 30 cycles to come
   within 1 ps of rest (tt, code 4, outside signoff), because the loop's bandwidth is near
   2 MHz.

Phase jumps at the default charge tolerance
   The pump's net charge near rest is a few fC a cycle, below ngspice's default charge
   tolerance of 10 fC. At that default the spur loop's phase error jumped by 1.8 ps in one
   cycle and moved by 3.2 ps peak to peak over the read window (tt, sample 1). The loop deck
   runs at 1 fC, where the window moves by 0.5 ps and the phase rests within 0.6 ps of a run at
   reltol 1e-4.

Loop deck outside signoff rests elsewhere
   The same loop deck, at reltol 1e-4, ended its 23 cycles at −64.6 ps when ngspice ran it
   without signoff's start-up file and at −72.5 ps with it (tt, sample 1). The file sets
   ``ngbehavior=hsa``, and the two runs part in the first reference cycle. Decks that are rerun
   by hand need that file beside them, as ``scripts/run_block.py`` writes it for the block
   testbenches, or their figures do not compare with the bench's.

200 MHz line at clk_out
   The x5 loop run at tt carried ±200 MHz sidebands at clk_out 7 dB above the ±100 MHz ones
   (−64.4 against −71.5 dBc over the eight reference cycles from 117.2 ns, loop_x5 transistor
   run of commit 35691b0). Through a rectangular window the carrier, whose phase still
   drifts there, leaks into both lines and lifts them to about −55 dBc, so clk_out's lines
   are now read with ``spur4g.reference_sidebands``. It takes a Blackman-Harris window over a
   whole number of reference periods and reads the carrier from clk_out's own zero
   crossings. A window whose period swings spread by more than 4 % of their mean is refused.

   The pump's ripple does not make the 200 MHz line. vctrl carries about 1.5 mV at every
   harmonic of 100 MHz in the same run. The filter's last pole, the oscillator's 29.6 MHz/V
   and the multiplier's transfer (11.6 and 6.1 dB at 100 and 200 MHz) carry that to about
   −69 dBc at ±100 MHz and −86 dBc at ±200 MHz.

   ``scripts/sideband_study.py`` runs the analog top as the product has it with vctrl held
   through 10 Ω at the loop's resting 0.890 V (tt preset: band 7, trim 3, icp code 2). The
   divider's enable and the pfd's fb input are brought out, so that one aggressor at a time
   can be left out, and the reference follows fb's edges of a first run by 33 ps, as in the
   loop. clk_out is read over eight reference periods from 30 ns (tt, no mismatch, design of
   commit 61e6d65). Every run is trap integration, with KLU except at reltol 1e-4 and 2 ps,
   and the loop bench's transistor run is the first setting (reltol 1e-3, 10 ps steps):

   ====================================================  ============  ==============  ==============  ==============  =====
   case                                                  reltol, step  ±100 MHz (dBc)  ±200 MHz (dBc)  ±400 MHz (dBc)  CPU-s
   ====================================================  ============  ==============  ==============  ==============  =====
   pump still (reference and the pfd's fb input low)     1e-3, 10 ps   −71.6, −71.6    −75.6, −75.8    −79.6, −80.0    148
   every aggressor                                       1e-3, 10 ps   −73.1, −74.2    −65.7, −65.9    −68.2, −69.2    158
   pump still, reference's edges on a resistor alone     1e-3, 10 ps   −73.1, −74.1    −65.7, −65.9    −68.2, −69.2    155
   every aggressor, reference without corners            1e-3, 10 ps   −71.6, −71.7    −75.7, −75.8    −79.5, −80.1    142
   divider off, pump from sources with fb's edges        1e-3, 10 ps   −72.8, −73.8    −60.1, −60.0    −64.6, −64.8    164
   divider off, pump still                               1e-3, 10 ps   −71.6, −71.6    −75.6, −75.9    −81.4, −82.2    152
   pump still, reference's edges on a resistor alone     1e-4, 10 ps   −68.0, −67.7    −62.6, −62.0    −67.7, −67.1    165
   pump still, reference's edges on a resistor alone     1e-3, 2 ps    −96.6, −98.2    −100.0, −96.9   −91.3, −91.6    666
   pump still                                            1e-3, 2 ps    −116.4, −114.1  −118.8, −118.2  −92.7, −91.1    631
   every aggressor, reference without corners            1e-3, 2 ps    −118.3, −113.0  −119.5, −123.9  −92.6, −91.0    687
   pump still                                            1e-4, 2 ps    −116.5, −114.2  −118.9, −118.2  −92.7, −91.1    783
   every aggressor                                       1e-4, 2 ps    −96.4, −93.7    −107.6, −101.0  −91.6, −91.1    767
   ====================================================  ============  ==============  ==============  ==============  =====

   The 200 MHz line is the simulator's and not the circuit's. A reference source that drives
   only a resistor gives exactly the line of the case with every aggressor, and the same edges
   from a source without corners (a tanh of a sine) take it away. With the divider off and
   the pump run from two PWL sources, twice the corners give a higher line (−60 dBc).
   ngspice takes every corner of a PWL source as a breakpoint, where it cuts the step and
   takes the next one at first order. The reference has corners at both edges, so with 10 ps
   steps clk_out's phase takes a kick every 5 ns. clk_out's period is 116 and 76 fs short at
   0.1 and 5.1 ns after fb's rising edge with 10 ps steps, and within 4 fs of the
   oscillator's own pattern with 2 ps steps. The step sets the error and reltol does not.
   The study's progress stops every 10 ns are breakpoints too. They make the 100 MHz line
   with 10 ps steps (the same −71.6 dBc with the divider off and the pump still, and a 77 fs
   short period at each stop), which falls to −114 dBc with 2 ps steps. The loop
   bench stops every 25 ns for its progress, which can put lines at multiples of 40 MHz,
   200 MHz among them (not run here). With 10 ps steps the oscillator also runs 0.14 to
   0.16 MHz slower (800.093 and 800.109 against 800.248 MHz). fb leads the reference by 17 ps
   in these runs and not by 33 ps, because the pfd's input loads fb there and not in the
   calibration run.

   No circuit is changed. With vctrl held, 2 ps steps and a reference without corners, the
   pump, the divider and the reference together leave −113.0 dBc at ±100 MHz and −119.5 dBc
   at ±200 MHz, as with the pump still. The corners of a PWL reference still add about 20 dB
   to both lines at 2 ps (−93.7 and −101.0 dBc). The pump's ripple through vtune, which these
   runs leave out, sets the ±100 MHz line near −70 dBc (``spur4g_dbc`` at tt, README). The
   loop bench reads no sideband, so its transistor run keeps its 10 ps steps. A line at
   clk_out below about −65 dBc must be read from a run with 2 ps steps and a reference
   without corners. The logic's bridges, which the loop deck holds and these runs do not,
   set breakpoints of their own and were not tried.

Loop bench within CI's time
---------------------------

The loop benches were cut to what the lock rows read: ten counted cycles in lock, the step, and
12 cycles after it in x5 mode (11 in fallback), with the logic waking two clean cycles short of
lock at the release. These are the cases that the cut met, at tt on the schematic.

Divider start state set by the enables
   With the logic started locked in the held runs (clk_out on) and waiting for lock in the
   transistor run (clk_out off), the first fb edges fell at 2.75 and 7.14 ns, half a reference
   period apart, and the bench stopped on its divider check in both modes. The enables at the
   operating point decide the state that the divider's flip-flops start in, so the held runs
   now start the logic exactly as the transistor run does, and their level is found with
   clk_out off.

A larger tank kick does not shorten the hold
   Started at ±0.3 V instead of ±0.5 mV, the tank of the fit deck overshot to 8.8 Vpp and
   reached its amplitude no sooner (within 0.005 % of its frequency from 20 ns on either way),
   so the hold still opens after the first reference edge past 25 ns.

Longer time steps in fallback mode
   With 20 ps allowed in fallback mode, the held runs took 5058 time points over 52 ns against
   5483 at 10 ps in x5 mode, and no less CPU, because the truncation error holds the steps near
   10 ps there too. Both modes run at 10 ps.

Looser tolerance in the settling run
   At reltol 1e-3 with KLU the settling run took 95 against about 120 CPU-s, but its resting
   offset moved from −53.5 to −47.4 ps and its response to the step from cycle to cycle by up
   to 8 % of the step, because its steps reach 200 ps. It stays at 1e-4. The whole-deck runs,
   at 10 ps, moved their fb edges by at most 0.9 ps at 1e-3 and run there.

Model step faster than the transistors at ff
   On the first detector, with code 3 from the icp table at ff, the model's step ran ahead of
   the transistor run by 22.3 % of the step 10 cycles after it. The settling run, which has
   the same behavioural oscillator as the model but the transistor detector and pump, lay
   about half way between, so the pump delivered less charge than its DC current at the
   step's errors (606 against 782 µA at ff, code 3). The model's step now takes the
   least-squares slope of each cycle's charge on its error over the settling run's first 12
   cycles after the step for the step's code, which gave 11.9 % on the same run. With the
   detector and pump repaired too, the CI run of commit 1c75610 gave 6.82, 8.87 and 11.85 % at
   tt, ss and ff.

Settling tail at 150 cycles
   With 150 cycles after the step, the settling run's last 20 cycles lay within 1.81 % of the
   step at tt, against the bound of 2 %. The response overshoots by 4.1 % about 25 cycles after
   the step and decays slowly through the varactor network's doublet. With 200 cycles the
   tail was 1.6 to 1.86 % at tt, ss and ff on the repaired detector, so the run keeps 240.

Bias distribution
-----------------

Enables pulled the shared bias line down
   Every tail mirrored the one 10 µA diode on nbias, which had 2 pF of decoupling, and the
   enables passed nbias onto tail gates through pass gates. When en_out rose, 190 µm² of gate
   (the outbuf x5 tail and both pre-amplifier tails) took its charge from nbias, and en_ilfm
   and each trim step did the same with the ILFM's tails. In the ``bias_events`` bench at tt
   (schematic, first run) nbias fell from 835 to 678 mV, the oscbuf tail lost its current and
   div8 swallowed four oscillator cycles, so one fb period grew by 4959 ps. In the loop this
   would drop lock as soon as the logic asserts it, and the output would be gated again.

   Now nbias drives only unit copies. Each block has its own line (oscbuf ``lb``, div8 ``nb``,
   ILFM ``bias``, outbuf ``gate_x5`` and ``gate_fb``), fed by a W=1 L=0.5 copy on nbias that
   is never switched, a PMOS mirror of 10 or 40 µA, a local diode and its own decoupling. An
   enable stops the PMOS copy with a series switch and pulls its own line low, so it moves
   only that line. The oscbuf line stays on, because its enable already switches the tail at
   its drain. The trim units keep their gates on the ILFM's line and switch at their drains.
   A switched line rises in about 50 ns at tt (80 ns at slow_cold), well inside the trim
   search's first 200 ns dwell. Each block draws 10 µA through its copy when it is off, and
   the copies add about 140 µA in x5 mode (0.25 mW). The fb period now moves by at most
   5.40, 6.75 and 4.36 ps at tt, ss and ff and 17.38 ps at slow_cold, each time in the first
   trim steps, while the ILFM's tails come up and its pre-generator starts to load oscbuf,
   and while the detector's dip below still moves the div8 line.

   The first copies sat 3 to 5 mV below nbias, because the PMOS diode (W=4, L=1) put the
   copy's drain at 0.55 V against 0.83 V on the diode. A W=24 diode with W=25 outputs keeps
   every line within 3 mV of nbias at tt, ss and ff (operating points of the bench's circuit).

Peak detector enable still on nbias (open)
   The peak detector passes nbias to its tails through a pass gate on en_ilfm, and that moves
   nbias by 13.4 mV at tt when the ILFM is enabled, so ``bias_dip`` is not met yet. In a hand
   run of the same deck with the detector's enable held high from the start, nbias moved by
   0.01 mV, the div8 line by 0.16 mV and the oscbuf line by 0.44 mV (its ripple before the
   events is 0.47 mV) through every event, and no fb period by more than 3.04 ps. The
   detector gets its own local line in its own repair.

Multiplier core layout
----------------------

The counts below are from ``signoff extract`` and ``signoff run signoff/sopquint_ilfm.toml
--only drc`` on the layout as it stood at each step.

Pre-generator gates shorted to its tail
   LVS found inp and inn shorted. With a gate contact at one end only, the kit's procedure
   centres the whole device with its poly head, so the diffusion sat 0.155 µm off the cell
   centre. The head bars, drawn for a centred device, crossed the ends of the diffusion and made
   sliver transistors 0.12 to 0.27 µm wide between gates, drains and the tail. Every kit device
   is now drawn in a cell of its own and placed 0.155 µm back.

Bias devices open
   LVS found en and nbias each a gate short and vdd short of four pfet bodies. The gate strap of
   a single-finger device stopped 0.055 µm before its bar, and the bias tracks began at the first
   channel track, short of the nbias and vdd tracks. The strap now runs to the device centre.
   The bias devices later moved to a column right of the tank with their own tracks.

Poly and li spacing between pair groups
   9 poly.2 and 9 li.3 errors in the deck (27 and 18 in Magic) along the pairs' gate ends. Two
   neighbouring two-finger groups of one device each had a head bar, 0.15 µm from the next. One
   bar now runs across neighbouring groups of one device.

Plate risers too near the MIM edge
   61 capm.11 errors in Magic and 7 capm.2b_a in the deck. The right plate risers stood 0.75 µm
   from the right units' MIM and the bias riser 1.02 µm from XCL, against 1.34 µm in Magic's
   rules. The kit's MIM cell puts the capacitor 0.73 µm left of the cell centre, so the two sides
   of the bank have different room. The right risers moved to x = 4.5 and the bias riser to 21.0.

Rail vias beside a tied column
   10 met1.2 errors in Magic and 2 m1.2 in the deck. A rail via stood 0.12 µm from a source
   column tied to the same rail. The rail vias now sit near the ring's end.

Wide metal2 beside the bias line
   3 met2.3b errors in Magic and 1 m2.3ab in the deck. The trim units' drain bands, 3.6 µm tall,
   stood 0.25 µm from the bias line, and metal2 wider than 3 µm needs 0.28. The bands end 0.1 µm
   lower.

Separate wells in the bias column
   nwell.2a and hvi.5 errors between the stacked pfets, 0.9 µm apart where separate wells need
   1.27. Neighbouring pfets now share one well. A bridge as narrow as the smaller ring left
   notches at its sides, so it spans the smaller well's full width.

Column tracks over XCL
   3 capm.11 errors and 1 capm.2b_a. The vdd track started 1.2 µm above XCL's MIM. Every
   track now starts at least 1.55 µm above it.

Mirror outputs drawn with wide fingers
   The first layout drew XM3, XM7 and the trim units with 5 to 10 µm fingers. LVS compares
   summed widths and passed, but ``ilfm_trim`` at tt on the extracted core drew 7.20 mA against
   6.71 mA on the schematic, because the schematic's 1 µm fingers have the higher threshold of
   the W=1 diode XMLD that they mirror. These devices are now rows of 1 µm fingers, the switches
   and XMCM keep the schematic's finger widths too, and the extracted core draws 6.74 mA.

Rows of fingers
   Drawing rows brought its own errors. The vdd and vss crossing lines kept a stale height and
   ran through XM7's bands, which shorted vdd to vss. The two-row switch of bit 2 had its drain
   strap at a single-row height and shorted its drain to its source. The kit places a pfet's gate
   contacts 0.32 µm from the diffusion, not 0.275 as for an nfet, so the two-row XMCM had 64
   li.3, 71 met1.2 and 14 poly.4 errors at its shared contact row. A wide via on the drain join
   overlapped the join's own cuts (4 via2.1a_b), and two ring straps stood 0.095 µm from a dummy
   column (3 m1.2). The heights now follow the drawn cells, the pins come from each cell, the
   contact offset follows the device type, the join carries its own wide cuts and the straps
   moved clear of the dummies.

Merged fingers with their first finger's junctions
   Our own extraction first merged parallel fingers with ext2spice's merge option alone. The
   widths summed right, but a merged device carried its first finger's source and drain areas
   times M. Bit 0's switch came out with 19.0 µm² against 14.65 µm² over its fingers in
   signoff's extraction, the pfet mirror with 43.5 against 32.6 µm², and the ILO pair lost
   1.45 µm² on tankn. ext2spice's ``-d`` now spreads each net's whole area over its devices
   by width, and every net but vss (whose junctions are shorted) carries the same junction
   area as in signoff's extraction.

Inner nets with Magic's names
   The merged netlist named every inner net after a corner of its geometry (a_n893_17320#
   and so on), while ``ilfm_trim`` prints v(xmult.xilfm.ilo_tail), a net it did not have.
   ``scripts/pex_names.py`` now matches devices from the ports inward and gives all 16 inner
   nets the schematic's names. A net it cannot tell apart keeps Magic's name with a warning.

Trim span low on the extracted core
   ``ilfm_trim`` at tt on the extracted core of commit a41af81 puts code 0 at 4.192 GHz and
   code 7 at 3.536 GHz, against 4.442 and 3.656 GHz on the schematic without its wire loads.
   The row trim_span_high asks for 4.35 GHz at code 0 and will fail once the loop simulates the
   drawn core, while 3.90 to 4.10 GHz stays inside the span (target_ok). The extraction puts
   55.5 fF between tankp and tankn, of which 47.8 fF is what Magic reports between C1's plates
   when the kit's MIM cell is extracted alone (0.09 fF/µm² of fourth over third metal under the
   top plate, which the MIM model may already hold), and 27.9 and 50.4 fF from tankp and tankn
   to vss, where the schematic assumes 20 fF a side. The fix belongs to the schematic, for
   example a smaller C1.
   Our own extraction with merged fingers gives the same span to the last printed digit
   (``ilfm_trim`` at tt on commit d5a71ef, through a copy of ``signoff/sopquint.toml`` under
   build with the drawn cell added), so merging the fingers does not move it.
   C1 is now drawn at 21.85 µm in the schematic and the layout script, which puts code 0 at
   4.394 GHz and code 7 at 3.654 GHz on the extracted core at tt, 44 and 26 MHz inside
   trim_span_high and trim_span_low (``signoff sim`` of ``ilfm_trim`` in the main
   configuration). The schematic with its wire-load estimates gives 4.644 and 3.768 GHz with
   the same C1 (``signoff sim`` of a copy of the configuration without the drawn cell), so the
   extracted tank sits 250 MHz (5.4 %) lower at code 0 and 114 MHz (3.0 %) lower at code 7.
   The schematic alone would miss trim_span_low, but it is no longer what the rows judge.
   C1 was 21.75 µm for a while, chosen on a trim deck whose bias diode was still the old unit
   (stand-in diodes of the old unit, below).

nbias beside the enable track
   With the drawn core in the main configuration, ``bias_events`` at tt moved nbias by
   4.44 mV when en_ilfm rose, against 0.45 mV on the schematic. A probe of the current into
   each block's nbias pin showed 11.1 fC going into the ILFM and 1.1 fC into the detector,
   and the extraction put 6.28 fF between nbias and enb, whose third-metal tracks were
   neighbours in the bias column. nbias now runs between the pc and vdd tracks, the coupling
   to enb is 0.07 fF, and nbias moves by 0.45, 0.59 and 0.38 mV at tt, ss and ff.

The drawn core in the main configuration
   With the ilfm cell given its layout and our extraction in ``signoff/sopquint.toml``, the
   ilfm bench of the CI run of commit 006e519 (stopped once that bench had run) failed at ss:
   sample 7 ended in a calibration fault at 800 MHz, and out_swing read 383.7 and 358.9 mV at
   samples 1 and 6, where the schematic's worst was 402.5 mV. tt and ff held every ilfm row.
   The extracted tank sits about 5 % lower (code 0 at 4.192 GHz at tt against 4.418), so at
   ss the top codes no longer reach 4.1 GHz with the swing they had. As a first attempt we drew
   C1 at 21.9 µm in place of 23.2 µm, about 120 fF less, in the schematic and the layout
   script. DRC and LVS stayed clean, ``ilfm_trim`` at tt gave 4.388 and 3.650 GHz for codes 0
   and 7 (84 MHz smallest step), and the ilfm bench at ss (8 samples, `signoff sim`) no longer
   faulted. out_swing still missed, 304.8 mV at sample 1: at 800 MHz the detector kept code 0
   (89 mVpp of tank swing) over code 1 (126 mVpp), and the ILO's loop gain there is 0.37
   against 0.50 at tt. The smaller C1 would move the schematic's span to about 4.63 and
   3.76 GHz, outside trim_span_low, so it can only land with the extracted core, and the main
   configuration keeps the schematic until the detector decides right at ss's small swings.
   In that sample the schematic's tank swings 107 and 161 mVpp at codes 0 and 1 at 800 MHz
   (CI run of commit bbb1570), and the drawn core with the smaller C1 89 and 126 mVpp, at an
   ILO loop gain of 0.37 against 0.39. 126 mVpp is at the detector's floor at ss (124.4 mVpp,
   ``pkdet_tb.spice`` with the 32 by 2 µm comparator pair), so code 1 never passes. A lower
   floor, or more ILO swing at ss with the loop gain at ff still well under one, comes next.
   The loop itself takes the drawn core at tt: ``loop_x5`` with the smaller C1 and our
   extraction (a scratch configuration, ``signoff sim`` at tt) locked, with the logic asserting
   lock 2.0 cycles after the wake, 400 output cycles in the ten counted, model_agreement
   6.91 %, power_x5 26.76 mW and 965 mVppd at clk_out, in 954 CPU-s, against 6.82 %,
   26.71 mW and 965 mVppd on the schematic.

   The weak samples came from the reference, not from the core. The ILFM's tails, the
   pre-generator and the detector all copy nbias, and across the ss samples nbias sat between
   818 and 872 mV and the ILFM's own line between 813 and 877 mV, with the loop gain following
   it. In an operating point of the reference alone at ss, twelve seeds gave 8.40 to
   12.79 µA where the nominal is 10.26 µA. Only 50 to 90 mV falls on RS, and the core pair
   (MNC against MN2) were 1 by 0.5 µm devices, so their threshold offset moved the current by
   about 13 % a sigma. As attempt 2, the core pair, the output diode and every copy of nbias
   (the MC copies in oscbuf, div8, ILFM and outbuf, the detector's M3, the reference's MS6
   and the window comparator's tails) became 4 by 2 µm units, and the pfet mirror on pbias
   8 by 2 µm, with RS cut from 39.5 to 36.2 µm for the same 10 µA. The same twelve seeds now
   give 9.70 to 11.00 µA, and the nominal is 9.97, 10.27 and 10.27 µA at tt, ss and ff
   (``iref_tb.spice``). nbias sits at 754 mV at tt in place of 835 mV, because the longer
   unit has a lower threshold. The drawn core's MC was redrawn as one 4 by 2 µm device, and
   DRC and LVS stayed clean.

   With C1 at 21.9 µm and the new reference, the ilfm bench on the extracted core
   (``signoff sim``, 8 samples a corner) gives out_swing 521.1 mV at ss (151 to 233 mVpp of
   tank swing, loop gain 0.36 to 0.47) and 764.7 mV at ff, with the largest loop gain 0.72
   at ff and no_free_run 0.023 mV. The search now passes its first codes in every sample, so
   the detector's floor is no longer in the way.

   With C1 then set to 21.75 µm (trim span low on the extracted core) and nbias moved away
   from enb (nbias beside the enable track), commit cb8e806 gave, each by ``signoff sim`` in
   the main configuration, out_swing 802.0, 553.7 and 772.6 mV at tt, ss and ff, no_free_run
   0.041 mV at ff, and hrr_core 45.66, 43.01 and 40.67 dB. ``loop_x5`` locked at tt, ss and
   ff with model_agreement 6.84, 8.85 and 11.91 % and power_x5 26.89, 23.68 and 32.09 mW, and
   ``loop_fb`` locked at all three with 1162, 1371 and 963 mVppd.

Stand-in diodes of the old unit
   Twelve block decks (``ilfm_trim.spice``, the oscillator, divider, window, output buffer and
   ripple decks, ``iref_tempco.spice``) bias their blocks with a 10 µA source into a diode in
   place of the reference, and that diode stayed a 1 by 0.5 µm device when the copies became
   4 by 2 µm. Its higher threshold set nbias high, and every copy ran hot. ``ilfm_trim`` at tt
   gave 4.386 and 3.648 GHz with it and 4.410 and 3.664 GHz with a 4 by 2 µm diode, and the
   CI run of commit 5ad4c59 carried the first pair. Every stand-in diode is now the 4 by 2 µm
   unit, and C1 went from 21.75 to 21.85 µm to centre the span again. The benches that take the
   real reference (the loop, ilfm, spur, model, tuning and bias-event benches) were not
   affected.

Ripple deck held at the typical temperature
   ``vtune_ripple_tb.spice`` included the tt header for hand runs, and signoff kept that
   header's temperature and supply over its own, so the ss and ff runs of every CI run so far
   ran at 27 °C and 1.8 V. At ss the deck also ran out of time, because seven cycles of a
   764 MHz oscillator from 50 ns did not fit before 60 ns, and that hid the first fault. The
   deck now carries no header (``scripts/run_block.py`` adds the corner's for ``make bench``)
   and runs to 64 ns. ``signoff sim`` gives 92.3, 40.8 and 96.7 mVpp of 2f0 at tt, ss and ff,
   and ``make bench BLOCK=vtune_ripple CORNER=ss`` the same 40.8 mVpp at 764 MHz.

Logic flow
----------

Wide-cycle sum missed the slow corner
   The lock monitor added up all 16 bits of its lock-window history every reference cycle, and
   the sum ran through a chain of eight full adders into the sequencer's next state. In the
   first flow run the clock-tree stage's report gave −0.82 ns of setup slack on
   ``sequencer.state_code[0]`` at ss, 100 °C and 1.60 V, and repair left it there. The count is
   now a register that takes the new bit and drops the one leaving the history, so it holds
   exactly the old sum in every cycle. ``make rtl`` passed every case after the change
   (``failures = 0``, ``cases = 10``).

Code outputs held to half a reference period
   The first constraints gave every code and enable 4.5 ns from its clock edge to the port, and
   ``icp`` took 4.90 ns at ss through the icp table's two levels of mux4 behind band (the same
   report). The analog blocks sample none of these outputs, so each is now held to one
   reference period, and ref_lost, which reaches the status register and ref_ok_sync without a
   clock, likewise.

Slow corner taken hot
   The slow corner was first ss at 100 °C and 1.60 V. On the routed layout of the first whole
   run, ``flow/check.tcl`` with the kit's view at −40 °C and 1.60 V gave −0.414 ns of setup
   slack and two slew violations, because at 1.60 V these cells are slower cold. The flow now
   repairs ss at −40 °C, and the bench also times both hot views and takes the worst of all
   four.

OpenSTA has no -datapath_only
   ``set_max_delay -datapath_only`` stops the flow at the first reading of the constraints
   (STA-0563). OpenSTA's form is ``-ignore_clock_latency``.

Router stuck on six spacing markers
   With the core at 40 % and a placement density of 0.6, one run of ``flow/run.py`` on one core
   came down from 704 markers to six met1 spacing markers in four iterations of the detailed
   router, and then spent about 10 CPU-minutes on them before it cleared them. Its whole flow
   took 1428 CPU-s. An earlier run of the same settings routed clean in 6.5 minutes. The core
   is now at 30 % and 0.5, and a run of the same RTL and constraints with those settings routed
   clean in 4.9 CPU-minutes after pin access. Pin access itself takes 3 to 4 CPU-minutes in
   global routing and again in detailed routing, at either density.

Notch at a nor3_1 output after the counter's second half
   With the band counter's falling-edge half added, the routed layout at placement density 0.5
   passed the router's own last check, but ``drt::check_drc`` on the same database gave one
   NS Metal marker on li1 (``flow/run.py``, ``flow_violations`` 1). It sits where the mcon pad
   of a route overhangs the output pin of a nor3_1 by 0.065 µm, against the pin's upper edge.
   At a placement density of 0.48 the same RTL and constraints routed with no marker, with
   0.189 ns of setup slack and 0.096 ns of hold slack.

Top cell
--------

Gate netlist too large for the kit's device subcircuits
   The first deck of the SPICE top included the kit's cell file as it is. The kit's
   nfet_01v8 and pfet_01v8_hvt subcircuits carry all 48 size bins of their model, and ngspice
   copies every card into every transistor, so the logic alone (1117 cells, 12,725
   transistors) grew past 7 GB without reaching its operating point. ``scripts/logic_spice.py``
   now copies the used cells into the logic's netlist and gives each transistor size a device
   subcircuit with only the cards of its bin, and the whole top then ran in 0.94 GB
   (``benches/top_tt.py`` at tt).

Lock returns at once on the change to fallback
   In the model top's testbench (``tb/sopquint_top_tb.sv``, Icarus, typical parameters) the
   write of mode 1 while locked dropped lock and clk_out for one reference cycle only. In the
   locked state the sequencer restarts the lock monitor and moves to the lock wait in the same
   cycle, and the monitor clears its count one cycle later, so the lock wait still reads the
   old count of clean cycles (104 here) and asserts lock at once. The trim search's move to the
   lock wait has the same one-cycle gap, so in x5 mode the clean cycles counted during the
   search already satisfy the lock wait. The sequencer now reads the count in the lock wait and
   in the acquisition run only when no restart is pending. ``make rtl`` then gave no failure in
   the logic's own bench (10 cases) and in the model top's, where clk_out comes back in
   fallback mode 1.71 µs after the mode write, in Icarus and Verilator alike. The model bench's
   lock_time rose from 12.9 to 13.9 µs at every corner (CI run of commit 6275d01), because the
   clean cycles counted during the trim search no longer count towards lock.

vctrl above the hold level in the bias wait
   In the transistor run of the top (``benches/top_tt.py`` at tt, schematic, stopped at
   1100 ns) vctrl sat at 1.27 V from 500 ns until en_vco, while hold was high and the lpf's
   hold switch ties it to 0.85 V. The oscillator is off in the bias wait, so nothing resets
   the detector after the first reference edge, and the pump's current at code 2 flows into
   vctrl all the time (UP itself was not probed). The hold switch's resistance lets vctrl rise
   about 0.42 V against it. Once fb ran, vctrl came back to 0.89 V by 1100 ns. The block models take the
   whole pump current in the hold, and the loop benches hold vctrl with a bench switch, so
   neither showed it. Whether the offset still moves the first band count, whose window opens
   20 cycles after en_vco, is not known, because the run stopped before it. The detector is
   now held in reset (next entry).

Hold did not hold through the band search
   The detector and the pump had no enable, so with hold high the pump still drove vctrl
   against the hold switch and the vmid divider, a source of about 280 Ω. In the bias wait
   the first reference edge left UP high while the oscillator was off, and in the band windows
   the detector compared fb with the reference and pumped through the hold's impedance. We
   reproduced it in the ``band_count`` bench at tt (schematic) with the detector's hold input
   tied low. vctrl rose to 1.263 V in the bias wait, 413 mV above vmid, and C1 by 150 mV.
   Band 6 then read 2.43 counts above the same band with vctrl forced to vmid (vctrl still
   358 mV high late in its window), and band 8 read 1.01 counts below it (vctrl 187 mV low).

   hold now forces the detector's reset high through an OAI, so UP and DN stay low and the
   pump steers its current into the dump. In the same bench (``signoff sim``, schematic)
   vctrl and C1 stay within 4.11, 2.28 and 4.56 mV of vmid at tt, ss and ff, and every band's
   frequency is within 0.003 count of the forced deck. Over an oscillator cycle vctrl stays
   within 0.7 mV of vmid, so most of that distance is the varactors' 2f0 line
   (``vtune_2f0``), not the hold.

Transistor run of the top slower than planned
   The top's run was planned at 1.3 µs with a 25 ps step limit, and a 50 ns trial needed more
   than 7 minutes to reach 25 ns. With the step left to the error control the bias wait ran at
   about 30 simulated ns a minute, but once the oscillator ran it fell to 2 to 3 ns a minute
   beside six other ngspice runs, so the run was stopped at 1100 ns after 3077 CPU-s. The
   table written every 20 ns keeps what a cut run has shown.

Power-up
--------

Varactor bias unsettled at the first band window
   The varactor gate bias (vbias, 0.61·vdd from R4 and R5) carries C4 and about 10 pF more
   through C2, C3 and the varactors, so it settles with a time constant of 2.6 µs. Reset may
   be released 20 ns after a 100 ns supply ramp, and the first band window opens 1.21 µs
   later. There vbias read 0.758 V against 1.102 V settled at tt, 344, 366 and 313 mV low at
   tt, ss and ff (``vbias_settle_tb.spice`` on the schematic of commit f57fd11), which makes
   the first windows count up to about two counts fast.

   While en is low, a replica of R4 and R5 at 1/24 of their resistance now drives vbias
   through a PMOS switch and settles it with a time constant of 130 ns. The replica is
   res_high_po 2.85 µm wide, with lengths set so that its head resistance keeps the ratio.
   Its header PMOS is balanced by an always-on NMOS at the foot, near 1.6 times its
   resistance, and the replica's ratio lies +0.2, +0.9 and −0.7 mV from the divider's at tt,
   ss and ff. The same deck now reads 3.88, 2.16 and 5.65 mV. Most of that comes after the
   switch opens, because the tank's start shifts the varactor gates' mean level and pulls
   vbias down by 1 to 5 mV, which the divider restores with its own 2.6 µs. The replica and
   the divider differ by 1.85 mV (one sigma, 20 mismatch seeds at tt, from operating points),
   mostly from the mismatch of R4 and R5 themselves. The replica draws 118 µA at tt while
   en_vco is low and nothing once it is high. The tuning bench at tt is unchanged (3.6212 and
   4.3984 GHz).

   A first replica of 24 copies each of R4 and R5 tracked the ratio exactly, but it grew the
   oscillator's area estimate from 34,773 to 47,550 µm², against 36,617 µm² now. It also
   switched the foot with en. With en high the replica then floated up to the header's
   leakage, and the switch's subthreshold current lifted the settled vbias by 0.5 mV at ss
   (125 °C). With the foot always on, the replica side of the switch sits at 0 V and the
   change is under 0.01 mV.

   At slow_cold (ss, 1.71 V, −40 °C) the same deck reads 209.3 mV. The switch is a standard
   pMOS with its body at vdd, and passing the replica's 1.02 V it sits below its 1.060 V
   threshold and carries 6 µA. Two repairs were tried.

   An lvt pMOS of W=20 and L=0.35 gave 2.67 mV there and 3.09, 1.04 and 4.92 mV at tt, ss and
   ff. But in the CI run of commit d29303d the spur bench's oscillator session at ff, mismatch
   sample 1, hung in ngspice's transient operating point at band 11 and vtune 1.0 V after
   source stepping failed, and timed out after 10 minutes. The same command sequence in batch
   with signoff's start-up file hung the same way with the lvt switch at W=20 nf=1, at L=0.5
   and at W=10, and ran in 6 s with the standard switch and with the cell before the
   precharge. The lvt switch was dropped.

   Putting R14 and R15 in parallel with R4 and R5 through a header at vdd and a switched foot
   at ground gives both switches full gate drive. It read 2.43 mV at slow_cold and 3.87, 4.96
   and 6.04 mV at tt, ss and ff, but 68.5 mV at fast_hot_low, because with en high the off
   header's leakage at 125 °C lifts the settled vbias by 80 mV (operating point). Switches at
   L=0.5 removed the leakage but need two to three times the gate area for the same
   resistance balance, and so more charge on vbias at en's edge. It was not finished. The
   standard switch stays, and the slow_cold miss is listed in ``signoff/pending``.

Calibration on transistors
--------------------------

First band window before the hold repair
   In the calibration run with the logic from reset (``benches/calibrate.py`` at tt in
   fallback mode, schematic with the drawn core, 2.6 µs after the release, design of commit
   f57fd11), vctrl sat at 1.26 V through the bias wait and still read 1.085 V at the end of
   the first band window with hold high. Band 8 counted 254 there against the model's 252.
   The same run on the merged hold repair and 1.56 MHz count (commit 260d0db) read vctrl at
   0.848 V and C1 at 0.850 V at the window's end, and 505 against the model's 504.

Progress marks passed without a stop
   ngspice passed one of the run's ``stop when time`` marks without stopping (60 ns of a
   132 ns run in x5 mode, 1 of 131 marks in a 2.6 µs run in fallback mode). The mark loop
   counted its marks, so its last ``resume`` came after the end of the analysis, and
   ``linearize`` then found no transient parameters and wrote the table on the raw time
   points (134,808 rows, 100 MB). The loop now ends on the simulated time.
