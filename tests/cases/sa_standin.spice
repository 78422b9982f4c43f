* Behavioural stand-in for howl_sa_latch, with no device models. The deck that includes it sets
* standin_offset and standin_hysteresis (V), standin_slope (offset per volt of input common mode),
* standin_tau (s) and standin_slow, the factor on standin_tau when X wins.
* The input must be standin_offset + standin_slope*vcm - standin_hysteresis/2 past zero to flip X
* and Y from decision 0 (X high), and standin_offset + standin_slope*vcm + standin_hysteresis/2 from
* decision 1. In evaluation, the difference
* between Y and X grows as the effective input times exp(t/standin_tau), clipped to VDD.
.subckt howl_sa_latch INP INN CLK OUTP OUTN VDD VSS

* TIME SINCE THE CLK EDGE'S 50% POINT (1 V/ns)
Bage age VSS I = v(CLK, VSS) > v(VDD, VSS)/2 ? -1e-3 : v(age, VSS)
Cage age VSS 1p

* PREVIOUS DECISION
* The memory follows Y - X at the operating point and keeps it for seconds.
Bmemory memory VSS I = 1e-9*(v(memory, VSS) - v(y, VSS) + v(x, VSS))
Cmemory memory VSS 1

* REGENERATION
Beffective effective VSS V = v(INP, INN) - standin_offset - standin_slope*(v(INP, VSS) + v(INN, VSS))/2 - standin_hysteresis/2*sgn(v(memory, VSS))
Bgain gain VSS V = v(effective, VSS)*(exp(min(v(age, VSS)*1e-9/(standin_tau*(v(effective, VSS) < 0 ? standin_slow : 1)), 60)) - 1)
Bydrive ydrive VSS V = min(max(v(gain, VSS), 0), v(VDD, VSS))
Bxdrive xdrive VSS V = min(max(-v(gain, VSS), 0), v(VDD, VSS))
Ry ydrive y 1k
Rx xdrive x 1k
Cy y VSS 1f
Cx x VSS 1f

* OUTPUTS
Boutp OUTP VSS V = v(y, VSS)
Boutn OUTN VSS V = v(x, VSS)
.ends howl_sa_latch
