* ----------------------------------------------------------------------------
* th12.sp: 1-of-2 threshold gate, an OR with its output inverter
* ----------------------------------------------------------------------------
* Device sizes and their reasons
*   XSA XSB    nfet 0.65/0.15  set block, A parallel B, each alone as strong as the inverter NMOS
*   XGA XGB    pfet_01v8_hvt 1.50/0.15  go-to-null stack of two, as in th22
*   XON XOP    nfet 0.65/0.15, pfet_01v8_hvt 1.00/0.15  output inverter equal to the reference inverter
* The set and go-to-null blocks are complements, so n is always driven and
* th12 has no keeper.

.subckt th12 A B VGND VNB VPB VPWR Z

* set block, A parallel B
XSA n A VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
XSB n B VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15

* go-to-null block, A series B
XGA ga A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
XGB n  B ga   VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15

* output inverter
XON Z n VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
XOP Z n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends th12
