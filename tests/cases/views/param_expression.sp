* ----------------------------------------------------------------------------
* param_expression.sp: th22 whose keeper width is an expression
* ----------------------------------------------------------------------------

.subckt th22 A B VGND VNB VPB VPWR Z
.param keeper_wp=0.42
XSA n  A sa   VNB sky130_fd_pr__nfet_01v8     w=1.00 l=0.15
XSB sa B VGND VNB sky130_fd_pr__nfet_01v8     w=1.00 l=0.15
XKN n Z VGND VNB sky130_fd_pr__nfet_01v8     w={2*keeper_wp} l=1.00
XON Z n VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
XOP Z n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends th22
