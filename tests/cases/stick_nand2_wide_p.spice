* ------------------------------------------------------------------------------
* stick_nand2_wide_p.spice     nand2 with two pfet fingers an input
* ------------------------------------------------------------------------------

.subckt nand2_wide_p A B VGND VNB VPB VPWR Y
Xmna_f0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmnb_f0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmpa_f0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmpa_f1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmpb_f0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmpb_f1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends
