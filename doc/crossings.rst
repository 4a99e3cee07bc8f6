Crossings
=========

The specification's corners pair slow transistors with the hot end, high resistors and high
capacitors, and fast transistors with the cold end and low passives. The supply and
temperature ranges also allow the other pairings, so we ran each block's shortest testbench
once at four crossings, and the model bench and the filter also at fast_hot. They are not CI corners, and nothing here gates a release.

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
   * - fast_hot
     - ff
     - 1.89
     - 125
     - low

``python3 benches/crossings.py`` writes the model header of each crossing the way
``make headers`` writes the corners, runs ``scripts/run_block.py`` on each testbench, and
collects every figure into one table per block under ``build/crossings/``. A run fails on a
non-zero exit, an ngspice error, a failed measure or no figures at all. Every figure below is
from the schematic with its wire-load estimates, from one run of the named deck. The tt
column is a run of the same script at tt unless a table says otherwise.

``scripts/run_block.py`` (also behind ``make bench BLOCK=<deck>``) gives ngspice the same
start-up file as ``signoff sim``, which sets the kit's compatibility mode
(``ngbehavior=hsa``). Without it a hand run reads a little differently. For example
``vtune_ripple_tb.spice`` at tt gives 92.33 mVpp of 2f0 on vtune and 799.35 MHz both through
``run_block.py`` and through ``signoff sim``, to every printed digit, and 96.20 mVpp and
799.54 MHz without the start-up file.

The tuning bench is a command bench, so it has no deck to copy. For a crossing, the script
sets the variables that signoff gives a command bench (``SIGNOFF_CORNER``, ``_PROCESS``,
``_VDD``, ``_TEMP``, ``_SEED``, ``_DIR``), points ``SIGNOFF_HEADER`` at the crossing's header
and ``SIGNOFF_NETLIST`` at a file that includes the netlists of the cells that the bench lists
in ``signoff/sopquint.toml``, and runs the bench's own command with the same start-up file.
Run this way at tt, the bench gives 3.6212 and 4.3984 GHz and 48.26 % overlap, the figures of
the CI run of commit 0f31851 to every printed digit.

Results
-------

Current reference (``iref_tb.spice``)
   The reference works at every crossing. Its currents follow the resistor corner, so the
   spread is widest where the resistors and the transistors pull apart. The table is a run of
   commit cb8e806, with the 4 by 2 µm units and ten of them on nbias (failure notes, the drawn
   core in the main configuration). The earlier 1 by 0.5 µm units gave 9.95, 6.75, 14.5, 6.63
   and 16.2 µA of nbias in the same order.

   ===================  ======  =========  ============  ==========  =========
   figure               tt      slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   ===================  ======  =========  ============  ==========  =========
   nbias (µA)           9.95    6.64       15.7          6.60        16.7
   icp (µA)             30.4    26.2       32.0          28.3        32.7
   icp span 0.4–1.4 V   0.13 %  0.10 %     0.22 %        0.10 %      0.22 %
   nbias settling (ns)  282     225        166           211         170
   off supply (nA)      0.04    0.03       1.69          0.04        0.92
   ===================  ======  =========  ============  ==========  =========

Window comparator (``vwin_tb.spice``)
   The ladder sets both thresholds as fractions of vdd (0.253 and 0.671), so they sit lowest
   at 1.71 V and highest at 1.89 V. What counts against the pump's compliance of 0.4 to 1.3 V
   is the point where each flag asserts, which is vlow on falling vctrl and vhigh on rising
   vctrl. The hysteresis puts the release points 8 to 12 mV further inside. Every corner and
   crossing keeps both assert points at least 30 mV inside the compliance, against the 20 mV
   we design for. The 20 mV covers about three standard deviations of each threshold's spread
   from device mismatch, 7.7 mV for vlow and 5.3 mV for vhigh (60 samples of the kit's
   mismatch models at tt on a 2 mV/µs ramp, schematic). The off current rises to 253 nA at
   fast_hot_low from leakage at 125 °C.

   The window stays wider than one band step. At the smallest band overlap (39.9 % at
   slow_cold, tuning bench below) a step moves vctrl by about 0.54 V on average, and the
   narrowest window is 0.72 V (1.71 V supply), so a step towards the centre lands inside it.
   The ``make rtl`` case band_off (every band at 12 MHz/V), run in Icarus with the narrowest
   window (0.433 and 1.150 V), the one at 1.89 V (0.476 and 1.270 V) and the widest (0.431 and
   1.270 V), still steps back to the right band.

   The input pairs are larger than before for matching, so vctrl carries 4.3 to 7.6 fF at
   0.85 V and 7.2 to 22 fF at 0.45 and 1.25 V, against 0.3 pF of C2. The smaller pairs gave
   2.6 fF at 0.85 V and 4.3 to 5.6 fF at the thresholds at tt.

   The table is a run of commit 6e96f9f (schematic). The deck's ramp runs at 13 mV/µs. The
   model bench's vwin deck ramps at 2 mV/µs through each threshold, with nbias from the
   reference, and reads the same assert points within 1.0 mV at tt, ss and ff.

   =========================  =====  =====  =====  =========  ============  ==========  =========
   figure                     tt     ss     ff     slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   =========================  =====  =====  =====  =========  ============  ==========  =========
   vlow asserts, falling (V)  0.454  0.432  0.476  0.431      0.432         0.475       0.433
   vhigh asserts, rising (V)  1.210  1.150  1.270  1.150      1.150         1.270       1.150
   inside 0.4 V (mV)          53.6   31.8   75.8   30.6       31.9          75.1        33.2
   inside 1.3 V (mV)          90.1   149.8  30.5   149.7      150.2         30.4        149.5
   low hysteresis (mV)        11.4   10.6   12.0   11.1       10.2          12.2        10.3
   high hysteresis (mV)       8.5    8.1    8.7    8.1        7.8           9.2         7.7
   supply, window (µA)        19.6   18.7   20.7   17.0       21.2          19.5        19.8
   off supply (nA)            0.67   12.5   0.13   0.03       253           0.13        12.5
   =========================  =====  =====  =====  =========  ============  ==========  =========

Oscillator and buffer (``vco_tb.spice``)
   The oscillator starts within 15 ns at every crossing. The deck runs one band at one DC
   vtune, so its frequency only shows the shift of the whole band table. The tank swing is
   smallest at slow_cold (0.56 V peak), where the cold slow pair still has loop gain to spare.
   The tuning bench below gives the range and overlap at the crossings.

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

Tuning (``benches/tuning.py``)
   The tuning bench runs all 16 bands at vtune 0.4, 0.85 and 1.3 V with the oscillator's real
   loads, run as described above. Every crossing holds ``range_low``, ``range_high`` and
   ``band_overlap``. The band table moves with the cap corner as in ``vco_tb.spice``, so the
   margin sits at the top of the range where the caps are high (4.227 GHz at ff_rc_high) and at
   the bottom where they are low (3.824 GHz at ss_rc_low). The smallest overlap is 39.9 % at
   slow_cold, more than the 33.4 % of the ss corner in the CI run of commit 0f31851. The bench
   took 76 to 120 CPU-s a crossing.

   ======================  ======  =========  ============  ==========  =========
   figure                  tt      slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   ======================  ======  =========  ============  ==========  =========
   fout_min_ghz            3.6212  3.4368     3.8214        3.4397      3.8239
   fout_max_ghz            4.3984  4.2341     4.5334        4.2272      4.5469
   overlap_min_pct         48.26   39.89      41.45         40.22       45.32
   Kvco, least (MHz/V)     16.25   14.52      14.70         13.75       15.70
   Kvco, greatest (MHz/V)  26.06   23.67      21.27         23.10       22.43
   ======================  ======  =========  ============  ==========  =========

Pump current and match (``cp_match_tb.spice``)
   The deck holds UP on in one pump and DN on in another for every code and sweeps vctrl from
   0.4 to 1.3 V. Its reference current is a source of 30 µA·vdd/1.8 V in the deck, which
   stands in for the reference's pump leg, so Icp here follows the supply but not the resistor
   corner. UP and DN stay matched within 0.86 % at every crossing, and the current moves by at
   most 3.2 % over the compliance range (code 7, fast_hot_low). Code 2 falls by 6.2 % at
   slow_cold, of which 5 % is the deck's reference at 1.71 V.

   ==========================  ====  =========  ============  ==========  =========
   figure                      tt    slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   ==========================  ====  =========  ============  ==========  =========
   Icp, code 0 (µA)            355   333        339           372         338
   Icp, code 2 (µA)            531   498        506           557         505
   Icp, code 7 (µA)            970   909        922           1019        922
   UP/DN mismatch, worst (%)   0.40  0.68       0.58          0.44        0.86
   Icp span 0.4–1.3 V, code 7  1.6   1.7        3.2           1.3         3.1
   idle supply (µA)            867   794        838           911         824
   ==========================  ====  =========  ============  ==========  =========

   The mismatch is the worst of the eight codes over the sweep, and the span is the change of
   the code 7 current over the sweep as a share of its value at 0.85 V.

Detector and pump (``pfd_cp_tb.spice``)
   The deck drives ref and fb through 50 Ω with 100 ps edges into the detector and the pump at
   code 2, whose reference is the deck's 30 µA·vdd/1.8 V source, and loads the pump with the
   filter and 1.2 pF for the varactors. It shifts fb against ref by 0 to 1600 ps each way and
   integrates the pump's charge over one cycle. The detector was repaired after the first
   crossings ran (failure notes, detector gain near zero skew). The cell now also has its hold
   input, which keeps both flip-flops in reset (the NOR reset became an OAI with hold, design
   review U1). The deck ties hold low through 1 kΩ, as the logic drives it after acquisition.
   The first table is the cell with its hold input at tt and every crossing, the second the
   repaired detector before the hold input, and the third the first detector, kept for
   comparison.

   Against the repaired detector before the hold input, the reset pulses are 1.8 to 3.9 ps
   longer, most at slow_cold, the charge at zero skew is at most 0.2 fC higher, and the slope
   within ±20 ps moves by at most 0.001 fC/ps. The lock window flags from the same shift
   everywhere. At every crossing the charge has the right sign on both sides and there is no
   dead zone. The slope at fast_hot_low is the lowest, 0.88 of tt's, where the supply is low
   and the pump's devices hot. At ss_rc_low the slope within ±20 ps is 1.02 times the pump's DC
   current at that crossing (505 µA at code 2, ``cp_match_tb.spice``), against 0.99 times at
   tt. The lock window follows its resistor, so with low resistors it flags from 1000 ps as at
   tt.

   Every column of the first table is a ``benches/crossings.py`` run on the schematic of
   commit 8a07365, two runs at a time, 188 to 265 CPU-s a run.

   ============================  ======  =========  ============  ==========  =========
   figure                        tt      slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   ============================  ======  =========  ============  ==========  =========
   reset pulse, UP (ps)          276.7   380.1      254.9         214.2       335.5
   reset pulse, DN (ps)          280.4   373.7      269.0         222.2       345.8
   UPB lag behind UP (ps)        −0.5    3.6        −5.3          −1.7        −5.9
   charge at zero skew (fC)      +11.8   +7.7       +12.2         +12.5       +11.4
   slope within ±20 ps (fC/ps)   0.527   0.542      0.464         0.501       0.513
   slope within ±500 ps (fC/ps)  0.523   0.512      0.485         0.527       0.509
   skew of zero charge (ps)      −23     −14        −26           −25         −22
   lock_wide from, UP (ps)       1000    1400       800           1200        1000
   lock_wide from, DN (ps)       1000    1400       800           1200        1000
   pfd supply (µA)               89      82         94            92          87
   cp supply (µA)                866     790        835           909         823
   ============================  ======  =========  ============  ==========  =========

   The repaired detector before the hold input, with the slow_cold, fast_hot_low and
   ff_rc_high columns from ``benches/crossings.py`` runs of commit 3fd8c49:

   ============================  ======  =========  ============  ==========  =========
   figure                        tt      slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   ============================  ======  =========  ============  ==========  =========
   reset pulse, UP (ps)          274.1   376.2      252.8         212.3       332.4
   reset pulse, DN (ps)          278.0   370.0      267.0         220.4       342.8
   UPB lag behind UP (ps)        −0.5    3.6        −5.3          −1.7        −5.9
   charge at zero skew (fC)      +11.7   +7.5       +12.1         +12.5       +11.3
   slope within ±20 ps (fC/ps)   0.528   0.542      0.465         0.501       0.514
   slope within ±500 ps (fC/ps)  0.523   0.511      0.484         0.527       0.509
   skew of zero charge (ps)      −22     −14        −26           −25         −22
   lock_wide from, UP (ps)       1000    1400       800           1200        1000
   lock_wide from, DN (ps)       1000    1400       800           1200        1000
   pfd supply (µA)               89      82         94            92          87
   cp supply (µA)                866     791        835           909         823
   ============================  ======  =========  ============  ==========  =========

   The first detector:

   ============================  =====  =========  ============  ==========
   figure                        tt     slow_cold  fast_hot_low  ff_rc_high
   ============================  =====  =========  ============  ==========
   reset pulse, UP (ps)          315    470        277           249
   reset pulse, DN (ps)          336    468        319           275
   UPB lag behind UP (ps)        21.2   34.5       13.0          15.5
   charge at zero skew (fC)      +28.7  +22.6      +26.2         +31.1
   slope within ±20 ps (fC/ps)   0.69   0.68       0.65          0.67
   slope within ±300 ps (fC/ps)  0.54   0.56       0.52          0.53
   skew of zero charge (ps)      −45    −35        −42           −53
   lock_wide from, UP (ps)       1000   1400       800           1200
   lock_wide from, DN (ps)       1000   1400       800           1200
   pfd supply (µA)               73     67         82            76
   cp supply (µA)                863    787        832           907
   ============================  =====  =========  ============  ==========

   The slope is the charge at +20 ps less the charge at −20 ps over 40 ps (and the same for
   ±300 and ±500 ps). ``benches/crossings.py`` now derives the slopes, the skew of zero charge
   and the lock_wide shifts from the charges and flags that the deck prints. The skew of zero
   charge is interpolated between sweep points, and a negative skew is fb early. lock_wide
   reads high from the named shift of the sweep on, and reads low at the shift before it. The
   reset pulse of the first detector reached 470 ps at slow_cold against the plan's 150 to 300
   ps, which cost only 0.16 ns of the 10 ns phase range, and its window moved from about 1 ns
   at tt to 0.6 to 1.4 ns over the crossings.

Lock window (``pfd_lock_tb.spice``)
   The deck runs three cycles each of fb late by 0.5 ns and 2 ns, then early by the same, and
   reads lock_wide late in every cycle. The pattern is right at every crossing, so the window
   flags the 2 ns pulses and passes the 0.5 ns ones in both directions. Every column is the
   repaired detector before its hold input. The first detector gave the same patterns, with
   2.26, 2.46, 2.29, 2.26, 2.33 and 2.38 ns at tt, slow_cold, fast_hot_low, ff_rc_high, tt and
   ss_rc_low.

   ======================  ============  ============  ============  ============  ============
   figure                  tt            slow_cold     fast_hot_low  ff_rc_high    ss_rc_low
   ======================  ============  ============  ============  ============  ============
   lock_wide, cycles 0–11  000111000111  000111000111  000111000111  000111000111  000111000111
   UP width, 2 ns (ns)     2.26          2.35          2.23          2.20          2.31
   ======================  ============  ============  ============  ============  ============

Loop filter (``lpf_tb.spice``)
   The elements follow the passive corner (C1 +12 and −12 %, R1 +10 to +12 % and −9 to −10 %
   against tt). vmid follows the varactors' steepest vtune, from 0.620 V at fast_hot_low to
   1.015 V at slow_cold. At fast_hot_low the filter drives 0.81 nA into vctrl at 0.4 V and
   5.3 nA at 1.3 V with hold low, against a few picoamperes at tt (a negative leak in the
   table is current out of the filter), which the loop cancels with a static offset well
   under 1 ps. At slow_cold C1 is still 52 mV off 200 ns after an empty start, when the
   first band count begins, and within 5 mV at 271 ns. At 30 MHz/V the first 70 ns of the
   1.28 µs window move its count by about 0.03 of a count, taking that decay as linear. The
   table is from one run of
   ``crossings.py --blocks lpf`` on the design of commit 65849af (schematic).

   =======================  ======  =========  ============  ==========  =========  ========
   figure                   tt      slow_cold  fast_hot_low  ff_rc_high  ss_rc_low  fast_hot
   =======================  ======  =========  ============  ==========  =========  ========
   C1 (pF)                  133.9   150.3      118.5         150.3       118.5      118.5
   C2 (pF)                  0.326   0.368      0.287         0.364       0.290      0.286
   C3 (pF)                  0.201   0.228      0.175         0.228       0.175      0.175
   R1 (kΩ)                  7.51    8.25       6.84          8.38        6.73       6.84
   R3 (kΩ)                  2.01    2.21       1.82          2.24        1.79       1.82
   leak at 0.4 V (nA)       −0.001  −0.002     0.806         −0.002      0.941      0.806
   leak at 1.3 V (nA)       0.004   0.002      5.27          0.001       1.60       1.38
   supply, hold off (nA)    0.03    0.02       2.1           0.03        1.6        2.2
   vmid (V)                 0.869   1.015      0.620         0.970       0.695      0.662
   hold supply (µA)         1245    837        1376          1345        1206       1747
   settling, empty (ns)     141     271        100           143         122        86
   settling, full (ns)      99      120        84            90          101        71
   C1 error at 200 ns (mV)  −0.7    −52.0      −0.03         −0.6        −0.2       −0.005
   =======================  ======  =========  ============  ==========  =========  ========

Peak detector (``pkdet_tb.spice``)
   The deck drives four detectors with nbias from the real reference and a 4 GHz tank through
   100 Ω a side, all with their hold cleared for the first 30 ns. The floor is the tank swing
   at which pk_hi rises on a cleared hold while the swing ramps up by 1 mVpp a nanosecond. The
   margin is the rise over a hold loaded at 200 or 100 mVpp before pk_hi follows, while the
   swing ramps up by 1.7 % of it every 10 ns. Both include the comparator's delay, which is up
   to 41 mVpp of the floor and 7 points of the margin. The settling instance holds 300 mVpp,
   drops to 100 mVpp, where pk_hi must stay low, and then steps to 400 mVpp. Settling down is
   the time for pk to come within 2 mV of its level 90 ns after the drop, and the pass is the
   time from the step to pk_hi. The detector works at every corner and crossing. The floor
   stays between 80 and 124 mVpp, and the margin between 7.1 and 16.1 % of a 200 mVpp hold.
   The margin is a share of the amplitude that grows as the amplitude falls, because the
   followers run in weak inversion. The current follows the reference's nbias (6.75 to
   16.2 µA, table above), so it reaches 278 µA at ss_rc_low, and the 10 µA copy on nbias,
   which is never switched, sets the off current. Every figure is a schematic run of the deck
   on the cell with the 64 µm² comparator pair (failure notes, detector kept a smaller code in
   one sample), the tt, ss and ff columns by ``make bench BLOCK=pkdet`` and the crossings by
   ``benches/crossings.py``. The first 16 µm² pair gave a floor of 74 to 115 mVpp, a margin of
   7.6 to 14.2 % and a pass of 18.7 to 32.6 ns. The 100 mVpp margin at fast_hot_low comes from
   the deck whose low ramp runs on to 60 %, and the other columns from the one that stopped at
   40 % and 340 ns, which is the same up to there.

   ====================  =====  =====  =====  =========  ============  ==========  =========
   figure                tt     ss     ff     slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   ====================  =====  =====  =====  =========  ============  ==========  =========
   floor (mVpp)          100.4  124.4  80.3   103.0      116.8         97.2        104.1
   margin, 200 mVpp (%)  11.1   13.4   9.8    7.1        16.1          7.6         13.7
   margin, 100 mVpp (%)  28.7   38.1   21.2   23.7       41.3          22.6        34.0
   hold less pk (mV)     −1.57  −1.69  −1.24  −1.78      −0.74         −1.93       −1.05
   settling down (ns)    31.9   37.5   26.8   38.4       23.6          38.9        25.3
   pass (ns)             31.2   36.8   26.9   41.1       24.9          39.7        24.3
   supply (µA)           176    180    180    114        256           121         278
   off supply (µA)       9.60   9.86   9.71   6.32       14.13         6.43        15.49
   tank load (fF)        6.32   6.05   6.66   6.12       6.56          6.26        6.42
   ====================  =====  =====  =====  =========  ============  ==========  =========

   pk_hi reads low with the hold just loaded and after the drop in every column. The hold sits
   0.7 to 1.9 mV under pk 5 ns after its load ends, so the margin the logic sees is that much
   smaller than the tap's 4 mV, and the hold then moves up by 0.6 to 1.8 mV over the next
   240 ns while the swing ramps. The cell as it stood before the repair stopped at slow_cold
   (failure notes, Peak detector stuck at slow_cold).

Varactor bias precharge (``vbias_settle_tb.spice``)
   The deck ramps the supply in 100 ns, follows the logic's enable timing, and reads vbias
   where the first band window opens against its settled value. fast_hot_low, ff_rc_high and
   ss_rc_low hold the row's 10 mV. slow_cold misses it by far. vbias opens the window at
   0.837 V against 1.047 V settled, 209 mV low.

   A copy of the deck with the precharge switch probed shows why. The replica sits at 1.02 V
   from the end of the supply ramp, but vbias climbs only to 0.826 V by the time en_vco rises
   at 1.13 µs. At 500 ns the switch, a pMOS with its body at vdd, sees 1.022 V between gate and
   source against a threshold of 1.060 V, so it carries 6.0 µA below threshold. Two repairs
   were tried and dropped (failure notes, varactor bias unsettled at the first band window), so
   the miss stands and is listed in ``signoff/pending``. The table is of the filter before its
   vmid followed the varactors. With that filter (commit 65849af) the deck reads 203.0 mV at
   slow_cold, and 3.84, 2.58 and 6.78 mV at tt, ss and ff (CI run of commit 6797403). The
   other crossings were not run again.

   ==========================  =====  =====  =====  ==========  ============  ==========  =========
   figure                      tt     ss     ff     slow_cold   fast_hot_low  ff_rc_high  ss_rc_low
   ==========================  =====  =====  =====  ==========  ============  ==========  =========
   vbias settled (V)           -      -      -      1.047       1.047         1.157       1.047
   vbias at the window (V)     -      -      -      0.837       1.044         1.151       1.044
   ``vbias_err_mv``            3.88   2.16   5.65   209.3 miss  2.27          5.35        2.76
   lvt switch (mV)             3.09   1.04   4.92   2.67        1.62          2.52        2.32
   rail switches (mV)          3.87   4.96   6.04   2.43        68.49 miss    3.00        6.13
   ==========================  =====  =====  =====  ==========  ============  ==========  =========

   The runs are of the schematic, 9 to 14 CPU-s each, through ``benches/crossings.py`` at the
   crossings and ``signoff sim`` at tt, ss and ff. The first row is the cell as it stands
   (commit 8a07365 at the crossings, 0afa059 at tt, ss and ff). The last two rows are the
   dropped repairs. A dash marks a figure that was not printed.

Bias events (``benches/bias_events.py``)
   The bias event bench runs through the logic's enables, trim codes and mode changes as a
   command bench like the tuning bench, with the preset of the crossing's process (ss: band 3,
   vtune held at 0.71 V; ff for fast_hot_low and ff_rc_high). At slow_cold, on the design with
   the peak detector on its own bias copy (commit 3fd8c49), the fb period moves by 3.78 ps and
   the bias lines by 0.53 mV through every event, in 144 s. An earlier run, with the detector's
   tails still switched onto nbias, gave 17.38 ps and 10.15 mV there (failure notes, peak
   detector enable still on nbias). The other three crossings ran on the design of commit
   61e6d65, one after another (151, 133 and 169 CPU-s). The ss column is the CI run of commit
   1c75610. Every crossing stays far inside the project's 20 ps and 10 mV.

   ==========================  =====  =========  ============  ==========  =========
   figure                      ss     slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   ==========================  =====  =========  ============  ==========  =========
   ``fb_period_change_ps``     4.39   3.78       2.22          3.72        2.97
   ``bias_dip_mv``             0.59   0.53       0.36          0.63        1.22
   ==========================  =====  =========  ============  ==========  =========

Band count (``benches/band_count.py``)
   The band count bench holds vctrl through a bias wait with the oscillator off and through two
   band windows one code either side of the lock band, and compares each window's frequency
   with a deck in which vctrl is forced to vmid. It takes the lock band, and through the
   logic's icp table the pump code, from the preset of a main corner. At a crossing that is the
   main corner with the same caps, because the band table follows the cap corner (tuning
   table above). slow_cold and ff_rc_high take the ss preset (band 3), and fast_hot_low and
   ss_rc_low the ff preset (band 11). The preset of the crossing's process, which the bias
   event bench takes, would have given ff_rc_high band 11 and ss_rc_low band 3, eight bands from
   the ones used here. With the cap corner's preset the two windows lie either side of 800 MHz
   at every crossing.

   Every crossing holds ``hold_vctrl`` (5 mV) and ``hold_count`` (0.25 count). ss_rc_low comes
   closest, 0.11 mV under the limit. vctrl moves furthest where the caps are low, as at ff, and
   over an oscillator cycle it stays within 0.27 mV of vmid, so nearly all of the figure is the
   varactors' 2f0 line. C1 stays within 0.11 mV of vmid. The runs are of the schematic of
   commit 8a07365, one crossing after another with the held and forced decks side by side, 150
   to 173 CPU-s a crossing. The tt, ss and ff columns are ``signoff sim`` of commit 17f8ddf
   (design review, U1), and a dash marks a figure that the review does not give.

   ===============================  ======  ======  ======  =========  ============  ==========  =========
   figure                           tt      ss      ff      slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   ===============================  ======  ======  ======  =========  ============  ==========  =========
   preset, lock band                tt, 7   ss, 3   ff, 11  ss, 3      ff, 11        ss, 3       ff, 11
   vmid (mV)                        -       -       -       798.0      816.4         892.7       807.1
   ``hold_vctrl_mv``                4.11    2.28    4.56    2.00       4.41          2.42        4.89
   vctrl, oscillator cycle (mV)     -       -       -       0.27       0.11          0.12        0.15
   C1 from vmid (mV)                -       -       -       0.08       0.07          0.11        0.09
   fast band, forced (MHz)          -       -       -       807.51     812.34        809.82      813.61
   slow band, forced (MHz)          -       -       -       785.36     796.59        787.77      797.52
   ``hold_count``                   0.0026  0.0003  0.0004  0.0006     0.0006        0.0004      0.0004
   ===============================  ======  ======  ======  =========  ============  ==========  =========

Multiplier core, extracted (``benches/ilfm_core.py``)
   The core's own bench of ``signoff/sopquint_ilfm.toml`` is the shortest that holds the ILFM,
   and the crossings script gives it the core's extracted netlist as the configuration names
   it (``build/layout/ilfm.pex.spice``, our extraction, capacitance only) and the other cells'
   schematics. The runs are of commit cb8e806, one after another, 24 to 26 s each. The tt, ss
   and ff column is ``signoff sim`` of the same commit. The fourth harmonic is the larger one
   everywhere, and every crossing holds hrr_core's 20 dB.

   ====================  =====  =====  =====  =========  ============  ==========  =========
   figure                tt     ss     ff     slow_cold  fast_hot_low  ff_rc_high  ss_rc_low
   ====================  =====  =====  =====  =========  ============  ==========  =========
   trim code kept        3      2      6      2          5             2           5
   fifth at tank (mV)    115.4  78.57  181.7  57.68      181.2         72.94       187.6
   ``hrr_db``            45.66  43.01  40.67  42.77      44.55         43.67       44.65
   ====================  =====  =====  =====  =========  ============  ==========  =========

Loop at the lock points (``benches/model.py``)
   The model bench's loop figures are those of every lock point that calibration can leave
   (README, Model bench). The 4 GHz spur part fails at slow_cold, because the spur bench's
   band choice lands on band 4, which needs 1.424 V for 800 MHz there, so the bench prints
   its other figures and exits 1. The runs are ``crossings.py --blocks model`` of commit
   39d39a3 (before) and of the filter of commit 1b3ad79 (after, the same to the printed digit
   on the filter of commit 65849af), schematic. The tt, ss and ff columns are ``signoff sim``
   of the same designs.

   =========================  =====  =====  =====  =========  ========
   figure                     tt     ss     ff     slow_cold  fast_hot
   =========================  =====  =====  =====  =========  ========
   vmid (V), before           0.850  0.817  0.878  0.798      0.906
   peaking (dB), before       0.75   1.44   1.61   1.86       3.00
   margin (°), before         64.0   63.7   63.6   59.4       54.1
   vmid (V), after            0.869  0.706  0.959  1.015      0.662
   peaking (dB), after        0.70   0.67   0.99   0.58       0.92
   margin (°), after          64.3   61.9   64.5   62.7       63.4
   bandwidth (MHz), after     1.60   1.22   1.43   1.66       1.45
   to (MHz), after            2.19   2.33   2.13   2.51       2.12
   =========================  =====  =====  =====  =========  ========

What was not run
----------------

The tables above other than the reference, the extracted core, the detector and pump, the
varactor bias and the band count were run before the reference's units became 4 by 2 µm, on
the schematic core.

Every block testbench, the tuning bench, the bias-event bench and the band count bench have
run at all four crossings. The detector and pump ran with the cell's hold input, in 188 to
265 CPU-s a run. The oscillator deck,
the tuning bench and the bias-event bench ran at the crossings before the varactor bias
precharge was added, and the lock window deck before the detector's hold input, and none of
them was run again. The detector and pump with the hold input did not run at ss and ff, and
the band count figures at tt, ss and ff are those of the design review. The band count bench
has not run at the crossings with the filter whose vmid follows the varactors.

The varactor bias precharge misses its row's 10 mV at slow_cold by far (203.0 mV, above), and
the case is listed in ``signoff/pending``. No other block stopped working and no other figure
that a row holds was missed. The crossings are not corners of the sign-off configuration, so
the case has no row of its own.
