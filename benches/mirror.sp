* mirror.sp : ratio error of the pump mirror arrays
*-----------------------------------------------------------------------------
* The N reference takes 10 uA and the P reference 50 uA, as in the pump.
* Every output is first held at its reference's drain voltage, so that only
* the drawn ratio and the mismatch set its current, and then at 0.9 V, where
* the reference drain is compared with the output drains.  The P reference
* drain is tied to its gate line here, as a low-voltage cascode reference.
* The N array's bias output is printed beside the worst and takes no part
* in it.
*-----------------------------------------------------------------------------

.param iref_n  = 10u
.param iref_p  = 50u
.param dvcas_n = 0.15
.param dvcas_p = 0.15
.param vout    = 0.9
.param hold    = 1

* bias output against its reference, from the drawn W/L
.csparam ratio_bp  = 1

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
let err_feed = 100 * (i(vmfeed) / (5 * @in[dc]) - 1)
let err_dn   = 100 * (i(vmdn) / (5 * @in[dc]) - 1)
let err_dnsu = 100 * (i(vmdnsu) / (15 * @in[dc]) - 1)
let err_up   = 100 * (i(vmup) / (1 * @ip[dc]) - 1)
let err_upsu = 100 * (i(vmupsu) / (3 * @ip[dc]) - 1)
let err_bp   = 100 * (i(vmbp) / (ratio_bp * @in[dc]) - 1)

let worst_n = err_feed
if abs(err_dn) > abs(worst_n)
  let worst_n = err_dn
end
if abs(err_dnsu) > abs(worst_n)
  let worst_n = err_dnsu
end
let worst_p = err_up
if abs(err_upsu) > abs(worst_p)
  let worst_p = err_upsu
end
let worst = worst_n
if abs(worst_p) > abs(worst)
  let worst = worst_p
end
let vref_n = v(nref)
let vref_p = v(pref)
echo "ratio_err_pct = $&worst"
echo "ratio_err_n_pct = $&worst_n"
echo "ratio_err_p_pct = $&worst_p"
echo "ratio_err_bp_pct = $&err_bp"
echo "vref_n = $&vref_n"
echo "vref_p = $&vref_p"

* the same with every output at 0.9 V
alterparam hold = 0
reset
op
let e9_feed = 100 * (i(vmfeed) / (5 * @in[dc]) - 1)
let e9_dn   = 100 * (i(vmdn) / (5 * @in[dc]) - 1)
let e9_dnsu = 100 * (i(vmdnsu) / (15 * @in[dc]) - 1)
let e9_up   = 100 * (i(vmup) / (1 * @ip[dc]) - 1)
let e9_upsu = 100 * (i(vmupsu) / (3 * @ip[dc]) - 1)
echo "ratio_err_feed_0v9_pct = $&e9_feed"
echo "ratio_err_dn_0v9_pct = $&e9_dn"
echo "ratio_err_dnsu_0v9_pct = $&e9_dnsu"
echo "ratio_err_up_0v9_pct = $&e9_up"
echo "ratio_err_upsu_0v9_pct = $&e9_upsu"
.endc
.end
