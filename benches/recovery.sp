* recovery.sp : UP current after CPOUT is held at either rail
*-----------------------------------------------------------------------------
* A return must settle within the first half of its hold, or no figure.
*-----------------------------------------------------------------------------

.param iref    = 10u
.param slew    = 0.8e6
.param thold   = 5u
.param tsettle = 1.5u
.param vmid    = 1.1
.param vtop    = 1.1
.param vlow    = 0.7
.param vhi     = 1.3
.param vlo     = 0.5
.param band    = 0.05
.param tlead   = 0.2u

* waveform corners
.param t1 = {tlead}
.param t2 = {t1 + (vdd - vmid) / slew}
.param t3 = {t2 + thold}
.param t4 = {t3 + (vdd - vtop) / slew}
.param t5 = {t4 + tsettle}
.param t6 = {t5 + vtop / slew}
.param t7 = {t6 + thold}
.param t8 = {t7 + vlow / slew}
.param t9 = {t8 + tsettle}

.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam t5 = {t5}
.csparam t7 = {t7}
.csparam t8 = {t8}
.csparam t9 = {t9}
.csparam tsettle = {tsettle}
.csparam top_at  = {t3 + (vdd - vhi) / slew}
.csparam low_at  = {t7 + vlo / slew}
.csparam band    = {band}

vdd  vdd  0 {vdd}
vddl vddl 0 {vddl}
vzero lo 0 0
iref_n vdd iref_n {iref}
iref_f vdd iref_f {iref}

vcp_n cp_n 0 pwl(0 {vmid} {t1} {vmid} {t2} {vdd} {t3} {vdd} {t4} {vtop} {t5} {vtop}
+ {t6} 0 {t7} 0 {t8} {vlow} {t9} {vlow})
vcp_f cp_f 0 pwl(0 {vmid} {t1} {vmid} {t2} {vdd} {t3} {vdd} {t4} {vtop} {t5} {vtop}
+ {t6} 0 {t7} 0 {t8} {vlow} {t9} {vlow})
rz_n rz_n cp_n 10k
rz_f rz_f cp_f 10k

* normal mode and fast lock, UP steered to CPOUT
* VDD VDDL VSS IREF UP_L DN_L FL_L CPOUT RZ
xn vdd vddl 0 iref_n vddl lo lo   cp_n rz_n fastlock_cp
xf vdd vddl 0 iref_f vddl lo vddl cp_f rz_f fastlock_cp

.options klu

.control
* A figure is printed only from a run that reached its end with every
* parameter of the read-out there.  A step that fails to evaluate keeps its
* starting value, which voids the return.
let valid    = 0
let points   = 0
let finished = 0
let have     = 0
let have = (t5 gt 0) * (t9 gt t5) * (top_at gt 0) * (low_at gt top_at) * (band gt 0) * (tsettle gt 0)
if have eq 0
  echo "recovery: a parameter of the read-out is missing"
end
save vcp_n#branch vcp_f#branch
tran 10n $&t9 0 20n
let points = length(time)
if points gt 2
  let finished = time[points - 1]
end
if (have ne 0) and (finished ge t9 * (1 - 1e-9))
  let valid = 1
else
  echo "recovery: the run stopped at $&finished s of $&t9 s"
end

* Each return: the current at the last point of its hold, then the last
* point after the crossing that lies outside the band.
let settle = vector(4) * 0 - 1
if valid
  let index = vector(points)
  let slot  = 0
  foreach copy n f
    let current = vector(points) * 0
    let current = -vcp_{$copy}#branch
    let turn = 0
    while turn lt 2
      let cross = top_at
      let stop  = t5
      if turn eq 1
        let cross = low_at
        let stop  = t9
      end
      let last  = vecmax(index * (time le stop * (1 + 1e-9)))
      let final = current[last]
      if abs(final) lt 1e-6
        echo "recovery: copy $copy carries no current at the end of hold $&turn"
      else
        let miss = abs(current / final - 1) - band
        let off  = (time ge cross) * (time le stop * (1 + 1e-9)) * (miss gt 0)
        let when = cross
        if vecmax(off) gt 0
          let k    = vecmax(index * off)
          let when = time[k] + miss[k] / (miss[k] - miss[k + 1]) * (time[k + 1] - time[k])
        end
        let late = when - cross
        let late = late * (late gt 0) + 0
        let tail = (time ge stop - tsettle / 2) * (time le stop * (1 + 1e-9))
        let drift = vecmax(abs(current / final - 1) * tail)
        if (late gt tsettle / 2) or (drift gt band / 2)
          echo "recovery: copy $copy did not settle in the first half of hold $&turn"
        else
          let settle[slot] = 1e6 * late
        end
      end
      let slot = slot + 1
      let turn = turn + 1
    end
  end
end
if vecmin(settle) lt 0
  let valid = 0
end

if valid
  let t_top_n = settle[0]
  let t_low_n = settle[1]
  let t_top_f = settle[2]
  let t_low_f = settle[3]
  let t_top_us = t_top_n
  if t_top_f gt t_top_n
    let t_top_us = t_top_f
  end
  let t_low_us = t_low_n
  if t_low_f gt t_low_n
    let t_low_us = t_low_f
  end
  echo "t_top_normal_us = $&t_top_n"
  echo "t_top_fast_us = $&t_top_f"
  echo "t_low_normal_us = $&t_low_n"
  echo "t_low_fast_us = $&t_low_f"
  echo "t_top_us = $&t_top_us"
  echo "t_low_us = $&t_low_us"
end
.endc
.end
