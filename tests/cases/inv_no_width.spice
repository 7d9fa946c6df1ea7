* Test input: a device with no width
.subckt prelix__inv_1 A VGND VNB VPB VPWR Y
Xmn_f0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15
.ends
