* Known wiring of the four storage nodes, written for tests/test_wiring.py
.subckt howl_q10p BL BLB WL VDD VSS VPB VNB
X0 b d VDD VPB sg13_lv_pmos w=0.15u l=1u
+ pre_layout=0
C0 a VSS 0.30f
C1 VSS a 0.0002p
C2 a b 1.0e-16
C3 a BL 0.2f
C4 a VNB 0.15f
C5 a VSUBS 1e-18

C6 b BLB 2e-16
C7 b VSS 0.349f
C8 b 0 0.3f

C9 c d 0.1f
C10 c VDD 0.2f
C11 c WL 0.65f
C12 d VPB 0.0012p
C13 BL BLB 5f
.ends howl_q10p
