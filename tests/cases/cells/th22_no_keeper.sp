* ----------------------------------------------------------------------------
* th22_no_keeper.sp: th22 with its keeper inverter removed
* ----------------------------------------------------------------------------
* Device sizes and their reasons
*   XSA XSB    nfet 1.00/0.15  set stack of two, as in cells/th22.sp
*   XGA XGB    pfet_01v8_hvt 1.50/0.15  go-to-null stack of two, as in cells/th22.sp
*   XON XOP    nfet 0.65/0.15, pfet_01v8_hvt 1.00/0.15  output inverter equal to the reference inverter
* Nothing holds n in the states A=1 B=0 and A=0 B=1, so leakage alone sets Z
* there. The DC hold test must fail in the states that hold Z=0.

.subckt th22 A B VGND VNB VPB VPWR Z

* set block, A series B
XSA n  A sa   VNB sky130_fd_pr__nfet_01v8     w=1.00 l=0.15
XSB sa B VGND VNB sky130_fd_pr__nfet_01v8     w=1.00 l=0.15

* go-to-null block, A series B
XGA ga A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
XGB n  B ga   VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15

* output inverter
XON Z n VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
XOP Z n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends th22
