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

Window comparator drew 22 µA when off
   nbias stays alive when vwin is disabled, and pulling its output low opened a path to vss.
   The output and the first-stage node are now pulled up instead (0.67 nA off at tt).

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
   amplitude over the corners (open, listed in ``signoff/pending``).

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
   ±20 % hold window at ff. The bias resistors went to 2.5 kΩ, which moves the pole to about
   11 MHz and costs 2 % of the start-up loop gain at ss (3.14 on the preset band,
   ``vco_gain.spice``).

Start-up inside the offset window
   With the varactor pole fixed, the tails were still 17 to 18 % at tt and ff, against 1 % in
   the settling runs. The error drifted by about 25 ps over the ten cycles that give the
   static offset, while the oscillator's amplitude and bias settled after start-up, so the
   offset itself was off. The transistor run now begins with 20 reference cycles that are
   not counted, and the tails are 7 to 8 % at tt and ff and 15 % at ss (``loop_x5`` and
   ``loop_fb``, transistor runs).


Model bench
-----------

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
