* startup.sp : power-up of the pump with UP or DN held
*-----------------------------------------------------------------------------
* xc's filter returns to VDD, so it starts at VDD and follows the supply up.
*-----------------------------------------------------------------------------

.param iref  = 10u
.param tramp = 2u
.param tlate = 5u
.param tpast = 6u
.param vup   = 0.5
.param vdn   = 1.3
.param rz    = 25.1k
.param c1    = 55.8p
.param c2    = 6.16p
.param rfl   = 25.1k

.csparam tramp = {tramp}
.csparam tlate = {tlate}
.csparam tpast = {tpast}
.csparam vup   = {vup}
.csparam vdn   = {vdn}

vdd  vdd  0 pwl(0 0 {tramp} {vdd})
vddl vddl 0 pwl(0 0 {tramp} {vddl})
vlo  lo   0 0

* IREF comes from a PMOS mirror in the system, so it gives out as its node
* nears VDD; an ideal source would lift the node above the supply.
biref_a vdd iref_a i = {iref} * min(max(time / {tramp}, 0), 1)
+ * (1 - exp(-max(v(vdd, iref_a), 0) / 0.05))
biref_b vdd iref_b i = {iref} * min(max((time - {tramp} - {tlate}) / {tramp}, 0), 1)
+ * (1 - exp(-max(v(vdd, iref_b), 0) / 0.05))
biref_c vdd iref_c i = {iref} * min(max(time / {tramp}, 0), 1)
+ * (1 - exp(-max(v(vdd, iref_c), 0) / 0.05))

* loop filters, RFL from RZ to the node between R and C1
c2a cp_a 0 {c2}
ra  cp_a za {rz}
c1a za   0 {c1}
rfa rz_a za {rfl}
c2b cp_b 0 {c2}
rb  cp_b zb {rz}
c1b zb   0 {c1}
rfb rz_b zb {rfl}
c2c cp_c vdd {c2}
rc  cp_c zc {rz}
c1c zc   vdd {c1}
rfc rz_c zc {rfl}

* UP_L held, IREF with the supplies or tlate after them; DN_L held
* VDD VDDL VSS IREF UP_L DN_L FL_L CPOUT RZ
xa vdd vddl 0 iref_a vddl lo lo cp_a rz_a fastlock_cp
xb vdd vddl 0 iref_b vddl lo lo cp_b rz_b fastlock_cp
xc vdd vddl 0 iref_c lo vddl lo cp_c rz_c fastlock_cp

.options klu

.control
* A figure is printed only from a run that reached its end with every
* parameter of the read-out there.  A step that fails to evaluate keeps its
* starting value, which voids the copy.
let valid    = 0
let points   = 0
let finished = 0
let have     = 0
let have = (tramp gt 0) * (tlate gt 0) * (tpast gt 0) * (vup gt 0) * (vdn gt 0)
if have eq 0
  echo "startup: a parameter of the read-out is missing"
end
let t_full = tramp
let t_late = 2 * tramp + tlate
let stop   = t_late + tpast
save cp_a cp_b cp_c
tran 10n $&stop 0 20n
let points = length(time)
if points gt 2
  let finished = time[points - 1]
end
if (have ne 0) and (finished ge stop * (1 - 1e-9))
  let valid = 1
else
  echo "startup: the run stopped at $&finished s of $&stop s"
end

* Each copy: the moment after which CPOUT stays beyond its level to the end
* of the run, between the last point on the near side and the next one, or
* the start where no point is on the near side.
let cross = vector(3) * 0 - 1
let start = vector(3)
let start[0] = t_full
let start[1] = t_late
let start[2] = t_full
if valid
  let index = vector(points)
  let copy = 0
  foreach node cp_a cp_b cp_c
    let level = vup
    if copy eq 2
      let level = vdn
    end
    let near = vector(points) * 0 - 1
    if copy lt 2
      let near = v($node) lt level
    else
      let near = v($node) gt level
    end
    let state = near[points - 1]
    let when  = -1
    if state eq 1
      echo "startup: $node ends on the near side of $&level V"
    end
    if state eq 0
      let count = vecmax(near)
      if count eq 0
        let when = 0
      end
      if count eq 1
        let last   = vecmax(index * near)
        let before = v($node)[last]
        let after  = v($node)[last + 1]
        let when   = time[last] + (level - before) / (after - before) * (time[last + 1] - time[last])
      end
    end
    if when ge 0
      let late = when - start[copy]
      let cross[copy] = 1e6 * late * (late gt 0) + 0
    end
    let copy = copy + 1
  end
end
if vecmin(cross) lt 0
  let valid = 0
end

if valid
  let t_up_with = cross[0]
  let t_up_late = cross[1]
  let t_up_us   = t_up_with
  if t_up_late gt t_up_with
    let t_up_us = t_up_late
  end
  let t_dn_us = cross[2]
  echo "t_up_with_us = $&t_up_with"
  echo "t_up_late_us = $&t_up_late"
  echo "t_up_us = $&t_up_us"
  echo "t_dn_us = $&t_dn_us"
end
.endc
.end
