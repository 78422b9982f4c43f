* Behavioural stand-in for howl_sa_latch, with no device models. The deck that includes it sets
* standin_offset and standin_hysteresis (V), standin_slope (offset per volt of input common mode),
* standin_tau (s) and standin_slow, the factor on standin_tau when X wins.
* The input must be standin_offset + standin_slope*vcm - standin_hysteresis/2 past zero to flip X
* and Y from decision 0 (X high), and standin_offset + standin_slope*vcm + standin_hysteresis/2 from
* decision 1. In evaluation, the difference
* between Y and X grows as the effective input times exp(t/standin_tau), clipped to VDD.
* standin_band, standin_top and standin_bottom set an unresolved band (see OUTPUTS). Their defaults,
* no band, are global parameters here, so that a .param line after the include overrides them.
.param standin_band=0 standin_top=1 standin_bottom=0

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
* The latch buffers X and Y with two inverters each, here one stage of gain 20 about VDD/2, so that
* an output crosses VDD/2 with its node. While the effective input is within standin_band of zero,
* the winning output stops at standin_top of VDD and the other one rises to standin_bottom of VDD.
Bbuffer_p buffer_p VSS V = min(max(v(VDD, VSS)/2 + 20*(v(y, VSS) - v(VDD, VSS)/2), 0), v(VDD, VSS))
Bbuffer_n buffer_n VSS V = min(max(v(VDD, VSS)/2 + 20*(v(x, VSS) - v(VDD, VSS)/2), 0), v(VDD, VSS))
Binside inside VSS V = abs(v(effective, VSS)) < standin_band ? 1 : 0
Boutp OUTP VSS V = v(inside, VSS) > 0.5 ? max(min(v(buffer_p, VSS), standin_top*v(VDD, VSS)), min(v(buffer_n, VSS), standin_bottom*v(VDD, VSS))) : v(buffer_p, VSS)
Boutn OUTN VSS V = v(inside, VSS) > 0.5 ? max(min(v(buffer_n, VSS), standin_top*v(VDD, VSS)), min(v(buffer_p, VSS), standin_bottom*v(VDD, VSS))) : v(buffer_n, VSS)
.ends howl_sa_latch
