* mirror_drain.sp : reference drain against output drains
*-----------------------------------------------------------------------------
* The arrays are biased as in the mirror bench with every output at 0.9 V.
* The drain of a reference mirror device is compared with the drain of one
* mirror device of each output.  The probes name inner nodes of the arrays.
*-----------------------------------------------------------------------------

.param iref_n  = 10u
.param iref_p  = 50u
.param dvcas_n = 0.15
.param dvcas_p = 0.15
.param vout    = 0.9
.param hold    = 0

vdd vdd 0 {vdd}

* N array and its bias
xn nref ncas ncas nfeed ndn ndnsu nbp 0 mirror_n_1x5x5x15b_w3l5p3c0p5_r3_s1
in    vdd nref {iref_n}
encas ncas ncas_i nref 0 1
vncas ncas_i 0 {dvcas_n}
bnout nhold 0 v = {hold} * v(nref) + (1 - {hold}) * {vout}
vmfeed nhold nfeed 0
vmdn   nhold ndn 0
vmdnsu nhold ndnsu 0
vmbp   nhold nbp 0

* P array
xp pref pref pcas pcas pup pupsu vdd mirror_p_4x4x12b_w8l2p4c0p5_r2_rd
ip    pref 0 {iref_p}
epcas pcas pcas_i pref 0 1
vpcas pcas_i 0 {-dvcas_p}
bpout phold 0 v = {hold} * v(pref) + (1 - {hold}) * {vout}
vmup   pup phold 0
vmupsu pupsu phold 0

.control
op
let dx_n_feed = 1000 * (v(xn.REF_r1c4_xa) - v(xn.FEED_r1c8_xa))
let dx_n_dn   = 1000 * (v(xn.REF_r1c4_xa) - v(xn.DN_r1c0_xa))
let dx_n_dnsu = 1000 * (v(xn.REF_r1c4_xa) - v(xn.DNSU_r0c0_xa))
let dx_p_up   = 1000 * (v(xp.REF_r0c2_xa) - v(xp.UP_r0c6_xa))
let dx_p_upsu = 1000 * (v(xp.REF_r0c2_xa) - v(xp.UPSU_r0c0_xa))
echo "drain_delta_n_mv = $&dx_n_dn"
echo "drain_delta_feed_mv = $&dx_n_feed"
echo "drain_delta_dnsu_mv = $&dx_n_dnsu"
echo "drain_delta_p_mv = $&dx_p_up"
echo "drain_delta_upsu_mv = $&dx_p_upsu"
.endc
.end
