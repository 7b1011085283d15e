* ----------------------------------------------------------------------------
* inv.sp: reference inverter, output stage of every gate
* ----------------------------------------------------------------------------
* Device sizes and their reasons
*   XN  nfet 0.65/0.15  kit drive-1 pull-down width, so g of every gate is read against one stage
*   XP  pfet_01v8_hvt 1.00/0.15  kit drive-1 pull-up width; hvt is the library's one PMOS choice

.subckt inv A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends inv
