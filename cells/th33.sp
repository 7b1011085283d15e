* ----------------------------------------------------------------------------
* th33.sp: semi-static 3-of-3 threshold gate with keeper
* ----------------------------------------------------------------------------
* Device sizes and their reasons
*   XSA XSB XSC    nfet 1.50/0.15  set stack of three, 1.5 times th22's for one more in series
*   XGA XGB XGC    pfet_01v8_hvt 2.25/0.15  go-to-null stack of three, 1.5 times th22's for one more in series
*   XKP            pfet_01v8_hvt keeper_wp/keeper_lp  weak hold of n high; 0.15 um long, the fastest length whose bracket is open at every flip corner (reports/keeper_length_th33.md)
*   XKN            nfet keeper_wn/keeper_ln  weak hold of n low; 1.50 um long, the fastest length whose bracket is open at every flip corner (reports/keeper_length_th33.md)
*   XON XOP        nfet 0.65/0.15, pfet_01v8_hvt 1.00/0.15  output inverter equal to the reference inverter
* Keeper widths are the bisection's choice (reports/keeper.md). Keeper sizes
* are parameters so that the bisection can move them with alterparam and reset.

.subckt th33 A B C VGND VNB VPB VPWR Z
.param keeper_wp=0.42 keeper_lp=0.15 keeper_wn=0.42 keeper_ln=1.50

* set block, A series B series C
XSA n  A sa   VNB sky130_fd_pr__nfet_01v8     w=1.50 l=0.15
XSB sa B sb   VNB sky130_fd_pr__nfet_01v8     w=1.50 l=0.15
XSC sb C VGND VNB sky130_fd_pr__nfet_01v8     w=1.50 l=0.15

* go-to-null block, A series B series C
XGA ga A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.25 l=0.15
XGB gb B ga   VPB sky130_fd_pr__pfet_01v8_hvt w=2.25 l=0.15
XGC n  C gb   VPB sky130_fd_pr__pfet_01v8_hvt w=2.25 l=0.15

* keeper inverter, Z back to n
XKP n Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={keeper_wp} l={keeper_lp}
XKN n Z VGND VNB sky130_fd_pr__nfet_01v8     w={keeper_wn} l={keeper_ln}

* output inverter
XON Z n VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
XOP Z n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends th33
