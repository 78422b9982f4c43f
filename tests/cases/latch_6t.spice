* latch of two inverters with NMOS access devices, for the series-noise cross-check
.subckt howl_test_6t BL BLB WL VDD VSS VPB VNB
XMN1 Q QB VSS VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XMN2 QB Q VSS VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XMP1 Q QB VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMP2 QB Q VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN3 Q WL BL VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4 QB WL BLB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends howl_test_6t
