* Test input: one domino node with EQIN one device above the foot, refused
* ------------------------------------------------------------------------------
* domino_node_eqin_middle.spice     Domino node, EQIN above the lowest data device
* ------------------------------------------------------------------------------

.subckt domino_node_eqin_middle D1 D2 D3 D4 EQIN OUT PRE VGND VNB VPB VPWR

* precharge
Xmpre_f0 X PRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* evaluation stack
Xmd1_f0 X D1 s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmd2_f0 s1 D2 s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmd3_f0 s2 D3 s3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmeqin_f0 s3 EQIN s4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmd4_f0 s4 D4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* Keeper inverter, long channel so that the five-high stack can
* overpower it.
Xmkp_f0 X OUT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
Xmkn_f0 X OUT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1

* output inverter
Xmon_f0 OUT X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmop_f0 OUT X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends
