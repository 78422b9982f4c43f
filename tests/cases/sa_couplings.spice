* Couplings of a mirrored latch, written for tests/test_symmetry.py
.subckt howl_sa_latch INP INN CLK OUTP OUTN VDD VSS
C0 x VSS 2.00f
C1 y VSS 2.00f
C2 x y 1.50f
C3 p x 1.20f
C4 q y 1.20f
C5 INP clkb 1.00f
C6 INN clkb 1.00f
C7 xb VDD 0.80f
C8 yb VDD 0.80f
C9 OUTN VSS 0.50f
C10 OUTP VSS 0.50f
.ends howl_sa_latch
