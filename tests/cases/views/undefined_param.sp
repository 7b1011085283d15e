* ----------------------------------------------------------------------------
* undefined_param.sp: th22 whose keeper width names no parameter
* ----------------------------------------------------------------------------

.subckt th22 A B VGND VNB VPB VPWR Z
.param keeper_wp=0.42 keeper_lp=1.00 keeper_ln=1.00
XSA n  A sa   VNB sky130_fd_pr__nfet_01v8     w=1.00 l=0.15
XSB sa B VGND VNB sky130_fd_pr__nfet_01v8     w=1.00 l=0.15
XKP n Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={keeper_wp} l={keeper_lp}
XKN n Z VGND VNB sky130_fd_pr__nfet_01v8     w={keeper_wn} l={keeper_ln}
.ends th22
