* two binned devices for the converter's tests
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
.model nshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
.model nshort_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7
+ wmax = 1.0E-6 version = 4.5
.model nshort_model.3 nmos
+ level = 54 lmin = 1.8E-7 lmax = 2.5E-7 wmin = 4.2E-7
+ wmax = 1.0E-6 version = 4.5
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8_hvt  d g s b phighvt_model l = {l} w = {w} nf = {nf}
.model phighvt_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 1.0E-6 version = 4.5
.model phighvt_model.2 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1.0E-6
+ wmax = 7.0E-6 version = 4.5
.ends sky130_fd_pr__pfet_01v8_hvt
