* Behavioural stand-in for howl_q10p_16x16 in the read bench, with no device models. The deck that
* includes it sets, for each line read (bl0, blb0, bl15, blb15), standin_<line> (V from the start)
* and standin_<line>_rate (V/ns from standin_mid, the WL's 50% point in s). Every other bitline is
* tied to VSS through 1 Mohm.
.subckt howl_q10p_16x16 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* LINES READ
Bbl0 BL0 VSS V = standin_bl0 + standin_bl0_rate*1e9*max(time - standin_mid, 0)
Bblb0 BLB0 VSS V = standin_blb0 + standin_blb0_rate*1e9*max(time - standin_mid, 0)
Bbl15 BL15 VSS V = standin_bl15 + standin_bl15_rate*1e9*max(time - standin_mid, 0)
Bblb15 BLB15 VSS V = standin_blb15 + standin_blb15_rate*1e9*max(time - standin_mid, 0)

* OTHER BITLINES
Rbl1 BL1 VSS 1meg
Rblb1 BLB1 VSS 1meg
Rbl2 BL2 VSS 1meg
Rblb2 BLB2 VSS 1meg
Rbl3 BL3 VSS 1meg
Rblb3 BLB3 VSS 1meg
Rbl4 BL4 VSS 1meg
Rblb4 BLB4 VSS 1meg
Rbl5 BL5 VSS 1meg
Rblb5 BLB5 VSS 1meg
Rbl6 BL6 VSS 1meg
Rblb6 BLB6 VSS 1meg
Rbl7 BL7 VSS 1meg
Rblb7 BLB7 VSS 1meg
Rbl8 BL8 VSS 1meg
Rblb8 BLB8 VSS 1meg
Rbl9 BL9 VSS 1meg
Rblb9 BLB9 VSS 1meg
Rbl10 BL10 VSS 1meg
Rblb10 BLB10 VSS 1meg
Rbl11 BL11 VSS 1meg
Rblb11 BLB11 VSS 1meg
Rbl12 BL12 VSS 1meg
Rblb12 BLB12 VSS 1meg
Rbl13 BL13 VSS 1meg
Rblb13 BLB13 VSS 1meg
Rbl14 BL14 VSS 1meg
Rblb14 BLB14 VSS 1meg
.ends howl_q10p_16x16
