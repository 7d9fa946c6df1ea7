* Test input: a nand2, whose output needs routing across columns
.subckt nand2 A B VGND VNB VPB VPWR Y
Xmna Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmnb n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmpa Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmpb Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends
