* ----------------------------------------------------------------------------
* accepted.sp: th22 in every form the reader takes, beside an inv
* ----------------------------------------------------------------------------
* Every W x L differs, so a dropped or swapped size changes the sum. The inv
* before th22 and its M element lie outside the cell and must not count.

.subckt inv A VGND VNB VPB VPWR Y
MN Y A VGND VNB nmos w=0.65u l=0.15u
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends inv

.SUBCKT th22 A B VGND VNB VPB VPWR Z
.param keeper_wp=0.42 keeper_lp=1.00
.PARAM keeper_wn = 0.36   keeper_ln={keeper_lp}

* set block
XSA n  A sa   VNB sky130_fd_pr__nfet_01v8     w=1.20 l=0.15
xsb sa B VGND VNB SKY130_FD_PR__NFET_01V8     W=1.10 L=0.15

  * go-to-null block
XGA ga A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.25
XGB n  B ga   VPB sky130_fd_pr__pfet_01v8_hvt l=0.20 w=1.70

* keeper
XKP n Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={keeper_wp} l={ keeper_lp }
XKN n Z VGND VNB sky130_fd_pr__nfet_01v8     w = {keeper_wn} l = {KEEPER_LN}

* output inverter
XON Z n VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
XOP Z n VPWR VPB sky130_fd_pr__pfet_01v8     w=1e0 l=1.5e-1
.ends
