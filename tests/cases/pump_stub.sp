* pump_stub.sp : stand-in for the fast-lock charge pump
*-----------------------------------------------------------------------------
* Each leg carries IREF times its units, scaled by
* 1 + slope (CPOUT - 0.9) + bend max(CPOUT - 0.9, 0), and a normal or
* speed-up UP leg may add a triangular bump (relative) about bump_at.
* DMP sits offset + offset_slope (CPOUT - 0.9) millivolts above CPOUT,
* behind rdump, and the replica node RPL replica + replica_slope
* (CPOUT - 0.9) millivolts above DMP.
*-----------------------------------------------------------------------------

.subckt stub_pump VDD VDDL VSS IREF UP_L DN_L FL_L CPOUT RZ

* reference sink
vsink IREF VSS 0.5

* steering, 1 while an input is high
bup_on up_on VSS v = u(v(UP_L) - v(VDDL) / 2)
bdn_on dn_on VSS v = u(v(DN_L) - v(VDDL) / 2)
bfl_on fl_on VSS v = u(v(FL_L) - v(VDDL) / 2)

* leg currents in uA
bshape  shape   VSS v = v(CPOUT) - 0.9
bbend   bend    VSS v = {bend} * max(v(shape), 0)
bpeak   peak    VSS v = max(0, 1 - abs(v(CPOUT) - {bump_at}) / {bump_width})
bup_n   up_n    VSS v = 1e6 * i(vsink) * {kup}    * (1 + {slope_up}    * v(shape) + v(bend) + {bump}    * v(peak))
bup_su  up_su   VSS v = 1e6 * i(vsink) * {kup_su} * (1 + {slope_up_su} * v(shape) + v(bend) + {bump_su} * v(peak))
bdn_n   dn_n    VSS v = 1e6 * i(vsink) * {kdn}    * (1 + {slope_dn}    * v(shape) + v(bend))
bdn_su  dn_su   VSS v = 1e6 * i(vsink) * {kdn_su} * (1 + {slope_dn_su} * v(shape) + v(bend))

* legs, each to CPOUT or to DMP
bup_n_out   VDD   CPOUT i = 1u * v(up_n)  * v(up_on)
bup_n_dump  VDD   dmp   i = 1u * v(up_n)  * (1 - v(up_on))
bup_su_out  VDD   CPOUT i = 1u * v(up_su) * v(up_on) * v(fl_on)
bup_su_dump VDD   dmp   i = 1u * v(up_su) * (1 - v(up_on) * v(fl_on))
bdn_n_out   CPOUT VSS   i = 1u * v(dn_n)  * v(dn_on)
bdn_n_dump  dmp   VSS   i = 1u * v(dn_n)  * (1 - v(dn_on))
bdn_su_out  CPOUT VSS   i = 1u * v(dn_su) * v(dn_on) * v(fl_on)
bdn_su_dump dmp   VSS   i = 1u * v(dn_su) * (1 - v(dn_on) * v(fl_on))

* follower
bhold hold VSS v = v(CPOUT) + 1m * ({offset} + {offset_slope} * v(shape))
rdump dmp  hold {rdump}

* replica node, replica + replica_slope (CPOUT - 0.9) millivolts above DMP
brpl rpl VSS v = v(dmp) + 1m * ({replica} + {replica_slope} * v(shape))

* fast-lock switch, open in DC
rz RZ CPOUT 1g

* Above vfail, or above vfail_fl in fast lock, a node takes 1 mA (1 + v
* squared) into 1 kohm, which has no DC solution.
rtrap trap VSS 1k
btrap VSS  trap i = 1m * (1 + v(trap) * v(trap))
+ * max(u(v(CPOUT) - {vfail}), v(fl_on) * u(v(CPOUT) - {vfail_fl}))
.ends
