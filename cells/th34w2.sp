* ----------------------------------------------------------------------------
* th34w2.sp: semi-static 3-of-4 threshold gate, A weighted 2, with keeper
* ----------------------------------------------------------------------------
* Device sizes and their reasons
*   XSA XSB1 XSC1 XSD1  nfet 1.00/0.15  set branch A then (B parallel C parallel D), two in series as in th22
*   XSB2 XSC2 XSD2      nfet 1.50/0.15  set branch B then C then D, three in series as in th33
*   XGA XGB XGC XGD     pfet_01v8_hvt 3.00/0.15  go-to-null stack of four, twice th22's for twice the series count
*   XKP                 pfet_01v8_hvt keeper_wp/keeper_lp  weak hold of n high; 0.15 um long, the fastest length whose bracket is open at every flip corner (reports/keeper_length_th34w2.md)
*   XKN                 nfet keeper_wn/keeper_ln  weak hold of n low; 1.50 um long against four series PMOS, the fastest length whose bracket is open at every flip corner (reports/keeper_length_th34w2.md)
*   XON XOP             nfet 0.65/0.15, pfet_01v8_hvt 1.00/0.15  output inverter equal to the reference inverter
* Keeper widths are the bisection's choice (reports/keeper.md). Keeper sizes
* are parameters so that the bisection can move them with alterparam and reset.

.subckt th34w2 A B C D VGND VNB VPB VPWR Z
.param keeper_wp=0.42 keeper_lp=0.15 keeper_wn=0.42 keeper_ln=1.50

* set block, A(B + C + D) + BCD
XSA  n  A sa   VNB sky130_fd_pr__nfet_01v8     w=1.00 l=0.15
XSB1 sa B VGND VNB sky130_fd_pr__nfet_01v8     w=1.00 l=0.15
XSC1 sa C VGND VNB sky130_fd_pr__nfet_01v8     w=1.00 l=0.15
XSD1 sa D VGND VNB sky130_fd_pr__nfet_01v8     w=1.00 l=0.15
XSB2 n  B sb   VNB sky130_fd_pr__nfet_01v8     w=1.50 l=0.15
XSC2 sb C sc   VNB sky130_fd_pr__nfet_01v8     w=1.50 l=0.15
XSD2 sc D VGND VNB sky130_fd_pr__nfet_01v8     w=1.50 l=0.15

* go-to-null block, A series B series C series D
XGA ga A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.00 l=0.15
XGB gb B ga   VPB sky130_fd_pr__pfet_01v8_hvt w=3.00 l=0.15
XGC gc C gb   VPB sky130_fd_pr__pfet_01v8_hvt w=3.00 l=0.15
XGD n  D gc   VPB sky130_fd_pr__pfet_01v8_hvt w=3.00 l=0.15

* keeper inverter, Z back to n
XKP n Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={keeper_wp} l={keeper_lp}
XKN n Z VGND VNB sky130_fd_pr__nfet_01v8     w={keeper_wn} l={keeper_ln}

* output inverter
XON Z n VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
XOP Z n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends th34w2
