* switch_stub.sp : stand-ins for the switch pairs and transmission gates
*-----------------------------------------------------------------------------
* A stand-in conducts rstub + rslope * (mean terminal voltage) while its gate
* is on, and couples its gates to the drain-side node through capacitors.
*-----------------------------------------------------------------------------

.subckt stub_npair DA GA S DB GB B
bon DA S i = v(DA, S) / ({rstub} + {rslope} * (v(DA) + v(S)) / 2) * u(v(GA) - {vdd} / 2)
cga GA DA {cstub}
.ends

.subckt stub_ppair DA GA S DB GB B
bon DA S i = v(DA, S) / ({rstub} + {rslope} * (v(DA) + v(S)) / 2) * u({vdd} / 2 - v(GA))
cga GA DA {cstub}
.ends

.subckt stub_gate A Z EN ENB VDD VSS
bon Z A i = v(Z, A) / ({rstub} + {rslope} * (v(Z) + v(A)) / 2) * u(v(EN) - {vdd} / 2)
cen  EN  Z {cen}
cenb ENB Z {cenb}
.ends

* one sky130 nfet, long enough that its channel charge outweighs its overlap
.subckt stub_nfet DA GA S DB GB B
xm DA GA S B sky130_fd_pr__nfet_01v8_lvt w={wfet} l={lfet}
.ends

* the same with its body on S, for a larger overdrive
.subckt stub_nfet_tied DA GA S DB GB B
xm DA GA S S sky130_fd_pr__nfet_01v8_lvt w={wfet} l={lfet}
.ends
