* two kit-style cells for the converter's tests
.subckt kit__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt kit__buf_1 A VGND VNB VPB VPWR X
X0 A VGND VNB VPB VPWR mid kit__inv_1
X1 mid VGND VNB VPB VPWR X kit__inv_1
.ends

.subckt kit__conb_1 VGND VNB VPB VPWR HI LO
R0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
R1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
