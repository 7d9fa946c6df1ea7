* Test input: a buffer of two single-finger stages joined by net an
.subckt buf A VGND VNB VPB VPWR X
Xmn1_f0 an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmp1_f0 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmn2_f0 X an VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmp2_f0 X an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends
