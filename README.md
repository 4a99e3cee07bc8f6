# sopquint

sopquint is a 4.0 GHz clock generator for the PHY of a wide stacked-memory interface, built at
transistor level on the open SKY130 PDK at 1.8 V ±5 % from −40 to 125 °C. A charge-pump PLL locks
an 800 MHz NMOS LC oscillator to a 100 MHz reference through a fixed divide-by-8. An
injection-locked frequency multiplier (ILFM) with no free-running output takes the oscillator's
fifth harmonic to 3.90–4.10 GHz, so no divider runs above 800 MHz. In fallback mode the multiplier
is powered down and the 800 MHz clock is delivered for a lower speed grade. The architecture
follows *A Phase-Locked Loop With Injection-Locked Frequency Multiplier in 0.18-µm CMOS for V-Band
Applications* (Wu, Chen and Lo, IEEE Transactions on Microwave Theory and Techniques, 2009),
Section II.

```
ref_clk ─► PFD ─► CP ─► LPF ─vctrl─► VCO (800 MHz) ─► oscbuf ─┬─► DIV8 (CML ÷2, CMOS ÷2, ÷2) ─fb─► PFD
            │              └─► vwin    ▲ band[3:0]             ├─► ILFM (pre-generator ─► ILO tank, 4 GHz) ─┬─► outbuf ─► clk_out
            └─ lock window             │                       │        ▲ trim[2:0]                       └─► pkdet ─► pk_hi
                       control logic (not built yet) ◄─ pk_hi, fb, d200, lock_wide, vlow, vhigh
                                                               └─► outbuf (fallback input, 800 MHz)
```

## Results

Every figure below comes from the schematic (no block is drawn yet) and names the run that
made it. All of them are from one `signoff run signoff/sopquint.toml` of this design, run by
`.ci/run` on a clean clone (35.6 minutes on 8 cores, 98 CPU-minutes, verdict SIGNOFF OPEN).
The loop figures are from `benches/loop.py` (benches `loop_x5` and `loop_fb`). Rows that are not met or not built yet stand in
`signoff/pending`, which CI prints, and SIGNOFF OPEN is the verdict until they are done.

| row | limit | figure | run |
|---|---|---|---|
| lock_tt | locked = 1 at tt | 1 | loop_x5 at tt, transistor and settling runs |
| lock_corners | locked = 1 at every corner | 1 at tt, ss and ff | loop_x5, both runs |
| lock_fallback | locked = 1 at every corner | 1 at tt, ss and ff | loop_fb, both runs |
| power_x5 | at most 36 mW at tt | 25.4 mW | loop_x5 at tt, transistor run |
| fallback_swing | at least 400 mVppd | 974 to 1415 mVppd | loop_fb, transistor run |
| power_fallback (reported) | | 16.7 mW at tt | loop_fb at tt, transistor run |
| icp_r1_tempco (own row, R4) | within ±10 % | 0.62 % (29 % for the constant-gm leg) | iref_tempco at tt |
| trim_span_high, trim_span_low (own rows, R6) | 4.35 and 3.68 GHz | 4.386 and 3.630 GHz | ilfm_trim at tt |
| model_agreement | at most 20 % | not met: no model yet | |
| every other row | | not built yet, see `signoff/pending` | |

The lock runs in detail, one line a run of each bench:

| corner | mode | locked | transistor offset (ps) | transistor tail (% of step) | settling offset (ps) | settling tail (% of step) | clk_out cycles in 10 ref cycles | clk_out swing (mVppd) | power (mW) | Kvco (MHz/V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | x5 | 1 | 1.8 | 7.5 | -27.5 | 0.81 | 400 | 970 | 25.4 | 28.8 |
| ss | x5 | 1 | 18.6 | 15.1 | -20.3 | 0.86 | 400 | 1013 | 22.7 | 24.8 |
| ff | x5 | 1 | 15.5 | 7.3 | -32.6 | 0.57 | 400 | 891 | 29.3 | 21.3 |
| tt | fallback | 1 | 1.4 | 7.5 | -27.6 | 0.80 | 80 | 1201 | 16.7 | 28.8 |
| ss | fallback | 1 | 16.1 | 15.2 | -20.5 | 0.85 | 80 | 1415 | 14.0 | 24.8 |
| ff | fallback | 1 | 14.6 | 7.3 | -32.8 | 0.58 | 80 | 974 | 20.4 | 21.3 |

The offsets of the two runs differ because the settling run's fb comes from a behavioural
divider, whose edge has neither the real divider's delay nor its shape. The tail is the
largest error over the last ten cycles of a run, about that run's own offset. Against the
hold window of ±20 %, ss has the least room, about 5 points. The ss loop rings more than the others (its pump
current is lowest, because the pump reference follows vdd).

![lock transient at tt](doc/img/lock_tt_x5.png)

The plot is written by `make loop CORNER=tt MODE=x5` (`scripts/run_loop.py`); the one here was
drawn by the same plot function from the tt run of `loop_x5` in the table above. Random jitter and phase noise are not estimated yet.

## Blocks

Leaf cells are xschem schematics in `xschem/`, netlisted by `make netlist`, with junction areas
on every device. The levels above them are hand-written SPICE in `spice/`, with estimated wire
loads on the nets between blocks (the cells have none of their own yet): `osc_core` (oscillator, its coil, buffer and divider),
`mult_core` (ILFM, its coil and the peak detector) and `sopquint_analog`, the whole analog IP with
the logic's nets as ports. Coils are pi models with Q = 10 in `spice/coils.spice`, outside every
cell.

| cell | what it is |
|---|---|
| iref | constant-gm reference (10 µA units on nbias) and the pump reference, a fraction of vdd across a resistor drawn like R1 |
| pfd | TSPC phase-frequency detector with a slow NOR reset and a pulse-width lock window (lock_wide) |
| cp, cp_ota | current-steered pump with dummy switches, 150–375 µA in four steps, replica and dump amplifiers |
| lpf | third-order passive filter (R1 18 kΩ, C1 56 pF, C2 0.3 pF, R3 2 kΩ, C3 0.2 pF) with a hold switch to 0.85 V |
| vwin | window comparator on vctrl at 0.45 and 1.25 V |
| vco | NMOS cross-coupled LC oscillator, resistor tail, AC-coupled pfet_01v8 varactors, 4-bit MIM bank |
| oscbuf | CML buffer into the divider, the ILFM and the output buffer's fallback input |
| div8 | CML ÷2 with poly loads, CML-to-CMOS converter, two static CMOS ÷2 (d200 and fb) |
| ilfm | hard-switched pre-generator pair, cross-coupled ILO below unity loop gain, 3-bit trim bank, even-harmonic resistor |
| pkdet | peak detector on the ILO tank and a clocked comparator against six thresholds (thr[2:0]) |
| outbuf, outbuf_pre | CML output stage with the ILO input (x5 mode, through two pre-amplifier stages) and the oscillator input (fallback), selected by mode |

## Closed-loop benches

`loop_x5` and `loop_fb` are one script, `benches/loop.py`, in two modes. At the corner it first
fits the oscillator (two short transistor runs of `osc_core` with its real loads, at vtune 0.15 V
either side of the preset), then runs two lock runs.

- The settling run has the transistor pfd, cp, lpf and iref with a behavioural oscillator and
  divider fitted at that corner. It runs 60 reference cycles to reach its resting phase, then
  delays the reference by 500 ps and runs 300 more. `settling_settled` is 1 when the last 20
  cycles stay within ±2 % of the step about the offset taken over the ten cycles before the step.
- The transistor run has the whole analog IP on transistors, started from the preset codes and
  voltages with the reference edges placed on the first fb edges of the same deck (the divider
  has no reset, so the bench finds them with short runs of that deck). It runs 20 cycles of
  start-up, which are not counted, then 10 cycles in lock whose mean error is the static
  offset, then the same 500 ps step and 40 cycles.
  `transistor_count_ok` needs one fb edge in every reference cycle and, over the last ten
  cycles, 400 ±1 clk_out cycles in x5 mode (80 ±1 in fallback) with at least 400 mVppd.
  `transistor_sign_ok` needs the error to fall to half the step within 10 cycles, and
  `transistor_held` needs the last ten cycles within ±20 % of the step about the offset, with
  lock_wide low.

`locked` is 1 when all four hold. `power_mw` is the supply power of the transistor run over its
last ten cycles.

## Model bench and jitter budget

The model bench (`benches/model.py`, bench `model` of `signoff/sopquint.toml`) measures at its
corner every parameter that the loop model and the SystemVerilog block models need, writes them
to `params.txt` in its run folder, and prints the loop's figures and the random-jitter estimate.
Every measurement is a short run of the schematic through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`. Nothing is shared with the other benches.

| deck | what it measures |
|---|---|
| passives | R1, C1, C2, R3 and C3 from the admittance at vctrl at 1 kHz and 100 MHz, with vtune shorted and open, and vmid with hold asserted |
| vwin | the window comparator's thresholds, from a DC sweep of vctrl |
| pump | up and down current of every icp code into vctrl held at vmid, and the pump's current noise with both sources on |
| pfd | static offset (zero net charge between fb 40 ps early and 40 ps late), reset pulse width, and the lock window from pulses of 0.6 to 2.2 ns |
| loads, bands | the oscillator with oscbuf, the divider and multiplier inputs as their measured capacitance, every band at vmid ± 0.15 V from its own operating point |
| step | a 25 mV vtune step (the varactor load and the bias network behind it) and a 30 mV supply step (pushing) |
| divider | osc_core with the idle multiplier and outbuf: divider delay and the edge rates of oscbuf, fb and the fallback output |
| isf, osc_noise | 20 charge kicks of 1.5 % of the tank's peak charge in one transient, and `.noise` at 8 bias points of the cycle |
| ilo_ac | ILO resonance and Q of every trim code with the ILO pair on and off, the tank's and the pre-generator's noise, outbuf noise in both modes |
| ilfm | oscbuf driven by an 800 MHz sine through 100 Ω, the multiplier at the code nearest 4 GHz and outbuf: fifth-harmonic amplitude and output edge rate |
| pkdet | the tank amplitude at which each thr code trips, from a DC sweep scaled by the pre-amplifier's gain at 4 GHz |

`model/loop.py` holds the linear loop. Its open-loop gain is Icp/2π times the exact impedance
of the filter with the measured vtune load, 2π·Kvco/s, 1/8 and the detector's half-period delay.
The varactors sit between vtune and their gate node, which has the bias resistor and the
coupling capacitor to the tank, and the oscillator follows the voltage across the varactors. The
bench fits that network to the oscillator's frequency after a vtune step. At tt the oscillator
moves by 97 % of its final step within 2.5 ns, so the network costs the loop little.

The bench judges every band that can hold 780 to 820 MHz inside vtune 0.4 to 1.3 V, each with
the icp code that brings Icp·Kvco nearest the middle code's current at 20 MHz/V. It prints the
largest peaking, the smallest phase margin, and the unity-gain frequency furthest from 2 MHz
(`fc_mhz`, with `fc_min_mhz` and `fc_max_mhz`). The logic's own icp table replaces that rule once
it is built.

`model/budget.py` adds up the phase noise by source with the transfers of *Methods for the noise,
jitter and spur estimates* (section The loop's transfer),
takes the multiplier's output as 25·S_inj and the pre-generator term below ω_p and the ILO's own
noise above it, and integrates from 10 kHz to 50 MHz. The random jitter is an estimate. ngspice
has no periodic noise analysis, so the oscillator's noise comes from the impulse sensitivity
function and `.noise` at bias points of the cycle, and the buffers' from `.noise` at their
balanced operating point divided by their edge rate. The following are assumptions and not
measurements:

- the reference is a 100 MHz crystal with a −150 dBc/Hz floor and −130 dBc/Hz at 10 kHz, falling
  as 1/f³;
- the supply carries 30 nV/√Hz of white noise;
- each of the divider's four stages adds kT/C on 10 fF at the fb edge rate;
- the oscillator's noise at the preset band stands for every band;
- the detector thresholds leave out the comparator's offset.

### Results

Figures of the bench `model` from `signoff sim signoff/sopquint.toml model --corner C` on the
schematic. The loop figures are from the linear model with the measured parameters, and the
jitter and spur figures are estimates.

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| `peaking_db` | peaking | at most 1.5 dB | 0.75 dB | 0.76 dB | 0.96 dB |
| `pm_deg` | loop_margin (own) | at least 60° | 58.7° | 56.2° | 60.6° |
| `fc_mhz` | loop_bandwidth (own) | 1.5 to 2.5 MHz | 1.68 MHz | 1.77 MHz | 1.61 MHz |
| `jitter_x5_ps` | jitter_x5, estimate | at most 1.5 ps | 0.73 ps | 0.87 ps | 0.43 ps |
| `jitter_fb_ps` | jitter_fallback, estimate | at most 1.5 ps | 0.73 ps | 0.87 ps | 0.43 ps |
| `spur4g_dbc` | spur_4g, estimate (reported) |  | -118.7 dBc | -112.4 dBc | -124.9 dBc |
| `spur800_dbc` | reference spur at 800 MHz, estimate |  | -129.5 dBc | -123.3 dBc | -133.5 dBc |
| `fc_min_mhz` | smallest bandwidth |  | 1.68 MHz | 1.77 MHz | 1.61 MHz |
| `kvco_mhz_per_v` | Kvco at the preset band |  | 24.6 MHz/V | 27.7 MHz/V | 12.6 MHz/V |
| `ilo_loop_gain_max` | largest ILO loop gain over the trim codes |  | 0.73 | 0.60 | 0.97 |

The margin misses the project's own row of 60° at tt and ss with the first filter
(R1 18 kΩ, C1 56 pF and a 150 to 375 µA pump), as the design review expected (finding L1).
The pump's own noise sets most of the jitter (0.70 ps of the 0.73 ps at tt). Both sources
conduct during the reset overlap, and the pump's noise measured there is 54 pA/√Hz at tt. The spur figure holds only the pump's
mismatch during that overlap. Leakage and charge sharing are left out, so the spur bench's
figure is the one that counts. No lock time is printed yet, because the model's runner
`model/run_model.py` is not written (row `lock_time` in `signoff/pending`). Once it is there,
the bench runs it in both modes at 97.5, 100 and 102.5 MHz and prints the worst time of each
mode and of both. A model that does not lock leaves `lock_us` out, so that row fails while the
others are still judged, and a runner that fails for any other reason fails the bench.

Note that the band gain is the weak point of these runs. Each band is read 8 ns after a vtune
step in a 32 ns run, and the frequency is still moving then, most at ff. On the preset band the
bench reads 24.6, 27.7 and 12.6 MHz/V at tt, ss and ff, where the loop bench's 60 ns fit reads
28.8, 24.8 and 21.3 MHz/V. The loop figures above carry that error, and `signoff/pending` lists
it (`model_band_gain`). At ff the ILO's loop gain reaches 0.97 on trim codes 0 and 1, the case of
design-review finding L2.

![phase noise at 4 GHz at tt](doc/img/phase_noise_tt_4g.png)
![phase noise at 800 MHz at tt](doc/img/phase_noise_tt_800m.png)

The plots are written by `make budget CORNER=tt`. The ones here were drawn by its second step
(`model/budget.py`) from the tt run in the table, at the preset band 7.

### Loop study

`python3 model/loop.py --study` runs the linear model over Kvco 12 to 34 MHz/V, a vtune load of
1.2 to 2.0 pF, res ±14 %, cap ±11.5 % and vdd ±5 % (the pump current follows vdd and the inverse
of the res corner), with an icp table of eight steps of 16 %. The varactor bias network is taken
as 3.45 kΩ into 4.05 pF. These are model figures, not circuit runs.

| filter | at 20 MHz/V and 1.6 pF | least margin | most peaking | bandwidth |
|---|---|---|---|---|
| first schematic: R1 18 kΩ, C1 56 pF, 300 µA | 54.2°, 1.05 dB, 1.84 MHz | 46.8° | 2.04 dB | 1.31 to 2.13 MHz |
| re-solved: R1 7.5 kΩ, C1 134 pF, 720 µA | 64.8°, 0.58 dB, 2.01 MHz | 58.0° | 0.82 dB | 1.75 to 2.35 MHz |
| lower zero: R1 6.0 kΩ, C1 190 pF, 850 µA | 67.9°, 0.52 dB, 1.93 MHz | 61.6° | 0.73 dB | 1.69 to 2.25 MHz |

The re-solved filter keeps the peaking under 1.0 dB, but its margin falls to 58° at 34 MHz/V
with the 2.0 pF load, res high, cap low and vdd high. Lowering the zero to 1/(2π·6.0 kΩ·190 pF) holds 61.6° over the same spread,
at the cost of 56 pF more MIM (0.028 mm²) and a larger pump table (500 µA to 1.5 mA).

## Using it

Two commands set up a fresh machine. The first runs the main job, the second the tests:

```
make loop CORNER=tt MODE=x5
bash .ci/run
```

`bash .ci/run` installs what it needs and runs `make test`, which builds every netlist from
source, runs the unit tests and then `signoff run` on every configuration in `signoff/`.

| target | what it does |
|---|---|
| `make netlist` | netlists every xschem cell into `build/netlist/` |
| `make loop CORNER=tt MODE=x5` | the closed-loop bench at one corner (tt, ss, ff) in x5 or fallback mode, with progress, a summary and a plot of the lock transient in `build/` |
| `make bench BLOCK=vco CORNER=ss` | a block testbench (`benches/BLOCK_tb.spice`) at one corner, or `loop_x5` and `loop_fb` through signoff |
| `make check` | the unit tests of the measurement code |
| `make test` | netlists, unit tests and the whole sign-off |
| `make budget CORNER=tt` | the model bench at one corner through signoff, then the phase-noise plots of its estimate in `doc/img/` |
| `make rtl`, `layout`, `datasheet` | not built yet, listed in `signoff/pending` |

`PDK_ROOT` must name the folder that holds `sky130A`.

## Sign-off

The project needs `signoff`, which is installed on the machine and judges what the project has
built against the locked specification table `signoff/sopquint.limits.toml`. Its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which CI prints. The project writes no check of its own for what
signoff judges.
