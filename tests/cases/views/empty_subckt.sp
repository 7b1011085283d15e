* ----------------------------------------------------------------------------
* empty_subckt.sp: th22 whose .subckt holds comments only
* ----------------------------------------------------------------------------

.subckt th22 A B VGND VNB VPB VPWR Z
* devices not drawn yet
.ends th22
