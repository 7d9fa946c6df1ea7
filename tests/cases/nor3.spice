* Test input: a three-input nor, whose output crosses the gate row once
.subckt nor3 A B C VGND VNB VPB VPWR Y
Xmna_f0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmnb_f0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmnc_f0 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmpa_f0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmpb_f0 p2 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmpc_f0 Y C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends
