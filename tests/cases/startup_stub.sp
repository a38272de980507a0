* startup_stub.sp : stand-in block that starts a set time after its IREF
*-----------------------------------------------------------------------------
* Once the current into IREF passes frac of 10 uA, the node full integrates
* at 1 V/us, and tdelay microseconds later the block drives 1 mA into CPOUT
* with UP_L high, or out of it with DN_L high, which moves the loop filter
* through either level within a few nanoseconds.
*-----------------------------------------------------------------------------

.subckt stub_cp VDD VDDL VSS IREF UP_L DN_L FL_L CPOUT RZ tdelay=1 frac=0.999
vsink IREF VSS 0.5
bfull VSS full i = 1u * u(i(vsink) - {frac} * 10u)
cfull full VSS 1p
rfull full VSS 1g
bon   on  VSS v = u(v(full) - {tdelay})
bup   VDD CPOUT i = 1m * v(on) * u(v(UP_L) - 0.3) * tanh(max(v(VDD) - v(CPOUT), 0) / 0.1)
bdn   CPOUT VSS i = 1m * v(on) * u(v(DN_L) - 0.3) * tanh(max(v(CPOUT), 0) / 0.1)
rz    RZ CPOUT 1g
* a DC path for the filter nodes, as the block's junctions give
rleak CPOUT VSS 1t
.ends
