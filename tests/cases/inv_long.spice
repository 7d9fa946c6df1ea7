* Test input: an inverter of long-channel devices, as a keeper is drawn
.subckt inv_long A VGND VNB VPB VPWR Y
Xmn_f0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
Xmp_f0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
.ends
