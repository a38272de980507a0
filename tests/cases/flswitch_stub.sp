* flswitch_stub.sp : stand-ins for the FL switch
*-----------------------------------------------------------------------------
* stub_switch conducts rstub + rslope * (mean terminal voltage - 0.9 V) while
* FL is high, couples FL and FLB to both nodes through capacitors, and
* injects qlevel * (1 + qslope * (CPOUT - 0.9 V)) into CPOUT as FLB rises.
*-----------------------------------------------------------------------------

.subckt stub_switch CPOUT RZ FL FLB VDD VSS
bon    RZ CPOUT i = v(RZ, CPOUT) / ({rstub} + {rslope} * ((v(RZ) + v(CPOUT)) / 2 - 0.9)) * u(v(FL) - {vdd} / 2)
cfl_cp FL  CPOUT {cfl_cp}
cfb_cp FLB CPOUT {cfb_cp}
cfl_rz FL  RZ    {cfl_rz}
cfb_rz FLB RZ    {cfb_rz}
blevel VSS CPOUT i = {qlevel} * (1 + {qslope} * (v(CPOUT) - 0.9)) * ddt(v(FLB)) / {vdd}
.ends

* An inner node whose current v^2 + v + k has no zero once k is 1, which
* stops the sweep above 1.15 V and the exit run once FL falls below VDD/2.
.subckt stub_diverge CPOUT RZ FL FLB VDD VSS
bon  RZ CPOUT i = v(RZ, CPOUT) / {rstub}
bbad inner 0  i = v(inner) * v(inner) + v(inner) + u(v(CPOUT) - 1.15)
.ends

.subckt stub_diverge_exit CPOUT RZ FL FLB VDD VSS
bon  RZ CPOUT i = v(RZ, CPOUT) / {rstub}
bbad inner 0  i = v(inner) * v(inner) + v(inner) + u({vdd} / 2 - v(FL))
.ends

* one sky130 nfet without dummies, long enough that its channel charge
* outweighs its overlap, with its body at VSS
.subckt stub_nfet CPOUT RZ FL FLB VDD VSS
xm RZ FL CPOUT VSS sky130_fd_pr__nfet_01v8_lvt w={wfet} l={lfet}
.ends
