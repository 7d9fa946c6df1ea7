* Test input: an inverter whose nfet has no length
.subckt prelix__inv_1 A VGND VNB VPB VPWR Y
Xmn_f0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42
Xmp_f0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends
