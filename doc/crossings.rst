Crossings
=========

The specification's corners pair slow transistors with the hot end, high resistors and high
capacitors, and fast transistors with the cold end and low passives. The supply and
temperature ranges also allow the other pairings, so we ran each block's shortest testbench
once at four crossings. They are not CI corners, and nothing here gates a release.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - vdd (V)
     - temp (°C)
     - res and cap
   * - slow_cold
     - ss
     - 1.71
     - −40
     - high
   * - fast_hot_low
     - ff
     - 1.71
     - 125
     - low
   * - ff_rc_high
     - ff
     - 1.89
     - −40
     - high
   * - ss_rc_low
     - ss
     - 1.71
     - 125
     - low

``python3 benches/crossings.py`` writes the model header of each crossing the way
``make headers`` writes the corners, runs ``scripts/run_block.py`` on each testbench with the
kit's ngspice compatibility mode (``ngbehavior=hsa``, as the sign-off runs use it), and
collects every figure into one table per block under ``build/crossings/``. A run fails on a
non-zero exit, an ngspice error, a failed measure or no figures at all. Every figure below is
from the schematic with its wire-load estimates, from one run of the named deck.

The detector, pump, filter and peak detector (``pfd_cp_tb``, ``pfd_lock_tb``, ``cp_match_tb``,
``lpf_tb`` and ``pkdet_tb``) were left out, because those blocks are being redesigned. They
need the same runs once the new circuits land.

Results
-------

Current reference (``iref_tb.spice``)
   The reference works at every crossing. Its currents follow the resistor corner, so the
   spread is widest where the resistors and the transistors pull apart.

   ===================  ======  =========  ============  ==========  =========
   figure               tt      slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   ===================  ======  =========  ============  ==========  =========
   nbias (µA)           9.95    6.75       14.5          6.63        16.2
   icp (µA)             25.4    21.9       26.8          23.7        27.4
   icp span 0.4–1.4 V   0.13 %  0.10 %     0.20 %        0.09 %      0.20 %
   nbias settling (ns)  334     456        286           376         312
   off supply (nA)      0.04    0.03       1.24          0.04        0.56
   ===================  ======  =========  ============  ==========  =========

Window comparator (``vwin_tb.spice``)
   Both thresholds and their hysteresis hold at every crossing. The lower threshold falls to
   0.36 V at fast_hot_low, and the off current rises to 253 nA there from leakage at 125 °C.

   ====================  =====  =========  ============  ==========  =========
   figure                tt     slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   ====================  =====  =========  ============  ==========  =========
   low, rising (V)       0.455  0.436      0.371         0.479       0.427
   high, rising (V)      1.250  1.189      1.189         1.313       1.189
   low hysteresis (mV)   10.3   9.7        13.4          11.0        9.8
   high hysteresis (mV)  8.3    8.1        7.8           9.1         7.5
   supply, window (µA)   22.4   19.3       24.8          23.9        21.4
   off supply (nA)       0.67   0.03       253           0.13        12.4
   ====================  =====  =========  ============  ==========  =========

Oscillator and buffer (``vco_tb.spice``)
   The oscillator starts within 15 ns at every crossing. The deck runs one band at one DC
   vtune, so its frequency only shows the shift of the whole band table. The tank swing is
   smallest at slow_cold (0.56 V peak), where the cold slow pair still has loop gain to spare.
   The tuning bench was not run at the crossings, so range and overlap are not measured there.

   ===============  =====  =========  ============  ==========  =========
   figure           tt     slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   ===============  =====  =========  ============  ==========  =========
   frequency (MHz)  789.4  748.0      830.2         747.6       832.0
   tank (V peak)    0.81   0.56       0.93          0.69        0.93
   oscbuf (Vppd)    1.49   1.55       1.33          1.65        1.34
   supply (mA)      6.36   5.24       6.67          6.15        6.54
   start-up (ns)    13.9   14.7       13.1          13.3        13.1
   ===============  =====  =========  ============  ==========  =========

Divider (``div8_tb.spice``)
   The divider divides by 8 and 4 from a 950 MHz input at every crossing, starts from a cold
   supply ramp with the right ratio, and keeps fb within 0.1 % of a 50 % duty cycle. Its delay
   is longest at slow_cold.

   =================  =====  =========  ============  ==========  =========
   figure             tt     slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   =================  =====  =========  ============  ==========  =========
   fb and d200 ratio  8, 4   8, 4       8, 4          8, 4        8, 4
   fb duty (%)        50.02  50.07      50.05         50.01       50.09
   fb rise (ps)       72     88         72            60          89
   delay to fb (ps)   601    865        543           477         767
   supply (µA)        459    442        475           465         455
   =================  =====  =========  ============  ==========  =========

Output buffer (``outbuf_tb.spice``)
   The deck picks its tank swing from the supply alone (120 mVppd below 1.75 V), and it biases
   the buffer from an ideal 10 µA source instead of the reference. At fast_hot_low it gives
   370 mVppd from that 120 mVppd input, half of the gain at tt, because the hot, low supply and
   the low load resistors meet there. That is under the 400 mVppd of ``out_swing``, but the
   input is the slow corner's, and the reference gives 14.5 µA there rather than 10 µA. With
   the real tank and reference (``clk_hrr_tb.spice`` below) clk_out swings 596 mVppd at
   fast_hot_low, so we do not count it as a miss. The off
   current reads −62 µA at fast_hot_low. The deck's op after disabling takes the supply
   currents of both rails with the input sources still driving the gates, and we have not
   traced that current.

   ===================  ====  =========  ============  ==========  =========
   figure               tt    slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   ===================  ====  =========  ============  ==========  =========
   tank input (mVppd)   190   120        120           370         120
   x5 swing (mVppd)     940   921        370           1061        492
   x5 swing, 120 mVppd  774   921        370           907         492
   fallback (mVppd)     1193  1382       993           1292        1035
   x5 current (mA)      3.84  3.95       3.66          3.71        3.92
   ===================  ====  =========  ============  ==========  =========

Multiplier harmonics (``clk_hrr_tb.spice``)
   The deck drives oscbuf levels (1.2 Vppd with a 15 mV offset) through 100 Ω a side into
   ``mult_core`` and outbuf, takes the trim code whose tank resonance lies nearest five times
   the input, and reads the harmonics over 8 input cycles at 780, 800 and 820 MHz. Every
   crossing holds ``clk_hrr`` (30 dB), the tank's fourth and sixth (20 dB) and 400 mVppd at
   clk_out. The tt, ss and ff figures are the ones of the design failure notes (Multiplier
   repairs after the first loop) and were not rerun here.

   ==========================  ====  ====  ====  =========  ============  ==========  =========
   figure, worst input         tt    ss    ff    slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   ==========================  ====  ====  ====  =========  ============  ==========  =========
   other harmonics at clk_out  46.3  39.5  45.1  43.0       39.2          43.2        40.6
   swing at clk_out (mVppd)    1028  536   1115  551        596           493         944
   tank hrr4 (dB)              36.5  32.1  39.7  33.8       34.5          34.2        34.9
   tank hrr6 (dB)              37.6  35.9  38.4  34.5       38.8          33.6        38.3
   ==========================  ====  ====  ====  =========  ============  ==========  =========

ILO loop gain (``ilo_gain_tb.spice``)
   The deck reads the ILO pair's loop gain at the tank peak of every trim code with the real
   reference, detector and output buffer on the tank, mismatch off, and the tank's idle
   amplitude 50 ns into a transient from rest. A dash marks a figure that the failure notes do
   not give. The loop gain stays well below unity at every crossing, so the ILO cannot
   free-run, and the trim range still spans 3.90 to 4.10 GHz. The
   gain is lowest where the resistors are high, because the ILO tail follows the resistor
   corner. At ff_rc_high it is 0.38, lower than at ss, yet the harmonic deck above still gives
   493 mVppd at clk_out there. The tt, ss and ff figures are those of the design failure notes.

   ================  ============  ============  ============  ============  ============  ============  ============
   figure            tt            ss            ff            slow_cold     fast_hot_low  ff_rc_high    ss_rc_low
   ================  ============  ============  ============  ============  ============  ============  ============
   loop gain, codes  0.59 to 0.63  0.43 to 0.51  0.74 to 0.77  0.40 to 0.42  0.54 to 0.58  0.38 to 0.39  0.58 to 0.65
   idle, worst (mV)  -             -             -             0.00001       0.00001       0.000002      0.0003
   code 0 (GHz)      4.41          -             -             4.21          4.67          4.22          4.65
   code 7 (GHz)      -             -             -             3.45          3.88          3.46          3.87
   ================  ============  ============  ============  ============  ============  ============  ============

What was not run
----------------

The tuning bench did not run at the crossings, so ``range_low``, ``range_high`` and
``band_overlap`` are measured at tt, ss and ff only. ``vco_tb.spice`` shows the band table
moving by −5 % at slow_cold and ff_rc_high and +5 % at fast_hot_low and ss_rc_low against tt,
about as far as the ss and ff corners move it. The detector, pump, filter and peak detector
testbenches were not run, as said above. No block stopped working and no figure that a row
holds was missed at a crossing, so no crossing has become a row of its own.
