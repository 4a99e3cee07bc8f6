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
                       control logic (rtl/)          ◄─ pk_hi, fb, d200, lock_wide, vlow, vhigh
                                                               └─► outbuf (fallback input, 800 MHz)
```

## Results

Every figure below comes from one `signoff run signoff/sopquint.toml` of this design, run by
`.ci/run` on a clean clone of commit 6797403 with an empty HOME (SIGNOFF OPEN, exit 0, 35 of 37
spec items met; the same run gave SIGNOFF PASS for the drawn core's configuration; 19.5 minutes
and 96.6 CPU-minutes on 8 cores in all, the README's first command included), unless a row
names another run. The
multiplier core (cell ilfm) is simulated as drawn, through our extraction, capacitance only, in
every bench that holds it (loop_x5, loop_fb, ilfm, model, ilfm_trim and bias_events), and every
other block from its schematic. The ilfm rows, the trim span and the loop rows are therefore
figures of the extracted core. Rows that are not met or not built yet stand in
`signoff/pending`, which CI prints, with their best figure and reason, and SIGNOFF OPEN is the
verdict until they are done. Random jitter and spur figures of the model bench are estimates.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lock_tt, lock_corners | locked = 1 | 1 | 1 | 1 | loop_x5, transistor and settling runs |
| lock_fallback | locked = 1 | 1 | 1 | 1 | loop_fb, transistor and settling runs |
| power_x5 | at most 36 mW at tt | 26.89 | | | loop_x5, transistor run |
| fallback_swing | at least 400 mVppd | 1162 | 1371 | 963 | loop_fb, transistor run |
| power_fallback (reported) | | 17.92 mW | 15.03 mW | 22.20 mW | loop_fb, transistor run |
| model_agreement | at most 20 % | 6.71 | 8.78 | 11.76 | loop_x5, transistor run against the model's own step |
| range_low | at most 3.90 GHz | 3.621 | 3.434 | 3.822 | tuning |
| range_high | at least 4.10 GHz | 4.398 | 4.216 | 4.520 | tuning |
| band_overlap | at least 30 % | 48.3 | 33.4 | 49.7 | tuning |
| hrr4 | at least 20 dB | 38.6 | 36.3 | 38.1 | ilfm, worst of 8 samples |
| hrr6 | at least 20 dB | 37.9 | 34.7 | 40.8 | ilfm, worst of 8 samples |
| out_swing | at least 400 mVppd | 764 | 508 | 763 | ilfm, worst of 8 samples |
| no_free_run | at most 5 mV | 0.001 | 0.001 | 0.023 | ilfm, worst of 8 samples and 8 codes |
| ref_spur | at most −42 dBc | −86.9 | −85.9 | −86.4 | spur, worst of 8 samples |
| peaking | at most 1.5 dB | 0.70 | 0.67 | 0.99 | model (linear loop at every lock point that calibration can leave) |
| jitter_x5, estimate | at most 1.5 ps | 0.31 | 0.38 | 0.34 | model |
| jitter_fallback, estimate | at most 1.5 ps | 0.31 | 0.38 | 0.34 | model |
| lock_time | at most 30 µs | 13.9 | 13.9 | 13.9 | model (block models around the logic) |
| spur_4g (reported) | | −77.9 dBc | −75.8 dBc | −70.7 dBc | model, the spur bench's loop through the multiplier's measured transfer |
| area (reported) | | 0.742 mm² | | | area, drawn core, coils and estimates (Area, below) |
| rtl_failures, rtl_unknowns, rtl_cases | 0, 0, at least 6 | 0, 0, 11 | | | rtl (no corner) |
| flow_violations, setup_slack, hold_slack | 0, at least 0 ns, at least 0 ns | 0, 0.189, 0.096 | | | flow (no corner, worst of its four cell corners with the 5 % derate) |

Rows of the project's own:

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| icp_r1_tempco (R4, L15) | within ±10 % | +0.62 % | | | iref_tempco |
| trim_span_high, trim_span_low (R6) | 4.35 and 3.68 GHz | 4.394 and 3.654 GHz | | | ilfm_trim |
| trim_order (S4) | at least 10 MHz a code | 82 | | | ilfm_trim |
| loop_margin (L1) | at least 60° | 64.3 | 61.9 | 64.4 | model, every lock point that calibration can leave |
| loop_bandwidth (L1) | 1.5 to 2.5 MHz | 1.60 | 1.22 (not met) | 1.43 (not met) | model, the lock point furthest from 2 MHz |
| clk_hrr (L10) | at least 30 dB | 46.8 | 39.2 | 38.9 | ilfm, worst of 8 samples |
| vtune_2f0 (L11) | at most 6 mVpp | 92.3 (not met) | 43.1 (not met) | 96.7 (not met) | vtune_ripple |
| bias_fb_period (T1) | at most 20 ps | 2.96 | 4.02 | 2.51 | bias_events |
| bias_dip (T1) | at most 10 mV | 0.45 | 0.59 | 0.38 | bias_events |
| hold_vctrl (U1) | at most 5 mV | 3.51 | 1.87 | 4.62 | band_count |
| hold_count (U1) | at most 0.25 count | 0.0013 | 0.0002 | 0.0007 | band_count |
| vbias_settle (U3) | at most 10 mV | 3.84 | 2.58 | 6.78 | vbias_settle |

The lock runs in detail, one line a run of each bench in the same CI run. In every one the logic
woke at the release two clean cycles short of lock, asserted lock and turned clk_out on 2.0
cycles later, and held lock to the end with lock_wide quiet.

| corner | mode | locked | icp code | transistor offset (ps) | pre-step spread (ps) | C1 drift (mV) | settling offset (ps) | settling tail (% of step) | pump gain at the step (µA) | model step error (%) | clk_out swing (mVppd) | power (mW) | Kvco (MHz/V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | x5 | 1 | 2 | −32.5 | 2.95 | −0.42 | −27.5 | 1.29 | 509 | 6.71 | 976 | 26.89 | 29.6 |
| ss | x5 | 1 | 2 | −36.4 | 1.41 | −0.37 | −24.0 | 1.39 | 431 | 8.78 | 782 | 23.68 | 32.5 |
| ff | x5 | 1 | 3 | −38.0 | 1.62 | −0.82 | −29.1 | 1.05 | 664 | 11.76 | 887 | 32.09 | 23.5 |
| tt | fallback | 1 | 2 | −32.8 | 3.19 | −0.43 | −27.5 | 1.29 | | | 1162 | 17.92 | 29.6 |
| ss | fallback | 1 | 2 | −34.0 | 1.92 | −0.31 | −24.1 | 1.41 | | | 1371 | 15.03 | 32.5 |
| ff | fallback | 1 | 3 | −33.7 | 3.32 | −0.63 | −29.1 | 1.04 | | | 963 | 22.20 | 23.5 |

The CPU time of each bench in the same run, on 8 cores shared by up to eight ngspice processes:

| bench | budget | tt | ss | ff |
|---|---|---|---|---|
| loop_x5 | 20 CPU-minutes | 5.0 | 4.7 | 5.5 |
| loop_fb | 10 CPU-minutes | 4.8 | 4.8 | 5.3 |
| ilfm | 60 CPU-s a sample | 50 to 56 | 50 to 52 | 57 to 60 (`block_bench_cpu`) |
| spur | 30 CPU-s a sample | 10 to 11 | 10 | 12 to 13 |
| model | 180 CPU-s | about 95 | about 89 | about 120 |
| tuning | 150 CPU-s | 40 | 26 | 45 |
| bias_events | 300 CPU-s | 62 | 53 | 64 |
| band_count | 240 CPU-s | 141 | 134 | 145 |
| flow | | 419 CPU-s, no corner | | |
| area | | 1.4 CPU-s of yosys | | |

The README's first command, `make loop CORNER=tt MODE=x5`, took 250 s and 301 CPU-s of the run
before `make test`. A loop bench's time goes into the transistor run (122 to 140 CPU-s for
about 330 ns), the settling run (89 to 129 CPU-s for 300 reference cycles), the held runs (35
to 56 CPU-s) and the fits (20 to 24 CPU-s), the sums in the table above. The same benches took two to three times as many
CPU-seconds in the earlier CI runs that the failure notes quote, on the machine of those runs.
The ilfm bench's detector run gives each code 100 ns and the hold the logic's 30 ns load (failure notes, smaller code kept at seed 6). The model bench's
figure is the sum of its deck times and the 4 GHz spur part (13 to 16 CPU-s), read from its
log, and leaves out the model's own Icarus runs.

![lock transient at tt in x5 mode](doc/img/lock_tt_x5.png)

The plot is drawn by the plot function of `scripts/run_loop.py` from `lock.json` of the tt run
of `loop_x5` in the CI run above, with the model's response to the same step. `make loop CORNER=tt MODE=x5` draws the same plot into `build/`.

### Drawn multiplier core

`signoff/sopquint_ilfm.toml` judges the multiplier core (cell `ilfm`) as drawn, against its own
row hrr_core, the fifth harmonic over the larger of the fourth and sixth at the ILO tank.
signoff hands the bench the core as our own extraction gives it (extraction for simulation,
below). The bench `ilfm_core` (`benches/ilfm_core.py`) takes the core from the netlist that
signoff hands it and the bias reference, oscillator buffer, peak detector and output buffer from their
schematic netlists, in the multiplier bench's circuit. An 800 MHz tank stand-in of 0.4 V a side
drives the oscillator buffer through 100 Ω, and the core's tank sits on its coil with the
detector and the output buffer's ILO input on it. One ngspice run takes every trim code from
rest for 8.5 ns, and we keep the code of largest fifth harmonic over the last two input cycles.

In the CI run of commit d83d616 the drawn core passed DRC, LVS and its row at every corner
(SIGNOFF PASS), with these figures from our extraction, capacitance only, and no mismatch. The
fourth harmonic is the larger one at every corner.

| corner | trim code kept | fifth at the tank (mV) | hrr_core (dB) | CPU-s |
|---|---|---|---|---|
| tt | 3 | 118.2 | 46.58 | 21 |
| ss | 1 | 80.0 | 44.43 | 21 |
| ff | 5 | 184.7 | 44.19 | 19 |

On the schematic (commit bad1e53, `signoff run signoff/sopquint_ilfm.toml --only spec -j 1`)
the bench kept codes 3, 1 and 6 and gave 45.98, 45.01 and 42.47 dB, because the drawn tank sits
about 5 % lower.

The bench keeps the multiplier bench's settling time of 6 ns, and by then the fourth and sixth
still carry some of the start. At ff, a copy of the bench whose runs took three more input
cycles kept code 6 and gave 47.77 dB in 51 CPU-s (`signoff sim`, schematic), because the
fourth at code 6 fell from 1.17 to 0.62 mV over those cycles. The figures above are therefore
low by up to about 5 dB.

The table compares
our own extraction with signoff's, both from the layout of commit 2aebc0d, capacitance only.
Ours comes from one `signoff run signoff/sopquint_ilfm.toml -j 1` of that commit (SIGNOFF PASS),
and signoff's from a copy of that configuration without the `extracted` key, run with
`--only pex,spec -j 1` in the same hour.

| corner | trim code kept | hrr_core, ours (dB) | hrr_core, signoff's (dB) | CPU-s, ours | CPU-s, signoff's |
|---|---|---|---|---|---|
| tt | 2 | 43.43 | 43.42 | 41 | 204 |
| ss | 0 | 45.93 | 45.92 | 32 | 188 |
| ff | 4 | 45.89 | 45.88 | 29 | 218 |

A whole run of commit d5a71ef, whose netlist differs only in the names of its inner nets,
gave the same figures in 38, 41 and 42 CPU-s. The CPU time follows the load of the machine.

The main configuration takes the drawn core. Its first trial there (the ilfm bench of a CI run
of commit 006e519) failed at ss, with a calibration fault at one sample and out_swing at
358.9 mV. Two changes fixed it. The reference's units became 4 by 2 µm, because the
1 by 0.5 µm core pair let the bias of every block spread by about 13 % a sigma across mismatch
samples, and the weakest ILFM samples sat at the detector's floor. C1 was drawn 21.85 µm, to put
the extracted tank's span back inside trim_span_high and trim_span_low. The failure notes (the
drawn core in the main configuration, trim span low on the extracted core, nbias beside the
enable track) give the steps and figures, and `doc/crossings.rst` has the core at the four
crossings.

### Area

The area bench (`benches/area.py`) adds up every analog block, the four coils and the logic.
The figures below come from one `signoff sim signoff/sopquint.toml area --corner tt` of commit
933ff03 (8 s and 7.5 CPU-s, of which yosys took 2.7), with the core's GDS that `make layout-gds`
wrote from the same tree. signoff gave:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| area estimate of every block, coils included, reported | no limit | 0.732 | mm2 | tt | 0.732 | 0.732 | measured on the schematic (stretch) |

The multiplier core is drawn, and we take the bounding box of `build/layout/ilfm.gds`. Every
other block is estimated from its schematic netlist. A transistor counts its gate (W × L) and
0.29 µm of source or drain beside each gate, as the kit's symbols give ad and as. A poly
resistor counts its body and a 2.16 µm head at each end, and a MIM capacitor W × L × MF. We
multiply transistors and resistors by 4, because at the 0.42 to 1 µm widths of most switches the
gate and diffusion are under half of the drawn device, and wiring, taps and guard rings take
about as much again. MIM capacitors are drawn as they stand and get 1.25 for the plate spacing.
The nine cp_ota and two outbuf_pre instances are counted through the hierarchy.

Each coil is an octagonal centre-tapped spiral on metal 5 at 2 µm spacing, sized with the modified
Wheeler expression (K1 = 2.33, K2 = 3.82) of Mohan et al., *Simple accurate expressions for
planar spiral inductances* (IEEE Journal of Solid-State Circuits, 1999). The inductance is read
from the coil models, and we take the smallest spiral whose DC resistance at the kit's typical
28.5 mΩ a square stays within the model's series loss, since a smaller one would not give the
model's Q. A keep-out of 25 µm is added on every side.

The logic is mapped by yosys onto sky130_fd_sc_hd (tt Liberty, lpflow cells kept out), and its
cell area is divided by a placement utilisation of 50 %. The OpenROAD flow in `flow/` will give
the placed area, and this figure does not depend on it.

| block | instances | µm² in all | how it was made |
|---|---|---|---|
| iref | 1 | 3 572 | estimate from transistors 259, resistors 180 and MIM 1 452 µm² |
| pfd | 1 | 616 | estimate from transistors 135, resistors 13 and MIM 16 µm² |
| cp | 1 | 14 696 | estimate from transistors 1 739, resistors 15 and MIM 6 144 µm² |
| cp_ota | 9 | 2 412 | estimate from transistors of 67 µm² each |
| lpf | 1 | 84 649 | estimate from transistors 173, resistors 205 and MIM 66 510 µm² |
| vwin | 1 | 891 | estimate from transistors 56 and resistors 167 µm² |
| vco | 1 | 34 773 | estimate from transistors 1 893, resistors 301 and MIM 20 799 µm² |
| oscbuf | 1 | 3 664 | estimate from transistors 354, resistors 91 and MIM 1 509 µm² |
| div8 | 1 | 1 198 | estimate from transistors 200, resistors 53 and MIM 149 µm² |
| ilfm | 1 | 13 522 | drawn, 74.83 × 180.70 µm |
| pkdet | 1 | 4 611 | estimate from transistors 268, resistors 89 and MIM 2 545 µm² |
| outbuf | 1 | 4 728 | estimate from transistors 746, resistors 95 and MIM 1 090 µm² |
| outbuf_pre | 2 | 1 019 | estimate from transistors 90 and resistors 38 µm² each |
| coil_vco | 1 | 405 594 | 6.00 nH, 4 turns of 49 µm, 587 µm across, 3.0 Ω DC |
| coil_ilo | 1 | 32 987 | 1.00 nH, 3 turns of 11 µm, 132 µm across, 2.4 Ω DC |
| coil_pre | 2 | 100 506 | 9.00 nH, 7 turns of 4 µm, 174 µm across, 22.2 Ω DC |
| logic | 1 | 22 594 | 11 297 µm² of cells at 50 % |
| total | | 732 033 | 0.732 mm² |

The coils are 74 % of the total, and the oscillator coil alone 55 %, because its model's 3.0 Ω
at Q = 10 and 800 MHz needs 49 µm turns. The total leaves out the top level's wiring between
blocks, supply decoupling and pads. The device estimate assumes a packed layout. Our own drawn
core, with its interdigitated pairs, dummies and substrate rings, is 2.30 times what the same estimate gives
for its schematic (5 876 µm²). If every estimated block grew by that much, the total would be
0.936 mm².

## Blocks

Leaf cells are xschem schematics in `xschem/`, netlisted by `make netlist`, with junction areas
on every device. The levels above them are hand-written SPICE in `spice/`, with estimated wire
loads on the nets between blocks (inside the cells, ilfm and outbuf carry their own, marked lvs_ignore): `osc_core` (oscillator, its coil, buffer and divider),
`mult_core` (ILFM, its coil and the peak detector) and `sopquint_analog`, the whole analog IP with
the logic's nets as ports. Coils are pi models with Q = 10 in `spice/coils.spice`, outside every
cell.

| cell | what it is |
|---|---|
| iref | constant-gm reference (10 µA units of 4 by 2 µm on nbias) and the pump reference, a fraction of vdd across a resistor drawn like R1. nbias feeds 10 µA copies, one a block, and each block mirrors its tails from its own local line, so an enable, mode change or trim step moves only its own block's line |
| pfd | TSPC phase-frequency detector with a slow NOR reset and a pulse-width lock window (lock_wide) |
| cp, cp_ota | current-steered pump with dummy switches, 360 µA to 1 mA in eight steps of 30 µA fingers, a replica amplifier with 4 pF on the sink gate, and eight dump followers |
| lpf | third-order passive filter (R1 7.5 kΩ, C1 134 pF, C2 0.3 pF, R3 2 kΩ, C3 0.2 pF) with a hold switch to vmid, which follows the vtune where the varactors are steepest (0.87, 0.71 and 0.96 V at tt, ss and ff, model bench, schematic) |
| vwin | window comparator on vctrl at 0.253 and 0.671 of vdd (0.45 and 1.21 V at 1.8 V), each at least 20 mV inside the pump's 0.4 to 1.3 V at every corner |
| vco | NMOS cross-coupled LC oscillator, resistor tail, AC-coupled pfet_01v8 varactors, 4-bit MIM bank |
| oscbuf | CML buffer into the divider, the ILFM and the output buffer's fallback input |
| div8 | CML ÷2 with poly loads, CML-to-CMOS converter, two static CMOS ÷2 (d200 and fb) |
| ilfm | hard-switched pre-generator pair, cross-coupled ILO below unity loop gain with a tail that steps with the trim code, 3-bit trim bank, even-harmonic resistor |
| pkdet | peak detector on the ILO tank with a hold of the best peak so far and a static comparator (pk_hi when the tank's peak beats the held one), biased from its own copy of nbias |
| outbuf, outbuf_pre | CML output stage with the ILO input (x5 mode, through two pre-amplifier stages tuned to 4 GHz, their coils outside the cell on tune1 and tune2) and the oscillator input (fallback), selected by mode |

### Multiplier core layout

The ILFM core is the one drawn block, because its tank's symmetry sets the even-harmonic
rejection and its parasitic capacitance moves the trim span. `layout/ilfm.tcl` draws it in
batch Magic from the kit's own device procedures and places and wires every device itself.
`make layout` writes `build/layout/ilfm.gds`, runs DRC, LVS and extraction through
`signoff/sopquint_ilfm.toml` and draws the picture below.

![ILFM core layout](doc/img/ilfm_layout.png)

The cell is mirror-symmetric about its vertical axis. The tankp net runs on a spine of fourth metal on
the left and tankn on the right, and each ends in a fifth-metal landing at the top, where the
coil lands (the coil stays a pi model outside the cell). From the top down we have C1, the trim
bank, the ILO pair with R1 and its tail, the trim tail units, and the pre-generator pair with
its tail. The bank's left units meet tankp and its right units meet tankn, with each bit's
switch and plate pulls between them. Both pairs are interdigitated in two-finger groups
(ABBA ...), with a shorted dummy group at each end and a substrate ring around them. The bias
and enable devices and XCL stand right of the tankn spine, and vdd, vss and the trim lines
reach the port tracks on the left edge.

LVS reads `build/netlist/lvs/ilfm.spice`, which xschem writes with its lvs_ignore switch, so the
wire-load capacitors C20 to C31 are left out. They are estimates for the schematic alone. In
`signoff/sopquint.toml` the ilfm cell has its layout and our extracted netlist, so every bench
that holds the ILFM (the loop benches, the ilfm, model, ilfm_trim and bias_events benches)
simulates the extracted core and not these estimates.

| figure | value |
|---|---|
| size | 74.8 × 180.7 µm |
| ilfm.area_um2 | 13 522 |
| ilfm.wiring_fF | 1067.3 |
| DRC | no error in the kit's KLayout deck or Magic's full rules |
| LVS | match |
| tankp to vss | 28.0 fF |
| tankn to vss | 49.4 fF |
| tankp to tankn | 49.9 fF |

The size, area, wiring capacitance, DRC and LVS come from `make layout` on commit cb8e806
(`signoff run signoff/sopquint_ilfm.toml --only drc,lvs,pex`), and the three tank capacitances
from our extraction of the same layout (`build/layout/ilfm.pex.spice`), capacitance only. C1 is
drawn at 21.85 µm, which puts the extracted tank's span at 4.394 to 3.654 GHz at tt. The mirror tails (XM3, XM7, XM42 to XM44)
keep the schematic's 1 µm fingers in rows, because they copy the W=1 diode XMLD.

#### Extraction for simulation

signoff's own extraction gives one device a finger, 507 in all, and the ilfm_core bench took
188 to 218 CPU-s a corner on it. We therefore extract the core ourselves. `make layout-gds`
runs `layout/ilfm_pex.tcl` after the drawing script, and it writes
`build/layout/ilfm.pex.spice` from a flat copy of the cell in batch Magic, in four steps:

1. Magic extracts capacitance only, with coupling, and no wire resistance.
2. ext2spice merges parallel fingers of equal W and L into one device with M
   (`merge conservative`). Every finger of a device here has the same width, so
   `merge aggressive` gave the same netlist.
3. ext2spice spreads each net's whole junction area and perimeter over its devices by width
   (`-d`). Without it a merged device carries its first finger's areas times M, which put
   19.0 µm² of source and drain on bit 0's switch against 14.65 µm² over its fingers.
4. `scripts/pex_names.py` gives the inner nets the schematic's names (ilo_tail, pg_tail, bias
   and the rest), by matching devices outward from the ports, so that testbench probes work on
   either netlist.

The ports come out in the schematic's order. `signoff/sopquint_ilfm.toml` names the file as the
cell's `extracted` netlist, so signoff matches it against the schematic and checks its
capacitance against Magic's, and the ilfm_core bench simulates it.

| figure | ours | signoff's |
|---|---|---|
| devices | 54 | 507 |
| wiring capacitance (fF) | 1075.7 | 1077.6 |
| tankp to tankn (fF) | 55.5 | 55.5 |
| tankp to vss (fF) | 27.8 | 27.9 |
| tankn to vss (fF) | 50.2 | 50.3 |
| junction area on tankp and on tankn (µm²) | 22.30 | 22.30 |
| ilfm_trim at tt, codes 0 to 7 (GHz) | 4.192 to 3.536 | 4.192 to 3.536 |

Every code of `ilfm_trim` at tt agrees to the last printed digit (4.192, 4.076, 3.966, 3.868,
3.774, 3.690, 3.610 and 3.536 GHz), and `signoff sim` took 9 s against 43 s of wall time. These runs of commit
d5a71ef used a copy of `signoff/sopquint.toml` under `build/` with the drawn ilfm cell added,
with and without our netlist. The schematic with its estimated wire loads gives 4.418 to
3.646 GHz in the same deck (`signoff sim signoff/sopquint.toml ilfm_trim --corner tt`).

Note that tankn carries 22 fF more to vss than tankp. The schematic puts the bottom plates of C1,
XC11, XC13 and XC15 on tankn and only top plates on tankp, and a bottom plate sees the
substrate, while the schematic's wire loads (C20 and C21) assume 20 fF on each side. The
extracted core also moved the trim span down: with C1 at 23.2 µm, `ilfm_trim` at tt put code 0
at 4.192 GHz against 4.442 GHz on the schematic without wire loads, below the 4.35 GHz of
trim_span_high. C1 is now 21.85 µm, and the extracted core gives 4.394 to 3.654 GHz at tt,
against 4.644 to 3.768 GHz for the schematic with its wire-load estimates, 5.4 % and 3.0 %
higher (`signoff sim` of `ilfm_trim` at tt, the second through a copy of the configuration
without the drawn cell; failure notes, trim span low on the extracted core).

## Closed-loop benches

`loop_x5` and `loop_fb` are one script, `benches/loop.py`, in two modes. At the corner it runs
these, each in its own ngspice process. The two fits, and the settling run beside the held runs,
go side by side only when the load average leaves a core free for each, because signoff already
runs benches side by side.

1. Two fit runs of `osc_core` with its real loads, vtune driven through 2 kΩ at 0.05 V either
   side of the preset level and stepped by 30 mV at 40 ns. They give the oscillator's gain and the vtune
   for 800 MHz, the charge that vtune takes per volt (the vtune load, with a lagging branch where
   one can be resolved), and the divider delay, traced from the tank through each stage to fb.
2. The settling run: transistor pfd, cp, lpf and iref with a behavioural oscillator and divider
   built from those fitted figures. It runs 60 reference cycles to reach its resting phase, then
   delays the reference by 500 ps and runs 240 more. `settling_settled` is 1 when the last 20
   cycles stay within ±2 % of the step about the offset taken over the ten cycles before the
   step. It also gives the detector's reset pulse at rest.
3. Held runs: the whole analog IP with the logic, vctrl held at a level through a bench switch
   and no reference. The fit's level is some mV off in the whole deck, because the fit drives
   vtune through a resistor, so the fb period of the first held run (the mean of its last two
   cycles of five) corrects it through the fitted gain, and a second or third run corrects it
   again through the secant of the runs so far, until the period is within 0.003 % of the
   reference period. The last held run gives the fb edges.
4. The transistor run: the same deck with the reference running on the held fb edges, late by
   minus the settling run's offset. vctrl is held until 2 ns after the first edge past 25 ns,
   so the charge that the varactors push into the filter while the tank builds up, and the
   pump's pulses before the reference is aligned, go into the bench switch. The logic wakes at
   that edge two clean cycles short of lock, asserts lock and turns clk_out on. Eight cycles
   after the release the count starts: 10 cycles in lock, whose mean error is the static
   offset, then the 500 ps step and 12 cycles after it in x5 mode (11 in fallback). The fb
   edges before the release must match the held run's within 20 ps, because the divider has no
   reset and another start state would put the reference on the wrong edge.
5. The model's step, in x5 mode: the block models (`model/`) take the same 500 ps step with the
   parameters measured here (the fit, the settling run's reset pulse, the pump's currents and
   the filter from the model bench's own decks, the held level and the transistor run's offset),
   except that the step's own pump code takes the charge that the detector and pump delivered
   a second of phase error over the settling run's first 12 cycles after the step (the
   least-squares slope of each cycle's charge on its error), because at 500 ps of skew that
   is well below the DC current (606 µA against 782 µA for code 3 at ff),
   and `step_error_pct` is the largest difference between the two responses over the 12 cycles
   after the step, as a share of the step (row `model_agreement`). In every earlier run with 40
   cycles after the step the largest difference fell 8 to 12 cycles after it. The step runs
   with fixed codes, so the model's ILO, detector and window parameters are written with values
   it accepts and marked in the parameter file. None of those blocks acts on fb in the step, and
   of them only the trim table is read, to pick the multiplier's trim code.

The pump code in every run is the one that the logic's icp table gives the preset band
(`benches/icp_table.py` reads it from the RTL).

The transistor run's figures:

| figure | holds when |
|---|---|
| `transistor_count_ok` | one fb edge in every counted reference cycle, and over the ten cycles before the step 400 ±1 clk_out cycles in x5 mode (80 ±1 in fallback) with at least 400 mVppd |
| `transistor_sign_ok` | the error falls to half the step within 10 cycles |
| `transistor_held` | the ten errors before the step lie within ±20 % of the step about the offset, and lock_wide stays low from the first counted edge to the end |
| `prestep_spread_ps` | the ten errors before the step lie within 10 ps of each other (2 % of the step) |
| `prestep_drift_mv` | the node of C1 moves by at most 1 mV over those ten cycles (134 pF × 1 mV over ten cycles is the charge of 25 ps of the tt pump current a cycle, 5 % of the step), so the loop is at rest |
| `logic_lock_held` | the logic's lock output rises after the wake and before the first counted edge, and stays high to the end, with cal_fault low |

`locked` is 1 when all of these hold and the settling run settles. `power_mw` is the supply
power of the transistor run over the ten cycles before the step. The output is counted there
too, because after the step the loop moves the phase by up to two 4 GHz cycles. The drift is read on C1's node and not on
vctrl, because C2 is only 0.3 pF, so each pump pulse lifts vctrl by tens of millivolts and it
decays through R1 over a few nanoseconds.

The held runs start the logic in the same state as the transistor run, with clk_out off,
because the enables at the operating point decide the divider's start state. With the logic
started locked in the held runs and waiting in the transistor run, the first fb edge fell half
a reference period apart and the bench stopped (failure notes, divider start state). The held
level is therefore found with clk_out off, and the loop takes up whatever the output stage's
turn-on moves in the eight cycles before the count.

The logic in the transistor and held runs is `rtl/` in d_cosim (see Logic in the transistor
run). Its lock and loss-of-lock detection, the reference watchdog and the clk_out gate act
during the run, and it drives every code and enable through 1 kΩ.

The transistor decks (fits, held and transistor runs) solve with KLU at reltol 1e-3. On a held
run at tt this took 60 CPU-s against 75 at 1e-4 with the default solver, and moved the fb edges
by at most 0.9 ps. The settling run stays at 1e-4, because at 1e-3 its resting offset moved by
6 ps and its response to the step by up to 8 % of the step from cycle to cycle.

## Control logic

The control logic is synthesisable SystemVerilog in `rtl/`, one module a file, with
`sopquint_logic` as its top. It runs on ref_clk, except for the band counter (d200) and the
reference watchdog (fb). `make rtl-synth` reads it into yosys with `read_slang` and synthesises
it, and fails on any latch.

After reset release the logic enables the bias for 100 reference cycles. It then enables the
oscillator, holds vctrl at vmid with the detector in reset and runs a binary search on
band[3:0]. Each step settles for 20 cycles and counts both edges of d200 over a 128-cycle
window, so an oscillator at exactly eight times the reference reads 512 (one count is 1.56 MHz
at the oscillator with a 100 MHz reference). Higher band codes are slower, so a trial code whose
count is above 512 keeps its bit. A fifth window measures the neighbour of the result, and the
code whose count is nearer 512 is kept.

The loop is then released for 200 cycles. If vwin reports vctrl below about 0.45 V (vlow,
0.253 of vdd) the band steps one code slower, and above about 1.21 V (vhigh, 0.671 of vdd) one
code faster, at most twice. A vwin flag
counts only after 16 consecutive reference cycles, so a pump pulse on vctrl is never taken for
a band or drift error. After 32 clean lock-window cycles, x5 mode runs the trim search. Lock is
asserted and clk_out ungated after 64 clean cycles. A run of 2048 cycles without enough clean
cycles restarts the band search.

The trim search keeps the trim code at which the tank amplitude peaks. The detector holds the
best peak found so far, and pk_hi is high while the current code's peak lies above the held one
by the detector's margin, about 4 mV at the detector's peak node, which is 7 to 16 % of a
200 mVpp tank swing over the corners and crossings and more at lower swings (`pkdet_tb.spice`,
*Crossings*). The comparator's offset (2.3 mV σ at tt) moves the margin from die to die, and by
our estimate a code 10 % below the held one near 180 mVpp still passes on about 4 % of dies
(failure notes, detector kept a smaller code in one sample). The search clears the hold to the
detector's floor (thr[1]) and sweeps trim from 0 to 7, 20 cycles a code and 40 on code 0 while
the detector's bias starts. It reads pk_hi 5 cycles before each code ends, and on a pass it
keeps that code and loads the current peak into the hold (thr[0]) for 3 cycles. The last code
that passed is the result. When no code passes the floor, cal_fault is set and the ILFM is
turned off. No threshold follows a bias here, because every decision but the floor compares two
peaks through the same detector. cal_fault gates clk_out in x5 mode only, and it is cleared,
with the ILFM on, at the start of every trim search.

While locked, the logic drops lock on any of these:

- lock_wide in 4 of the last 16 reference cycles;
- a 128-cycle count more than 8 counts (two whole fb cycles) away from 512, or no count at all;
- the watchdog, after 8 fb cycles with no reference edge.

Loss of lock gates clk_out and sets lock_lost. With auto_recal set the logic restarts from the
band search, and without it waits for 64 clean cycles again. A vwin flag while locked sets the
drift flag, and with auto_recal set it also restarts the calibration.

For example, with the typical planning parameters (`tests/cases/model_params_typical.txt`) the
model locks in 12.6 µs in x5 mode, at band 8 and trim 4 (3.967 GHz, the code nearest the 4.0 GHz
target), and in 11.4 µs in fallback mode. These are model figures from `make rtl`, cases x5_lock
and fallback_lock.

### Registers

The register block leaves reset two reference cycles after rst_n rises. Unused bits read 0.

| address | bits | field | reset | access |
|---|---|---|---|---|
| 0x0 | 1:0 | mode (codes below) | 0 | rw |
| 0x0 | 2 | auto_recal | 1 | rw |
| 0x0 | 3 | recal, restarts from the band search | 0 | write 1, reads 0 |
| 0x1 | 0 | lock | 0 | ro |
| 0x1 | 1 | cal_fault | 0 | ro |
| 0x1 | 2 | drift | 0 | w1c |
| 0x1 | 3 | mode_refused | 0 | w1c |
| 0x1 | 4 | ref_lost, live from the watchdog | 0 | ro |
| 0x1 | 5 | lock_lost | 0 | w1c |
| 0x1 | 6 | active mode (1 is fallback) | 0 | ro |
| 0x2 | 3:0 | sequencer state | 0 | ro |
| 0x2 | 5:4 | vwin band steps in the last acquisition | 0 | ro |
| 0x3 | 3:0 | band | 8 | ro |
| 0x4 | 2:0 | trim | 0 | ro |
| 0x4 | 6:4 | thr, the detector's hold control (bit 4 loads, bit 5 clears, bit 6 is 0) | 0 | ro |
| 0x5 | 7:0 | last count, bits 7:0 | 0 | ro |
| 0x6 | 1:0 | last count, bits 9:8 | 0 | ro |
| 0x8 to 0xF | 2:0 | icp code of band 2·(address − 8) | from the table | rw |
| 0x8 to 0xF | 6:4 | icp code of band 2·(address − 8) + 1 | from the table | rw |

The icp output is the table entry of the current band. Each entry resets to its band's code in
`rtl/sopquint_icp_reset.sv`, which `scripts/icp_table.py` generates from a tt run of the tuning
bench (`scripts/tuning_tt.json`). The script takes each band's gain between 0.70 and 1.00 V, where
the band search leaves vtune, and picks the code whose current times that gain lies nearest
1.07 times the loop's design value (the middle code's current at 20 MHz/V, the rule of
`model/loop.py`). The extra 7 % is for the slow corner, where the pump and the gain together fall
by about 30 %. Bands that do not reach 780 to 820 MHz at tt take their gain from a straight line
through the measured ones. Today's table is code 1 on bands 0 and 1, code 2 on bands 2 to 10 and
code 3 on bands 11 to 15.

| mode code | mode |
|---|---|
| 0 | x5, 3.90 to 4.10 GHz from the ILFM |
| 1 | fallback, the 800 MHz clock with the ILFM off |
| 2 | tripler for the 2.4 GHz grade, not built: reads back, is refused and sets mode_refused |
| 3 | reserved, refused in the same way |

A refused code leaves the active mode as it was. A valid mode change while locked or in a
calibration fault gates clk_out, switches the mode, runs the trim search in x5 mode and ungates
after 64 clean cycles. The sequencer states are 0 bias, 1 band start, 2 band settle, 3 band count,
4 acquisition, 5 acquisition run, 6 trim, 7 lock wait, 8 locked and 9 calibration fault.

### Clock domains

| domain | clock | contents |
|---|---|---|
| reference | ref_clk | sequencer, trim search, lock monitor, registers and icp table, count window timing |
| d200 | d200, both edges | band counter, one half on each edge |
| fb | fb | reference watchdog |

The band counter sits in the d200 domain, one half on each edge of d200 with its own reset
synchroniser, so that a window opening or closing on a d200 edge moves the summed count by one
at most, and no low bit is ever sampled. The watchdog sits in the fb domain
because every rule in the reference domain stops with the reference.

| crossing | from, to | synchroniser |
|---|---|---|
| count window | reference, d200 | two flops in each half |
| counter active | d200, reference | two flops for each half; the counts are read only after both flags fall |
| count value | d200, reference | none, both counts are static while they are read under that handshake |
| ref_toggle | reference, fb | two flops and a change detector |
| ref_lost | fb, reference | asynchronous set, released by two flops; it also gates lock and en_out directly |
| lock_wide, pk_hi, vlow, vhigh | analog, reference | two flops |
| rst_n | input, every domain | asynchronous assertion, release through two flops of that domain |

### Block models and testbench

`model/` holds real-number SystemVerilog models of the detector and pump, the filter with the vtune
load and the varactor network, the oscillator, the divider, the ILFM, the peak detector, vwin and
the output buffer, with assertions on the codes and on lock. They read a parameter file of
`name value` lines in SI units (`model/params.py` lists the names). A missing, unknown or garbled
name stops the run. `model/run_model.py` runs them around the logic in Icarus:

```
python3 model/run_model.py --params FILE --mode x5 --fref 97.5e6 --workdir DIR
python3 model/run_model.py --params FILE --mode x5 --step-ps 500 --band 8 --icp 4 --csv OUT --workdir DIR
```

The first prints `lock_us` and exits non-zero when the model does not lock or an assertion fails.
The second starts in lock with fixed codes, delays the reference by 500 ps after 10 cycles and
writes fb minus reference for each of 50 cycles.

`make rtl` (`tb/run_rtl.py`) runs the testbench `tb/sopquint_tb.sv`, which closes the logic's loops
around the models, in Icarus and in Verilator, and then a reset test in Icarus. It prints
`failures`, `unknowns` and `cases` for signoff's bench `rtl`.

| case | parameters | what it shows |
|---|---|---|
| x5_lock | typical | lock, band and the trim code at the tank's peak, tripler code refused |
| fallback_lock | typical | lock with no trim search and the ILFM off |
| cal_fault | typical, injection cut to 5 % | cal_fault set, clk_out gated, no lock |
| fault_fallback_x5 | same | fallback locks with cal_fault set, the return to x5 clears it at the trim search |
| loss_relock | typical | a 45 MHz oscillator jump drops lock, sets lock_lost, and the band search relocks |
| band_off | every band at 12 MHz/V | the oscillator runs one band step fast while held, vwin steps back to the right band |
| stopped_reference | typical | lock and clk_out drop within 12 fb cycles, relock when the reference returns |
| edge_windows | no offset, mismatch or divider delay | count windows open and close on fb edges, counts stay 511 to 513 |
| half_step | typical, every band moved so that the target lies 1.5 MHz either side of the half-step | at 97.5, 100 and 102.5 MHz and twenty reference phases each, the search keeps the nearer band |
| end_code | fast corner, large tank, 97.5 MHz | the peak lies at code 7 and code 7 is taken |
| icp_table | typical | every icp entry after reset matches the generated table (read apart from the logic), the icp output matches it on each band the search tries, and a written entry reaches the output |
| reset | typical | every output and register known from reset on (Icarus) |

The last `make rtl` here passed every case in both simulators (`failures = 0`, `unknowns = 0`,
`cases = 11`, block models with the planning parameters), in about 101 CPU-seconds on this
shared 8-core machine (commit 847960c). In half_step, a copy with the former 3.125 MHz counter
kept the farther band in 2 of 120 searches in each simulator, both at 102.5 MHz with the target
below the half-step. With the `watchdog_on_reference` fault patch applied to a copy, the bench reported 210
failures, all in stopped_reference. In icp_table the search tries bands 8, 4, 6 and 7, which all
hold code 2, so the written entry and the readback of all sixteen entries carry the other codes.
A copy whose register block reset every entry to code 2 failed that case 7 times (bands 0, 1 and 11
to 15, Icarus).
### Logic in the transistor run

The logic runs inside the transistor decks of `loop_x5` and `loop_fb`, in Icarus through
ngspice's d_cosim.
`tb/sopquint_cosim.sv` wraps `sopquint_logic` with one-bit ports and starts it locked, or, with
LOCK_SHORT above zero, in the lock-wait state that many clean cycles short of lock with lock and
clk_out off. The calibration result (band, trim, thr, the icp table, the mode and the enables)
is forced from time zero, a reset at time zero clears every other flop, and 1 ps later the reset
synchronisers are released and the forces removed. The product RTL has no switch for this.
`benches/logic_cosim.py` compiles the wrapper with a corner's preset codes and returns the deck
lines, with the logic's reference input on a net of the bench's choice.

| path | model | setting |
|---|---|---|
| ref_clk, fb, d200, lock_wide, pk_hi, vlow, vhigh into the logic | adc_bridge | threshold vdd/2, 20 ps delay |
| the logic | d_cosim, Icarus (`ivlng`) | 300 ps from an input edge to an output |
| codes, enables, hold, mode, lock and cal_fault out of the logic | dac_bridge | 0 V to vdd with 100 ps edges, then 1 kΩ into the port |

lock and cal_fault each drive 10 fF. Two details are easy to trip over. d_cosim holds every
output low until the first time step, so the operating point would see the logic switched off.
An output that starts high therefore leaves the wrapper inverted and is inverted back by an
XSPICE inverter, and the operating point sees the preset codes. Any XSPICE device also makes
ngspice cut trtol from 7 to 1 for the whole circuit, which slows the transistor run and changes
its time steps, so the deck lines set it back to 7 (`set xtrtol=7`).

`make cosim-demo` runs `benches/cosim_demo.py` at tt. The whole analog top is on transistors in
fallback mode, with the logic in d_cosim and a reference through 50 Ω. Two short runs place the
reference edges on the first fb edges, and then three runs of 15 reference cycles follow: with
the logic, with the logic and a reference that stops after 3 clock edges, and with the codes from
DC sources behind 1 kΩ instead of the logic.

The last `make cosim-demo` here gave these figures, all from the schematic.

| figure | value | run |
|---|---|---|
| codes at the ports at the end | band 7, icp 1, trim 3, thr 0, en_bias, en_vco, en_out and mode high, en_ilfm and hold low, every one within 25 mV of its rail | with the logic |
| lock | high from the operating point to the end, cal_fault low | with the logic |
| lock_wide | high only before the first reference edge (last at 7.7 ns) | with the logic |
| lock after the reference stops | falls 121.6 ns (12 fb cycles) after the last reference edge, en_out low | reference stopped |
| phase error, fb against the reference | within 0.001 ps of the run without the logic in every cycle | with the logic, DC codes |
| time points, 162 ns | 16684 with the logic, 16684 without | with the logic, DC codes |
| CPU, 162 ns | 333.8 s with the logic, 296.6 s without (+12.6 %) | with the logic, DC codes |

The step count is the same with and without the logic, so the extra CPU time is the bridges' and
d_cosim's own work. Note that the machine ran at a load average near 10 on 8 cores, and an earlier
run of the same decks gave 328.1 s against 253.2 s (+30 %), so these CPU figures are only a rough
guide. The en_vco port sits 24 mV below the rail because its load draws current through the 1 kΩ,
exactly as with the DC sources.

### Logic flow

`flow/run.py` takes `sopquint_logic` from `rtl/` to a routed and filled layout through the kit's
stock OpenROAD-flow-scripts on sky130hd, with `flow/config.mk` and `flow/constraints.sdc`, and
prints the bench's figures. It runs `make -f $FLOW_HOME/Makefile` in `build/flow` (the bench
`flow` uses its own run folder) with NUM_CORES at the machine's core count but at most 2 and
TMPDIR set to /tmp, because yosys-abc hangs on a long TMPDIR. Synthesis reads the RTL through
read_slang, flattens it and maps without yosys's own abc pass (`-noabc`), because that pass
turns adders into slow ripple chains on this platform. The flow repairs setup and hold at two
corners with 0.1 ns of margin each, with the 5 % derate already in the constraints.

When the flow is done, `flow/check.tcl` runs in openroad on `6_final.odb`, once for the layout
and once for each corner with that corner's Liberty alone loaded. The layout check runs the
detailed router's DRC on the filled layout and the antenna check, and reads the die, core and
cell areas. Each timing check reads the project's constraints, sets the ±5 % derate again,
propagates the clock trees and reads the flow's extracted parasitics (`6_final.spef`).
`flow/reports.py` reads those logs and reports, and any missing, unfinished or garbled one
stops the bench with a non-zero exit. `make flow` runs the same script.

| corner | Liberty | use |
|---|---|---|
| slow | ss, −40 °C, 1.60 V | repaired and timed |
| fast | ff, −40 °C, 1.95 V | repaired and timed |
| slow_hot | ss, 100 °C, 1.60 V | timed |
| fast_hot | ff, 100 °C, 1.95 V | timed |

The kit has no view at 1.71 V, so the slow corner takes 1.60 V, and at that supply the cells are
slower cold than hot. Both hot views are timed as well, so that a layout on which the order
turns is still caught.

The clocks are timed at the fastest they can reach. The oscillator tops out at 904 MHz on
band 0 at ff (`range_high`, 4.520 GHz, is five times that), and vctrl can pass the tuning
bench's 1.3 V during acquisition, so we time fb and d200 for a 950 MHz oscillator.

| clock | period (ns) | source |
|---|---|---|
| ref_clk | 9.75 | the reference, 100 MHz, and up to 102.5 MHz in the model's lock runs |
| fb | 8.4 | the oscillator divided by 8 |
| d200 | 4.2 | the oscillator divided by 4 |

Every clock has 0.1 ns of uncertainty and 0.15 ns of transition at its port. The register port
has 2.0 ns of input and output delay on ref_clk. The crossings of the Clock domains table are
constrained as follows.

| path | constraint | reason |
|---|---|---|
| lock_wide, pk_hi, vlow, vhigh in | false path | two flops (flag_sync) |
| rst_n in | false path | asserted without a clock and released through two flops in each domain |
| ref_clk to d200 | false path | window reaches the d200 domain through two flops |
| ref_clk to fb | false path | ref_toggle reaches the fb domain through two flops |
| d200 to ref_clk | at most 9.75 ns, clock latency left out | both halves' active flags return through two flops, and the two counts, which have none, are read through their adder two reference cycles after their last change |
| fb to ref_clk | at most 9.75 ns, clock latency left out | ref_lost clears ref_ok_sync without a clock and is read live in the status register |
| codes, enables, lock and cal_fault out | at most 9.75 ns | the analog blocks sample none of them |

The bench prints `violations` (routing DRC, antenna nets, and slew, capacitance and fanout
violations at every corner), `setup_slack_ns` and `hold_slack_ns` (the worst of all four
corners, with the derate) and `area_um2`, the die area. The DRC count is the larger of the check
on the filled layout and the router's own last report.

One `signoff sim signoff/sopquint.toml flow --corner tt` of commit 847960c gave these
figures, from the routed layout with the flow's extracted parasitics, in 280 s on 2 cores and
447 CPU-s. The placement density is 0.48, because at 0.5 one li1 notch at a nor3_1 output
survived routing (failure notes, logic flow).

| figure | value | row |
|---|---|---|
| violations | 0 (routing DRC 0, antenna 0, slew, capacitance and fanout 0) | flow_violations, at most 0 |
| setup_slack_ns | 0.189 (slow, band counter in d200) | setup_slack, at least 0 |
| hold_slack_ns | 0.096 (fast) | hold_slack, at least 0 |
| area_um2 | 50715 die (48647 core, 17967 in cells) | reported |

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| slow | 0.189 | 0.271 |
| fast | 3.036 | 0.096 |
| slow_hot | 0.496 | 0.374 |
| fast_hot | 3.021 | 0.112 |

The tightest path is the rising half's 9-bit count at d200's 4.2 ns, which leaves little room
for a faster oscillator at the slow corner.

## Block benches

Four command benches of the sign-off configuration measure the blocks at tt, ss and ff. They
share `benches/blockrun.py` (environment, decks, ngspice runs) and `benches/blockmeas.py`
(the measurements, tested in `tests/test_blockmeas.py` and `tests/test_blockbenches.py`).
Each bench first solves one operating point and hands it to its later decks as `.nodeset`
lines, because the oscillator's operating point otherwise needs gmin and source stepping at
every transient.

- `tuning` (`benches/tuning.py`) runs `osc_core` (oscillator, coil, oscbuf and div8) with the
  real iref, all 16 bands at vtune 0.4 and 1.3 V, one 19 ns transient a point, read from 11 to
  19 ns. At tt the bands that reach 780 to 820 MHz then run at 0.70 and 1.00 V for 26 ns, read
  from 18 to 26 ns, which gives their gain where the band search leaves vtune, for the icp table
  (see Registers). At ss and ff the model bench reads those gains instead. It prints
  `fout_min_ghz` and `fout_max_ghz` (five times the oscillator), `overlap_min_pct` (adjacent
  codes, as a share of the narrower band) and writes both gains of each band to `bands.md` and
  `tuning.json` in its run folder. The curve is steepest near vmid, so the gain from 0.4 to
  1.3 V reads about a third below the middle one (band 7 at tt: 20.5 against 28.3 MHz/V). Against a 60 ns run an earlier 14 to 25 ns read gave the low end of band 0 about
  0.5 MHz high at ss, which makes the overlap a little smaller, not larger. Against that read
  at tt the range moves by under 0.1 % and the overlap by 0.02 points, while band 0's gain
  reads 26.1 against 24.1 MHz/V, so the settled band gains are the model bench's.
- `ilfm` (`benches/ilfm.py`) drives oscbuf from a sine of 0.8 V differential peak through 100 Ω
  a side, with `mult_core` (ILFM, coil, peak detector and their trim wiring) and outbuf into
  100 fF a side, and the sample's mismatch. An AC scan gives every trim code's tank resonance and,
  with the gm of the ILO pair at that code's operating point, its small-signal loop gain. Every
  code then gets a transient from rest in which the drive steps from 780 to 800 to 820 MHz (5, 4
  and 4 input cycles, continuous phase), and the tank's peak-to-peak over the last cycle of each
  input is that code's swing. The transistor detector then makes the search's decisions. One
  detector for each input, in one run with the bench's own iref, sees a 4 GHz stand-in for the
  tank that steps through the codes' swings at five times the input, 100 ns a code after a 15 ns
  lead in which the hold is cleared. The bench stands in for the logic's flops with a
  track-and-hold that takes pk_hi 35 ns before each code ends and, when it is high, loads the
  detector's hold over the next 30 ns, as long as the logic's thr[0] pulse. The last code whose
  pk_hi was high is the chosen one, and a run in which none passes fails as a calibration fault.
  The detector passes 27 to 37 ns after a step at tt, ss and ff (`pkdet_tb.spice`), so the bench
  needs 100 ns a code, where the logic gives it 20 reference cycles. The chosen code
  then gets a transient from rest whose last two input cycles give the figures. A last transient
  injects every code for 2.5 ns at the input nearest its resonance, stops the input on a zero
  crossing and reads the tank 20 ns later. Every transient follows a `reset` (see the failure
  notes). The decks use the KLU solver, which gives the same figures as Sparse 1.3. The log
  gives the swing, loop gain and idle amplitude of every code.
- `spur` (`benches/spur.py`) measures the oscillator at the corner first, in one ngspice
  session: bands 0 and 15 at 0.85 V pick the band that reaches 800 MHz, two runs of that band
  at 0.7 and 1.0 V give the gain, and an AC run gives the vtune load at 100 MHz as a series R
  and C. The transistor pfd, cp, lpf and iref then run 30 reference cycles around that gain,
  with the pump code that the logic's icp table gives that band (`icp_table.code`, code 2 on
  bands 2 to 10 and 3 on bands 11 to 15 after reset), its width read from the pump's ports.
  The loop starts near rest, with the phase 60 ps early and C1 held at the vtune for 800 MHz
  through a bench switch for 16 cycles, so the charge of the pump's own start-up goes into the
  switch and not into C1. After 4 free cycles, the 100 MHz component of vtune over the last 10
  cycles (10 MHz bins) gives the sideband 20·log10(Kvco·Vm/(2·fref)). The bench prints how far
  the phase error (a straight line through the 10 errors, `phase_drift_ps`) and C1
  (`c1_drift_mv`) move over those cycles, to show that the loop is at rest. The deck runs at a
  charge tolerance of 1 fC. The reference source has breakpoints 100 and 200 ps ahead of each
  edge, and the bench stops when a step across an fb edge in the window is longer than 60 ps.
  The table gives runs of `signoff sim signoff/sopquint.toml spur --corner C` of commit
  c04b3e6 on the schematic, one corner at a time on the shared machine at a load of 6 to 9.

  | corner | samples | icp code | worst `spur_dbc` | resting offset | phase drift | C1 drift | CPU-s a sample |
  |---|---|---|---|---|---|---|---|
  | tt | 8 | 2 | −78.77 dBc | −43.1 to −78.4 ps | 0.06 to 1.58 ps | −0.043 to −0.001 mV | 26 to 31 |
  | ss | 2 | 2 | −83.45 dBc | −48.1 to −70.0 ps | −0.14 to 2.67 ps | −0.077 to 0.006 mV | 24 to 29 |
  | ff | 2 | 3 | −78.17 dBc | −57.2 to −77.7 ps | 0.11 to 5.09 ps | −0.197 to −0.004 mV | 34 to 37 |

  The zero-phase bench of the CI run of commit 24c651e read −81.0, −85.3 and −81.4 dBc at
  icp code 1 from a loop that had not come to rest. The ff sample 2 deck, the one that moves
  most, wanders by up to 4 ps from one 10-cycle window to the next when run on to 70 cycles
  (commit 1389b04, before the bias copies), and its spur stays within 0.7 dB of the figure
  read (see the failure notes, spur read from a zero-phase start).

  The model bench's `spur4g_dbc` runs this bench's oscillator and loop at its corner, in a
  folder of its own, and adds the multiplier's phase transfer (`benches/spur4g.py`). That
  deck drives oscbuf as the ilfm bench does, at 800 MHz with 0.005 rad of phase modulation
  at 100 and 200 MHz, and compares the sidebands at clk_out over 10 ns after 6 ns with the
  input's. An ideal ×5 gives 13.98 dB. The model bench runs it at its corner without
  mismatch, at the trim code it picks (`signoff sim` runs of commit c04b3e6):

  | corner | icp code | loop spur at 800 MHz | transfer at 100 MHz | transfer at 200 MHz | `spur4g_dbc` | CPU-s |
  |---|---|---|---|---|---|---|
  | tt | 2 | −81.45 dBc | 11.59 dB | 6.09 dB | −69.86 dBc | 32 |
  | ss | 2 | −86.19 dBc | 13.53 dB | 8.43 dB | −72.66 dBc | 37 |
  | ff | 3 | −80.00 dBc | 13.41 dB | 11.05 dB | −66.59 dBc | 49 |

  The pump-mismatch formula of the model (`spur800_dbc`, −118.7 to −126.6 dBc) leaves out the
  resting offset and charge injection and is no longer carried to 4 GHz.

  The x5 transistor loop runs' own lines at clk_out do not compare with these. Through a
  rectangular window they read −62 to −65 dBc at ±100 MHz (design review, Review of the logic,
  model and corners), because the carrier still drifts there and leaks into them, and at the
  loop bench's settings (reltol 1e-3, 10 ps steps) the simulator adds lines of its own. Read
  with `spur4g.reference_sidebands` (a Blackman-Harris window over whole reference periods),
  the loop_x5 run at tt gives −71.5 dBc at ±100 MHz and −64.4 dBc at ±200 MHz, and the
  ±200 MHz line comes from the breakpoints at the reference source's corners. The sideband
  study holds vctrl and leaves one aggressor out at a time. With 2 ps steps and a reference
  without corners (`python3 scripts/sideband_study.py --options short_steps --cases
  smooth_reference`) it gives −113.0 dBc at ±100 MHz and −119.5 dBc at ±200 MHz with the
  pump, the divider and the reference running (tt, about 11 CPU-minutes a case, and 2.5 with
  the loop bench's 10 ps steps). That leaves the pump's ripple, which `spur4g_dbc` carries,
  as the source of the ±100 MHz line. The failure notes (200 MHz line at clk_out) give every
  case.

- `bias_events` (`benches/bias_events.py`) runs `osc_core`, `mult_core` and outbuf with its
  coil_pre loads and 100 fF a side, on the real iref, with the corner's preset band and vtune
  held at its preset level through 2 kΩ. Once the tank has built up from a 1 mV kick, the
  logic's outputs change every 10 ns from 70 ns, each from a logic level behind 1 kΩ with a
  100 ps edge: en_ilfm, the trim search's codes 1 to 7 and its chosen code, en_out, then
  fallback mode and back to x5. The bench prints a table of the fb period and the bias lines
  at each event and the supply power over the last 10 ns. The lines of the ILFM and of the
  output paths start at zero and are switched by the events, so they are printed and not
  judged. A corner took 173 to 245 CPU-s on the shared machine.

| figure | bench | meaning |
|---|---|---|
| `fout_min_ghz`, `fout_max_ghz`, `overlap_min_pct` | tuning | rows `range_low`, `range_high`, `band_overlap` |
| `hrr4_db`, `hrr6_db` | ilfm | fifth over fourth and sixth at the ILO tank, worst input |
| `swing_mvppd` | ilfm | twice the fifth-harmonic amplitude at the outbuf output, worst input |
| `idle_mv` | ilfm | half the tank's differential peak-to-peak 20 ns after the input stops, worst code |
| `clk_hrr_db` | ilfm | fifth over the largest of the first four harmonics at clk_out, worst input (row `clk_hrr`, at least 30 dB) |
| `period_error_ps` | ilfm | peak-to-peak spread of the 4 GHz periods at clk_out over two input cycles (reported) |
| `trim_step_mhz` | ilfm_trim | smallest fall of the tank resonance from one code to the next (row `trim_order`, at least 10 MHz); the ilfm bench prints the same figure from its own scans |
| `spur_dbc` | spur | 100 MHz sideband at the 800 MHz oscillator, row `ref_spur` |
| `fb_period_change_ps` | bias_events | largest change of an fb period from its mean before the events (row `bias_fb_period`, at most 20 ps) |
| `bias_dip_mv` | bias_events | largest move of nbias, the oscbuf line or the div8 line, each a mean over one oscillator cycle (row `bias_dip`, at most 10 mV) |

`make bench BLOCK=tuning CORNER=tt` (or `ilfm`, `spur`) runs one of them through `signoff sim`
and prints signoff's own table. `SAMPLES=0` leaves the mismatch samples out. The tuning bench
also draws `doc/img/tuning_CORNER.png`.

The fault `trim_reversed` (the trim bits wired in reverse order in `mult_core`) is caught by
`trim_order`, read from the trim deck, which takes the tank through `mult_core` with the peak
detector and output buffer on it as the top level wires them: the tank then moves by −548 MHz on
the worst code step (`signoff sim` of the patched copy at tt, schematic). The multiplier rows alone do not catch it, because the search still finds a good
tank among the reordered codes.

Each block's shortest testbench and the tuning bench were also run once at the crossings of
the specification's ranges (slow and cold, fast and hot at low supply, and passives against
transistors). The figures are in `doc/crossings.rst`. The peak detector, which
stopped at the slow and cold crossing before its comparator got a low-threshold pMOS input,
now works at all four.

### Block bench results

The figures of these benches are in the results table at the top. The tuning curves at tt are
in `doc/img/tuning_tt.png`, drawn by the plot of `make bench BLOCK=tuning` (the function
`plot_tuning` of `scripts/run_bench.py`) from the tt tuning run of the CI run of the results
table.

![tuning curves at tt](doc/img/tuning_tt.png)

## Model bench and jitter budget

The model bench (`benches/model.py`, bench `model` of `signoff/sopquint.toml`) measures at its
corner every parameter that the loop model and the SystemVerilog block models need, writes them
to `params.txt` in its run folder, and prints the loop's figures and the random-jitter estimate.
Every measurement is a short run of the schematic through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`. Nothing is shared with the other benches.

| deck | what it measures |
|---|---|
| passives | R1, C1, C2, R3 and C3 from the admittance at vctrl at 1 kHz and 100 MHz, with vtune shorted and open, and vmid with hold asserted |
| vwin | the window comparator's thresholds where each flag asserts, from a slow ramp of vctrl (2 mV/µs near each) |
| pump | up and down current of every icp code into vctrl held at vmid, and the pump's current noise with both sources on |
| pfd | static offset (zero net charge between fb 40 ps early and 40 ps late), reset pulse width, and the lock window from pulses of 0.6 to 2.2 ns in consecutive cycles |
| loads, bands | the oscillator with oscbuf, the divider and multiplier inputs as their measured capacitance, every band at vmid ± 0.15 V from its own operating point, each run after a `reset` |
| curves | each band that reaches 780 to 820 MHz at vtune 0.4 to 1.3 V in 0.1 V steps, each point from its own operating point |
| step | a 25 mV vtune step (the charge the varactors take at once, and a one-stage fit of the first 40 ns as a check) and a 30 mV supply step 50 ns later (pushing, against the frequency just before it) |
| bias | AC sweep of vtune from 1 kHz to 100 MHz with the oscillator off: the gate node's capacitance and bias resistance, and the vbias divider and its decoupling |
| divider | osc_core with the idle multiplier and outbuf: divider delay and the edge rates of oscbuf, fb and the fallback output |
| isf, osc_noise | 12 charge kicks of 1.5 % of the tank's peak charge in one transient, and `.noise` at 8 bias points of the cycle |
| ilo_ac | ILO resonance and Q of every trim code with the ILO pair on and off, the tank's and the pre-generator's noise, outbuf noise in both modes |
| ilfm | oscbuf driven by an 800 MHz sine through 100 Ω, the multiplier at the code nearest 4 GHz and outbuf: fifth-harmonic amplitude and output edge rate |
| pkdet | the detector's floor (the tank amplitude that passes a cleared hold) and its margin over a hold loaded at the multiplier's amplitude, from one DC sweep each, scaled by the pre-amplifier's gain at 4 GHz over its gain at 1 MHz |

`model/loop.py` holds the linear loop. Its open-loop gain is Icp/2π times the exact impedance
of the filter with the measured vtune load, 2π·Kvco/s, 1/8 and the detector's half-period delay.
The varactors sit between vtune and their gate node, which has the coupling capacitor to the
tank and the bias resistors to vbias, and vbias has its divider and a 20 pF MIM. The oscillator
follows the voltage across the varactors. The bench takes the network behind the varactors from
an AC sweep of vtune with the oscillator off (`bias` deck), and the varactors' own capacitance
from the charge that a 25 mV step takes at once. At tt the varactors then take 82 % of a vtune
step at once, 94 % at 57 ns and 99 % at 5 µs (model bench, schematic), a doublet near 61 kHz
that costs about 1° of margin and 7 % of bandwidth against a one-stage fit to the first 40 ns
(see Design failures, Model bench). The SystemVerilog filter keeps only the first stage (rvar to ground), so the parameter
file may carry `rbias_ohm` and `cbias_f` for the linear loop, and the block models do not load
them.

The loop figures are taken where calibration leaves the loop. The band search counts every
band with vctrl held at vmid, so the loop locks up to about half a band step and one count
away from vmid, and the gain there is the slope of the tuning curve at that vtune.
`benches/lockpoints.py` follows the sequencer for 201 references from 97.5 to 102.5 MHz: every
count reads the floor or the ceiling of 64·f/fref, a tie keeps the faster band, and vwin steps
the band at most twice. Each lock point is judged with the curve's slope there (a cubic
through the four nearest points) and the icp code that the logic's reset table gives the band
(`benches/icp_table.py` reads the generated table, see Registers). The bench prints a line a
band with the span of its lock points, the largest peaking, the smallest phase margin, and
the unity-gain frequency furthest from 2 MHz (`fc_mhz`, with `fc_min_mhz` and `fc_max_mhz`).
The same figures at vmid ± 0.15 V are printed for each band as well, and the jitter budget
still takes the gain there.

`model/budget.py` adds up the phase noise by source with the transfers of *Methods for the noise,
jitter and spur estimates* (section The loop's transfer),
takes the multiplier's output as 25·S_inj plus the ILO tank's own `.noise` level, fed to the
high-pass transfer as its free-running equivalent S·(ω_p/ω)², so that it passes at full level
below ω_p and falls as (ω_p/ω)² above it, and integrates from 10 kHz to 50 MHz. The random jitter is an estimate. ngspice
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

Figures of the bench `model` in the CI run of the results table (commit 6797403), on the
schematic. The loop figures are from the linear model with the measured parameters at every
lock point that calibration can leave, with the icp table's code of the band the loop ends on,
and the jitter and spur figures are estimates. The jitter budget takes each band's gain over
vmid ± 0.15 V. The pump term (0.25 ps at tt) is the largest.

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| `peaking_db` | peaking | at most 1.5 dB | 0.70 dB | 0.67 dB | 0.99 dB |
| `pm_deg` | loop_margin (own) | at least 60° | 64.3° | 61.9° | 64.4° |
| `fc_mhz` | loop_bandwidth (own) | 1.5 to 2.5 MHz | 1.60 MHz | 1.22 MHz (not met) | 1.43 MHz (not met) |
| `fc_min_mhz` to `fc_max_mhz` | the span of the lock points | | 1.60 to 2.19 MHz | 1.22 to 2.33 MHz | 1.43 to 2.13 MHz |
| `jitter_x5_ps` | jitter_x5, estimate | at most 1.5 ps | 0.31 ps | 0.38 ps | 0.34 ps |
| `jitter_fb_ps` | jitter_fallback, estimate | at most 1.5 ps | 0.31 ps | 0.38 ps | 0.34 ps |
| `lock_us` | lock_time | at most 30 µs | 13.9 µs | 13.9 µs | 13.9 µs |
| `lock_fb_us` | fallback lock time (reported) | | 12.0 µs | 12.0 µs | 12.0 µs |
| `spur4g_dbc` | spur_4g (reported) |  | −77.9 dBc | −75.8 dBc | −70.7 dBc |
| `kvco_mhz_per_v` | Kvco at the preset band, over vmid ± 0.15 V |  | 28.8 MHz/V | 31.0 MHz/V | 23.2 MHz/V |
| `ilo_loop_gain_max` | largest ILO loop gain over the trim codes |  | 0.57 | 0.45 | 0.77 |

The lock points' gain spans 22 to 30 MHz/V at tt, 17 to 35 at ss and 16 to 25 at ff. The
bandwidth misses 1.5 MHz at the slow end of a band's lock points at ss and ff, because the icp
code is set per band from its gain near vmid at tt (`loop_bandwidth` in `signoff/pending`).
The margin holds 60° at every corner with the re-solved filter and pump (R1 7.5 kΩ, C1 134 pF
and a pump of 30 µA fingers, 355 µA to 970 µA on icp[2:0] at tt). The first filter (R1 18 kΩ,
C1 56 pF, 150 to 375 µA) gave 55.1°, 56.5° and 54.4° with the band gains at vmid, as the
design review expected (finding L1). The bench takes Icp from the pump's DC currents. The
detector and pump deliver 0.99 times that a picosecond near zero skew at tt and ss and 0.90 at
ff (`pfd_cp_tb.spice` at code 2, after the detector repair in the failure notes), so at ff the
loop near lock runs a little narrower than this table says (`pump_gain_near_zero` in
`signoff/pending`). The pump's own noise sets most of the jitter. Both sources conduct during
the reset overlap. The 800 MHz spur figure (`spur800_dbc`) holds only the pump's mismatch during
that overlap, and the 4 GHz figure comes from the spur bench's loop (see the spur bench above).
The bench runs the model (`model/run_model.py`) from reset release in both modes at
97.5, 100 and 102.5 MHz and prints the worst time of each mode and of both. A model that does
not lock leaves `lock_us` out, so that row fails while the others are still judged, and a
runner that fails for any other reason fails the bench.

The bench reads each band's gain at two vtune points that are held from the operating point
(see Design failures, Model bench). Read 8 ns after a vtune step, as before, the preset band
gave 25.2, 27.6 and 13.4 MHz/V at tt, ss and ff, because the frequency had not settled.

With the ILO tail that steps with the trim code (finding L2), the
largest ILO loop gain the bench reads is 0.77 at ff.

The bench's CPU time depends on the load of the shared machine. At a load of about 7 it took
124 to 147 CPU-s at tt, 140 to 143 at ss and 133 to 145 at ff in two runs each (`model` in
`signoff sim`, schematic, with the table above), against 214, 208 and 244 at a load of 8 to 9
before the cuts below. The same tt run took
103 CPU-s at a load of 5 earlier, so these figures are a rough guide. About 30 CPU-s go into the
32 band runs of 26 ns with a reset before each, now at reltol 1e-3, which moved the preset band's
gain by 0.04 %. The tuning curves take 26 to 39 CPU-s more in two decks side by side (CI run of
commit 6797403). The impulse-sensitivity run takes 16 to 19 CPU-s with 12 kicks at 8 ps steps
(156 a cycle) in place of 20 kicks at 6 ps, which moved the oscillator's noise at 1 MHz by 1 % at
tt. The detector run takes 16 to 20, the divider run 15 to 19, the multiplier transient 7 to 13
at 5 ps steps, and the model's six lock runs about 18. The multiplier's AC sweeps take 351
points, 10 MHz apart. The peak detector's floor and margin come from two DC sweeps, because
each point goes through gmin stepping. The detector's window pulses follow each
other at 100 ps steps, and the divider run starts from a 5 mV kick and stops at 23 ns.

When the decks were first cut (287, 309 and 362 CPU-s before), the figures moved by at most 1 %
(0.005 dB of peaking, 0.1° of margin and 0.4 dB of the spur estimates), apart from those that
follow two repairs. Kvco of the preset band moved by up to
0.6 % when the band runs gained their reset, and the jitter estimates moved by -1.7 %, -2.7 %
and +1.9 % at tt, ss and ff when the supply pushing was read apart from the vtune step (see
Design failures, Model bench).

![phase noise at 4 GHz at tt](doc/img/phase_noise_tt_4g.png)
![phase noise at 800 MHz at tt](doc/img/phase_noise_tt_800m.png)

The plots are written by `make budget CORNER=tt`. The ones here were drawn by its second step
(`model/budget.py`) from `params.txt` and `noise.txt` of the tt model bench in the CI run of
commit 1c75610, whose model figures the run of the table repeated, at the band nearest 800 MHz, where the budget gives 0.306 ps in x5 mode
against the bench's 0.308 ps at its own band. The tuning plot further up was drawn by the plot of
`scripts/run_bench.py` from `tuning.json` of the tt tuning run in that same run of commit 1c75610.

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

`bash .ci/run` installs what it needs, runs `make loop CORNER=tt MODE=x5` as a new user would,
and then `make test`, which builds every netlist from source, runs the unit tests and then
`signoff run` on every configuration in `signoff/`, and prints the CPU time of the whole run.
In the CI run of commit d83d616, `make loop CORNER=tt MODE=x5` ran first in the clean clone,
netlists and the drawn core's build included, in 4.3 minutes and 5.1 CPU-minutes, with the same lock figures as signoff's own loop_x5
run at tt (model agreement 6.72 against 6.71 %). It prints each run's progress against its total and the time left in the whole bench, the bench's figures (among them the
cycle at which the logic asserted lock and turned clk_out on), signoff's table for the rows, and
draws the lock plot. The failure notes (`doc/failures.rst`) and the review
findings (`doc/design_review.rst`) say why the benches are built as they are.

| target | what it does |
|---|---|
| `make netlist` | netlists every xschem cell into `build/netlist/` |
| `make loop CORNER=tt MODE=x5` | the closed-loop bench at one corner (tt, ss, ff) in x5 or fallback mode, with progress, a summary and a plot of the lock transient in `build/` |
| `make bench BLOCK=vco CORNER=ss` | a block testbench (`benches/BLOCK_tb.spice`) at one corner with signoff's ngspice start-up file, or `loop_x5` and `loop_fb` through signoff |
| `make bench BLOCK=tuning CORNER=ss` | `tuning`, `ilfm` or `spur` through signoff at one corner, with signoff's table (and the tuning plot) |
| `make bench BLOCK=area` | the area bench through signoff at tt, after `make layout-gds` |
| `make check` | the unit tests of the measurement code |
| `make test` | netlists, unit tests and the whole sign-off |
| `make rtl` | the control logic's testbench in Icarus and Verilator and the reset test, then the model top's testbench |
| `make rtl-synth` | the control logic through yosys, failing on a latch |
| `make flow` | the control logic through the kit's stock OpenROAD flow to a routed layout in `build/flow`, with its violations, slack and area |
| `make cosim-demo` | the control logic in d_cosim beside the transistor loop at tt, with and without a reference |
| `make top-netlist` | the logic's gate netlist in kit cells for the SPICE top, in `build/top/` |
| `make top-tt` | the SPICE top on transistors at tt from reset release to the oscillator's start, outside CI |
| `make calibrate CORNER=tt MODE=fallback` | a whole calibration on transistors with the logic acting, from reset release to lock, outside CI (about an hour of CPU) |
| `make budget CORNER=tt` | the model bench at one corner through signoff, then the phase-noise plots of its estimate in `doc/img/` |
| `make layout` | the ILFM core in Magic with our own extraction, then DRC, LVS and signoff's extraction through `signoff/sopquint_ilfm.toml` and `doc/img/ilfm_layout.png` |
| `make datasheet` | `doc/datasheet.md` and its tuning plots from the last sign-off run in `build/signoff`, or in the folder that `SIGNOFF_RUNS` names |

`PDK_ROOT` must name the folder that holds `sky130A`.

### Top cell

The IP is delivered as one cell, `sopquint`. `spice/sopquint.spice` holds the analog top
(`sopquint_analog`) and the control logic as a gate netlist in `sky130_fd_sc_hd` cells, and
`model/sopquint.sv` is the same cell as a SystemVerilog model, with the logic around the block
models. The coils are inside the analog top, so the cell has no coil or pad pins of its own.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5 % for the analog blocks and the logic alike (SPICE cell only) |
| ref_clk | in | 100 MHz reference, CMOS levels |
| rst_n | in | asynchronous reset, active low, released through two reference flops |
| reg_addr[3:0] | in | register address, sampled on the rising ref_clk edge |
| reg_wdata[7:0] | in | write data, sampled with reg_we |
| reg_we | in | write strobe, one rising ref_clk edge a write |
| reg_rdata[7:0] | out | read data of reg_addr, combinational |
| lock | out | the loop is locked and clk_out runs |
| cal_fault | out | no trim code passed the peak detector's floor |
| clk_out_p, clk_out_n | out | differential clock, 4.0 GHz in x5 mode and 800 MHz in fallback |

In SPICE the buses are split into one port a bit, LSB first (reg_addr0 to reg_addr3). `make
top-netlist` synthesises `rtl/` with yosys against the tt Liberty file and writes
`build/top/sopquint_logic.spice` through `scripts/logic_spice.py`. The script copies in the
kit cells that the netlist uses and adds the kit's own wire-load model to every net. A deck
includes a model header from `build/hdr/`, that file, the netlists from `make netlist` and the
files in `spice/`, as `benches/top_tt.py` does. The logic drives the analog codes directly,
since both halves run from the same 1.8 V supply. The gate netlist has no clock tree, so ref_clk
and the synchronised reset each drive about 200 cell inputs.

The kit's transistor subcircuits carry every size bin of their model, and ngspice copies all of
them into every transistor. For the logic's 12,725 transistors that took over 7 GB before the
operating point, so the script gives each transistor size a device subcircuit that keeps only
the model cards of its own bin (two where the size sits on a bin edge). The models themselves
are unchanged. Decks that read this netlist need signoff's ngspice start-up file
(`ngbehavior=hsa`, `ng_nomodcheck`), which `benches/top_tt.py` writes.

The model needs a parameter file, named with `+params=FILE` (see *Block models and testbench*).
`make rtl` runs `tb/sopquint_top_tb.sv` on it in Icarus and in Verilator after the logic's own
bench.

### Power-up and programming

1. Ramp vdd with rst_n low and start ref_clk. Hold rst_n low for at least two reference cycles.
2. Release rst_n. The register block leaves reset two reference cycles later, and en_bias
   rises on the cycle after that.
3. The bias settles for 100 reference cycles (1 µs). While en_vco is low, a replica divider in
   the oscillator precharges the varactor bias, so at tt, ss and ff it is within 10 mV of its
   settled value when the first band window opens, even when rst_n is released two cycles after
   a 100 ns supply ramp. At ss, 1.71 V and −40 °C it is still 203 mV low there
   (`signoff/pending`), so where the part can start below 0 °C, rst_n should be held low for
   15 µs after the supply ramp. The logic then enables the oscillator and runs the band search, the loop acquisition
   and, in x5 mode, the trim search.
4. lock rises and clk_out starts together. With the typical planning parameters the model
   locks 12.6 µs after the release in x5 mode and 11.4 µs in fallback mode.

A write presents reg_addr and reg_wdata with reg_we high over one rising ref_clk edge. A read
sets reg_addr and takes reg_rdata before the next edge. The mode can be written at any time
from the third reference cycle after the release, because the register block is still in
reset before that. A write before lock sets the mode in which the logic calibrates.

| step | access | effect |
|---|---|---|
| x5 mode (the reset value) | write 0x0 ← 0x04 | mode 0, auto_recal kept |
| fallback mode | write 0x0 ← 0x05 | mode 1, the ILFM is powered down and clk_out runs at 800 MHz |
| check the mode | read 0x1, bits 0 and 6 | lock, and the active mode (1 is fallback) |
| recalibrate in x5 mode | write 0x0 ← 0x0C | recal restarts from the band search |
| clear the sticky flags | write 0x1 ← 0x2C | clears drift, mode_refused and lock_lost |

For example, a system that runs at the lower speed grade writes 0x05 to address 0x0 three
reference cycles after the release and waits for lock. Moving back to x5 later takes a write
of 0x04, after which clk_out stays gated while the trim search runs and returns at 4.0 GHz.
In `tb/sopquint_top_tb.sv` (Icarus and Verilator, typical parameters, `make rtl`) the model
locked in x5 mode 13.55 µs after the release at band 8 with 4000 clk_out edges in 1 µs, locked
again in fallback mode at 15.26 µs after the write of 0x05 and ran 800 edges in 1 µs, and was
back at 4.0 GHz at 18.77 µs following the write of 0x04, with no failure in either simulator.
Each lock came after 64 fresh clean cycles. Before the sequencer was mended, the change to
fallback asserted lock one reference cycle after dropping it (failure notes, lock returns at
once on the change to fallback).

### Transistor run of the top

`make top-tt` (`benches/top_tt.py`) runs the SPICE top at tt with every block and the logic on
transistors. The reference runs at 100 MHz through 50 Ω from time zero, rst_n rises at 20 ns,
and the register port stays idle, so the logic calibrates in x5 mode from its reset values.
The deck uses trap integration at reltol 1e-3 with KLU, and the time step is left to the error
control. It writes its table every 20 ns and prints progress against the 1200 ns it plans,
and `--table FILE` reads the figures from a table already written.

The one run so far was stopped at 1100 ns for time. It took 3077 CPU-s and 51 minutes on this
8-core machine beside up to six other ngspice runs, in 5537 time points and 0.94 GB. The bias
wait cost about 30 simulated ns a minute, and the running oscillator 2 to 3. These figures
are from the schematic.

| figure | value |
|---|---|
| en_bias | 45.4 ns, on the third reference edge after the release |
| nbias | 0.776 V at 80 ns, 0.754 V through the bias wait |
| en_vco | 1047 ns, 100 reference cycles after en_bias |
| codes during the run | band 8, icp 2 (the table's code for band 8), hold high, en_ilfm, en_out, mode and lock low |
| tank swing, differential | 7 mVpp from 1055 to 1060 ns, 1.45 Vpp by 1070 ns, 1.62 Vpp from 1080 to 1100 ns |
| oscillator | 788.1 MHz from 1080 to 1100 ns, with vctrl at 0.89 V |
| fb and d200 at the logic's inputs | first fb edge at 1066.8 ns, then 10.13 ns periods, 8 d200 edges by 1100 ns |
| clk_out_p and clk_out_n | idle at vdd, because en_out is low |
| supply current | 1.84 mA before the release, 2.68 mA in the bias wait, 10.1 mA at 1100 ns |
| vctrl with hold high | 0.85 V until the pump starts, 1.27 V from 500 ns to en_vco, 0.89 V at 1100 ns |

So the logic's enables and codes reach the analog blocks, the oscillator starts from the
circuit's own imbalance without a kick, and fb and d200 come back to the logic. The run did not
reach the first count window, which opens 20 cycles after en_vco. It also showed that the hold
did not keep vctrl at 0.85 V while the pump drove (failure notes, vctrl above the hold level
in the bias wait). hold now keeps the detector in reset, and the calibration run below holds
vctrl at vmid through the bias wait.

### Calibration on transistors

`make calibrate CORNER=tt MODE=fallback` (`benches/calibrate.py`) runs a whole calibration on
transistors, from the release of rst_n to lock. Every analog block is on its schematic, and the
multiplier core is the drawn one through our extraction, powered down in fallback mode. The
logic runs from reset in d_cosim through `tb/sopquint_calibrate.sv`, which takes rst_n from the
deck, writes 0x05 to address 0x0 three reference cycles after the release, and brings out the
sequencer state and the band count on nets that drive nothing analog. The supply is up from the
operating point, the reference runs at 100 MHz through 50 Ω with 100 ps edges, and rst_n rises
at 32 ns. The deck uses trap integration at reltol 1e-3 with KLU and steps of at most 20 ps. The
run prints its progress against the planned 16 µs with the time left, keeps
`build/calibrate/tt_fallback/summary.txt` up to date while it runs, and ends 100 ns after lock.
Beside it, the summary gives the model's testbench run on the model bench's tt parameters of
the same design.

The last run is of the design of commit 6797403 (schematic, drawn core extracted), with the
filter's vmid at the varactors' steepest vtune. It took 2722 CPU-s, at 8.6 simulated ns a
CPU-second with the oscillator off and 4.2 with it on. Times are from the release of rst_n.

| figure | transistors | model |
|---|---|---|
| band windows, band and count | 8: 505, 4: 530, 6: 517, 7: 512, 7: 511 | 8: 505, 4: 530, 6: 517, 7: 511, 7: 511 |
| band found, band at lock | 7, 7 | 7, 7 |
| first window opens, acquisition, lock wait | 1223, 8723, 11063 ns | 1225, 8725, 11065 ns |
| lock | 11.723 µs | 11.725 µs |
| vctrl in the bias wait | 0.868 to 0.870 V | 0.869 V |
| vctrl from 100 ns into each window | 0.856 to 0.872 V | 0.869 V |
| C1 in the bias wait and the windows | 0.8687 to 0.8691 V | 0.869 V |
| vbias through the windows | 1.098 to 1.102 V | |
| C1 during acquisition, at the end | 0.781 V at least, 0.904 V | |
| supply current | 2.36 mA in the bias wait, 9.56 mA locked | |

Most of vctrl's spread in the windows is the varactors' 2f0 line (vtune_2f0), sampled on a
0.5 ns grid. The model reads a window's values one reference cycle after it closes, so its
fifth window's vctrl (0.177 V) falls after the hold's release and is left out above. The
supply currents are time averages, from 0.5 to 1 µs and over the 124 ns after lock. x5 mode
(`MODE=x5`, 5 ps steps) was not run, and neither were ss and ff.

## Sign-off

The project needs `signoff`, which is installed on the machine and judges what the project has
built against the locked specification table `signoff/sopquint.limits.toml`. Its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which CI prints. The project writes no check of its own for what
signoff judges.

Three `[[fault]]` entries in `signoff/sopquint.toml` each apply a patch to a copy of the design
and must make a row fail, and `signoff/sopquint_ilfm.toml` adds the layout fault. In the CI run
of commit d83d616 all four were caught (148 s for the first three, each aimed at a short bench).

| fault | slip | caught by |
|---|---|---|
| `c1_decade_small` | the loop filter's C1 drawn with 7 of its 74 plates | `peaking`, 4.5 to 7.3 dB over the corners |
| `trim_reversed` | the trim bits wired to the bank in reverse order | `trim_order`, −526 MHz a code, read from the trim deck |
| `watchdog_on_reference` | the watchdog counting reference edges instead of fb edges | `rtl_failures`, 210 |

The drawn core has its own fault in `signoff/sopquint_ilfm.toml`. `r1_strapped` draws the ILO
source line down to R1's lower terminal instead of its upper one, which straps out the
even-harmonic resistor, and LVS fails on it (the same CI run).

`make datasheet` writes `doc/datasheet.md` from the runs that `signoff run` leaves in
`build/signoff/sopquint` and `build/signoff/sopquint_ilfm` (`report.json`, `spec/table.md` and
`spec/values.csv`), with the reasons of `signoff/pending` and the README's diagram, ports, control
logic and registers, and draws the tuning plots of every corner from the same run's tuning bench.
A missing or garbled input stops it with an error, and the old datasheet stays as it was. To make
it from a clean clone's CI run, name that run's folder: `make datasheet
SIGNOFF_RUNS=../clone/build/signoff`.

`signoff run --release` was run once on each configuration, on a clone of commit 258ced4, which
is this design before the logic flow, the sequencer's restart guard and the ripple deck's
corners were merged. With `--release` nothing may be open, so the pending rows count as
failures. The verdict lines were:

```
sopquint (37.1 minutes, 191 CPU-minutes on 8 cores)
PASS  lock         2 of 2 items passed, 0 s
FAIL  spec         30 of 34 items passed, 1990 s
PASS  faults       3 of 3 items passed, 234 s
SIGNOFF FAIL sopquint (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

sopquint_ilfm
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 4 s
PASS  lvs          1 of 1 items passed, 4 s
PASS  drc          1 of 1 items passed, 11 s
PASS  spec         2 of 2 items passed, 32 s
PASS  faults       1 of 1 items passed, 10 s
SIGNOFF PASS sopquint_ilfm: 6 passed; not applicable: lef, rebuilt, goals
```

The four spec items that failed were the three flow rows, whose bench was not in that commit,
and vtune_2f0, which is not met (`signoff/pending`).
