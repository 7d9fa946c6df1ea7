* Test input: a device line cut short
.subckt prelix__inv_1 A VGND VNB VPB VPWR Y
Xmn_f0 Y A VGND
.ends
