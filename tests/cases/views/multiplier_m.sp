* ----------------------------------------------------------------------------
* multiplier_m.sp: th22 with a set device of two parallel copies
* ----------------------------------------------------------------------------

.subckt th22 A B VGND VNB VPB VPWR Z
XSA n  A sa   VNB sky130_fd_pr__nfet_01v8     w=1.00 l=0.15
XSB sa B VGND VNB sky130_fd_pr__nfet_01v8     w=1.00 l=0.15 m=2
XON Z n VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
XOP Z n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends th22
