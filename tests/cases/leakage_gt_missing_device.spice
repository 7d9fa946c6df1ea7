* ------------------------------------------------------------------------------
* leakage_gt_missing_device.spice     GT cell without its A0 nfet
* ------------------------------------------------------------------------------
* The GT schematic without Xmna0_1_f0, a device of its network.

.subckt prelix__prestop2_gt_1 A0 A1 A1_N B0_N B1 B1_N EQIN GT PRE VGND VNB VPB VPWR
Xmpre_f0 x PRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmpre_f1 VPWR PRE x VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmpre_f2 x PRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmpre_f3 VPWR PRE x VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmna1_1_f0 x A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmnb1_n_1_f0 n1 B1_N n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmnb0_n_1_f0 n3 B0_N n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmna1_2_f0 n4 A1 n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmnb1_1_f0 n5 B1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmnb1_n_2_f0 n4 B1_N n6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmna1_n_1_f0 n6 A1_N n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmneqin_1_f0 n2 EQIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmkp_f0 x GT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
Xmkn_f0 x GT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
Xmon_f0 GT x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmop_f0 GT x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmop_f1 VPWR x GT VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmop_f2 GT x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmop_f3 VPWR x GT VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends
