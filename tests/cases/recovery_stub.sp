* recovery_stub.sp : stand-in block whose UP current recovers as set
*-----------------------------------------------------------------------------
* With UP_L high the block sources iup into CPOUT.  While CPOUT is above
* 1.3 V the node top sits at 1, and below 0.5 V the node low, and each
* decays with its own time constant once CPOUT is back in the range.  The
* current is iup (1 + big (top + low)), so it stays within 5% from
* ln(big / 0.05) time constants after the crossing.
*-----------------------------------------------------------------------------

.subckt stub_cp VDD VDDL VSS IREF UP_L DN_L FL_L CPOUT RZ iup=50u big=0.2 tau_top=100n tau_low=50n
vsink IREF VSS 0.5
btop VSS top i = u(v(CPOUT) - 1.3) * (1 - v(top)) * 1e-3 - u(1.3 - v(CPOUT)) * v(top) * 1p / {tau_top}
ctop top VSS 1p
rtop top VSS 1g
blow VSS low i = u(0.5 - v(CPOUT)) * (1 - v(low)) * 1e-3 - u(v(CPOUT) - 0.5) * v(low) * 1p / {tau_low}
clow low VSS 1p
rlow low VSS 1g
bup  VDD CPOUT i = {iup} * u(v(UP_L) - 0.3) * (1 + {big} * (v(top) + v(low)))
rz   RZ CPOUT 1g
.ends
