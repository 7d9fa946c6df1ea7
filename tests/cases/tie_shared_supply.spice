* ------------------------------------------------------------------------------
* tie_shared_supply.spice     Tie cell whose VGND joins two series nfets
* ------------------------------------------------------------------------------

.subckt tie_shared_supply HI LO VGND VNB VPB VPWR
Xmnd_f0 pgate pgate VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmphi_f0 HI pgate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmphi_f1 VPWR pgate HI VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmpd_f0 ngate ngate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Xmnlo_f0 LO ngate VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
