* bias.sp : bias currents of the pump against the drawn ratios
*-----------------------------------------------------------------------------
* CPOUT at 0.9 V with UP steered to it in normal mode.  Each bias current is
* read as a drain current: the N cascode diode, the P cascode diode and the
* follower's bias, through the IBF fingers on the P bias line.  Then UP_L
* falls, so both legs dump, and the VDD current less IREF is read in normal
* mode and in fast lock.
*-----------------------------------------------------------------------------

.param iref   = 10u
.param vcpout = 0.9

.csparam iref_now = {iref}
.csparam vddl_now = {vddl}

vdd  vdd   0 {vdd}
vddl vddl  0 {vddl}
iref vdd   iref {iref}
vcp  cpout 0 {vcpout}
vup  up_l  0 {vddl}
vdn  dn_l  0 0
vfl  fl_l  0 0
rfl  rz    cpout 10k

* VDD VDDL VSS IREF UP_L DN_L FL_L CPOUT RZ
xcp vdd vddl 0 iref up_l dn_l fl_l cpout rz fastlock_cp

.options klu

.control
op
let ivcn = 1e6 * @m.xcp.xbias.xm_diode_n.msky130_fd_pr__nfet_01v8[id]
let ivcp = 1e6 * @m.xcp.xbias.xm_diode_p.msky130_fd_pr__pfet_01v8[id]
let ibf  = 1e6 * @m.xcp.xbias.xm_pb_ibf_0.msky130_fd_pr__pfet_01v8[id]
let ibf  = ibf + 1e6 * @m.xcp.xbias.xm_pb_ibf_1.msky130_fd_pr__pfet_01v8[id]
let ibf  = ibf + 1e6 * @m.xcp.xbias.xm_pb_ibf_2.msky130_fd_pr__pfet_01v8[id]
let ibf  = ibf + 1e6 * @m.xcp.xbias.xm_pb_ibf_3.msky130_fd_pr__pfet_01v8[id]
echo "ivcn_ua = $&ivcn"
echo "ivcp_ua = $&ivcp"
echo "ibf_ua = $&ibf"

* supply current less IREF, UP and DN both dumping, in each mode
alter vup dc = 0
op
let idd = -1e6 * i(vdd) - 1e6 * iref_now
echo "idd_ua = $&idd"
alter vfl dc = $&vddl_now
op
let idd = -1e6 * i(vdd) - 1e6 * iref_now
echo "idd_fl_ua = $&idd"
.endc
.end
