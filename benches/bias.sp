* bias.sp : bias currents of the pump against the drawn ratios
*-----------------------------------------------------------------------------
* CPOUT at 0.9 V with UP steered to it in normal mode.  Each bias output is
* read as the drain current of what it feeds: the N cascode diode, the P
* cascode diode and the follower's bias input, through the P array's IBF
* fingers.
*-----------------------------------------------------------------------------

.param iref   = 10u
.param vcpout = 0.9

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
let ibf  = 1e6 * @m.xcp.xp_array.xm_ibf_sc1_ca.msky130_fd_pr__pfet_01v8[id]
let ibf  = ibf + 1e6 * @m.xcp.xp_array.xm_ibf_sc1_cb.msky130_fd_pr__pfet_01v8[id]
let ibf  = ibf + 1e6 * @m.xcp.xp_array.xm_ibf_sc2_ca.msky130_fd_pr__pfet_01v8[id]
let ibf  = ibf + 1e6 * @m.xcp.xp_array.xm_ibf_sc2_cb.msky130_fd_pr__pfet_01v8[id]
echo "ivcn_ua = $&ivcn"
echo "ivcp_ua = $&ivcp"
echo "ibf_ua = $&ibf"
.endc
.end
