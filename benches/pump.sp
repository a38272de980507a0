* pump.sp : currents, fast-lock ratios and UP/DN mismatch of the pump
*-----------------------------------------------------------------------------
* CPOUT is held by vcp and swept from vlo to vhi in 20 mV steps, once for
* each of five input states, all in one run so that one sample keeps its
* mismatch in every state:
*   UP alone and DN alone in normal mode, the same in fast lock, and neither
*   (both legs dumping) in normal mode.
* With UP alone the DN legs dump, so the current of vcp is the UP current;
* with DN alone it is the DN current.  UP_L, DN_L and FL_L are driven at
* 0 V or VDDL through the block's own shifters.  RZ goes back to CPOUT
* through a resistor in the place of the loop filter's RFL, which carries
* no current in DC.
*
* Figures, currents in uA:
*   iup_ua, idn_ua        normal mode at vout
*   iup_fl_ua, idn_fl_ua  fast lock at vout
*   ratio_up, ratio_dn    fast lock over normal mode at vout
*   mismatch_pct          (IUP - IDN) over their mean, normal mode, the signed
*                         value of largest magnitude over 0.5 V to 1.3 V
*   mismatch_fl_pct       the same in fast lock
*   mode_diff_pct         fast-lock less normal mismatch at 1.15 V, with its
*                         sign, interpolated between 1.14 V and 1.16 V
*   follower_offset_mv    DMP - CPOUT with both legs dumping, the signed
*                         value of largest magnitude over 0.5 V to 1.3 V
*   {up,dn}_{n,fl}_{lo,hi}_v  the CPOUT below and above vout at which the
*                         current has moved 1% from its value at vout,
*                         interpolated; not printed where the sweep ends first
* A run that stops short, or a step that is not read at its level, gives
* no figure.
*-----------------------------------------------------------------------------

* vout and iref come from the row, since a later .param would override it
.param vlo  = 0.5
.param vhi  = 1.3
.param rfl  = 10k

* Each step of CPOUT ramps from the level before it over the first half of
* a period and holds over the second; the levels of a sweep repeat for
* each input state.
.param period = 2m
.param levels = {1 + floor((vhi - vlo) / 0.02 + 0.5)}
.func this_level(t) {floor(t / period) - levels * floor(floor(t / period) / levels)}
.func ramp_part(t) {min(1, 2 * (t / period - floor(t / period)))}

* the span, the row's output voltage and VDDL, for the control section
.csparam vlo = {vlo}
.csparam vhi = {vhi}
.csparam vout = {vout}
.csparam period = {period}
.csparam logic = {vddl}

vdd  vdd  0 {vdd}
vddl vddl 0 {vddl}
iref vdd  iref {iref}
vcp  cpout cpin 0
bcp  cpin  0 v = vlo + 0.02 * (this_level(time) > 0 ? this_level(time) - 1 + ramp_part(time) :
+    time < period ? 0 : (levels - 1) * (1 - ramp_part(time)))
vup  up_l  0 pwl(0 {vddl} 1 {vddl})
vdn  dn_l  0 pwl(0 0 1 0)
vfl  fl_l  0 pwl(0 0 1 0)
rfl  rz cpout {rfl}

* VDD VDDL VSS IREF UP_L DN_L FL_L CPOUT RZ
xcp vdd vddl 0 iref up_l dn_l fl_l cpout rz fastlock_cp

* Each step of the sweep is a ramp and a hold of a backward-Euler transient
* whose time steps grow to the hold, so that at the end of each hold the
* capacitors carry no current and the circuit sits at its DC operating
* point.  ngspice's own DC sweep falls back to gmin stepping at every point
* of this block, which costs seconds a point.
.options method=gear maxord=1

.control
* Results are made before the first analysis, in the constants plot, so
* that they outlive each analysis's plot.
let step      = 0.02
let first     = 0.5
let last      = 1.3
let diff_at   = 1.15
let points    = 0
let expected  = 0
let valid     = 0
let index     = 0
let state     = 0
let at        = 0
let k         = 0
let n         = 0
let t         = 0
let base      = 0
let worst     = 0
let where     = 0
let found     = 0
let level     = 0
let fraction  = 0
let result    = 0
let finished  = 0
let sweep     = vector(2)
let iup_n     = vector(2)
let idn_n     = vector(2)
let iup_f     = vector(2)
let idn_f     = vector(2)
let offset    = vector(2)
let current   = vector(2)
let mm        = vector(2)
let inside    = vector(2)
compose ups   values 1 0 1 0 0
compose dns   values 0 1 0 1 0
compose fls   values 0 0 1 1 0
* compose reads "1 -1" as the difference 0, so negative values are put in
* parentheses.
compose signs values 1 (-1) 1 (-1) 1

let expected = 1 + floor(0.5 + (vhi - vlo) / step)
let sweep    = vlo + step * vector(expected)
let n        = 5 * expected

* The inputs change on the ramp into each state's first step.
let wave_up = vector(2 + 4 * 4)
let wave_dn = vector(2 + 4 * 4)
let wave_fl = vector(2 + 4 * 4)
let wave_up[1] = logic * ups[0]
let wave_dn[1] = logic * dns[0]
let wave_fl[1] = logic * fls[0]
let state = 1
while state lt 5
  let index = 4 * state - 2
  let t = state * expected * period
  let wave_up[index] = t
  let wave_dn[index] = t
  let wave_fl[index] = t
  let wave_up[index + 1] = wave_up[index - 1]
  let wave_dn[index + 1] = wave_dn[index - 1]
  let wave_fl[index + 1] = wave_fl[index - 1]
  let t = t + period / 2
  let wave_up[index + 2] = t
  let wave_dn[index + 2] = t
  let wave_fl[index + 2] = t
  let wave_up[index + 3] = logic * ups[state]
  let wave_dn[index + 3] = logic * dns[state]
  let wave_fl[index + 3] = logic * fls[state]
  let state = state + 1
end
alter @vup[pwl] = [ $&wave_up ]
alter @vdn[pwl] = [ $&wave_dn ]
alter @vfl[pwl] = [ $&wave_fl ]

* One run.  Time steps are at most an eighth of a period, so each hold has
* points in its last quarter, and the last of them is read.
let stop = n * period
let largest = period / 8
tran $&largest $&stop 0 $&largest
let finished = 0
let finished = time[length(time) - 1]
let valid = 1
if finished lt stop * (1 - 1e-9)
  let valid = 0
  echo "pump: the run stopped at $&finished s of $&stop s"
end
let read_i   = vector(n)
let read_v   = vector(n)
let read_dmp = vector(n)
if valid
  let k = 0
  let index = 0
  let points = 0
  while index lt length(time)
    let k = floor(time[index] / period - 1e-9)
    if (k ge 0) and (k lt n) and (time[index] ge (k + 0.75) * period)
      let read_i[k] = 1e6 * i(vcp)[index]
      let read_v[k] = v(cpout)[index]
      let read_dmp[k] = v(xcp.DMP)[index]
    end
    let index = index + 1
  end
  let k = 0
  while k lt n
    if read_v[k] ne 0
      let points = points + 1
    end
    let k = k + 1
  end
  if points ne n
    let valid = 0
    echo "pump: $&points of $&n steps were read"
  end
end
if valid
  if vecmax(abs(read_v - (vlo + step * (vector(n) - expected * floor(vector(n) / expected))))) gt 1e-6
    let valid = 0
    echo "pump: CPOUT missed its steps"
  end
end
if valid
  let iup_n  = signs[0] * read_i[0, expected - 1]
  let idn_n  = signs[1] * read_i[expected, 2 * expected - 1]
  let iup_f  = signs[2] * read_i[2 * expected, 3 * expected - 1]
  let idn_f  = signs[3] * read_i[3 * expected, 4 * expected - 1]
  let offset = 1000 * (read_dmp[4 * expected, 5 * expected - 1] - read_v[4 * expected, 5 * expected - 1])
  let points = expected
end

* Every figure needs all five states read, the span to hold 0.5 V to 1.3 V,
* and vout on a point of the sweep.
let at = floor(0.5 + (vout - vlo) / step)
if (vlo gt first + 1e-6) or (vhi lt last - 1e-6)
  let valid = 0
  echo "pump: the sweep must hold 0.5 V to 1.3 V"
end
if valid
  if abs(sweep[at] - vout) gt 1e-6
    let valid = 0
    echo "pump: vout is not a point of the sweep"
  end
end

if valid
  let iup_ua = iup_n[at]
  let idn_ua = idn_n[at]
  let ratio_up = iup_f[at] / iup_n[at]
  let ratio_dn = idn_f[at] / idn_n[at]
  echo "iup_ua = $&iup_ua"
  echo "idn_ua = $&idn_ua"
  let result = iup_f[at]
  echo "iup_fl_ua = $&result"
  let result = idn_f[at]
  echo "idn_fl_ua = $&result"
  echo "ratio_up = $&ratio_up"
  echo "ratio_dn = $&ratio_dn"

  * points from 0.5 V to 1.3 V
  let inside = (sweep gt first - 1e-6) * (sweep lt last + 1e-6)

  * mismatch in both modes: the signed value of largest magnitude, and where
  let index = 0
  foreach name mismatch mismatch_fl
    if index eq 0
      let mm = 200 * (iup_n - idn_n) / (iup_n + idn_n) * inside
    else
      let mm = 200 * (iup_f - idn_f) / (iup_f + idn_f) * inside
    end
    let index = index + 1
    let worst = vecmax(mm)
    if abs(vecmin(mm)) gt abs(worst)
      let worst = vecmin(mm)
    end
    let k = 0
    let where = -1
    while k lt points
      if (where lt 0) and (mm[k] eq worst) and (inside[k] gt 0)
        let where = sweep[k]
      end
      let k = k + 1
    end
    echo "{$name}_pct = $&worst"
    echo "{$name}_at_v = $&where"
  end

  * fast-lock less normal mismatch at 1.15 V, between its two neighbours
  let k = floor((diff_at - vlo) / step + 1e-6)
  let fraction = (diff_at - sweep[k]) / step
  let mm = 200 * ((iup_f - idn_f) / (iup_f + idn_f) - (iup_n - idn_n) / (iup_n + idn_n))
  let result = mm[k] + fraction * (mm[k + 1] - mm[k])
  echo "mode_diff_pct = $&result"

  * follower offset with both legs dumping
  let mm = offset * inside
  let worst = vecmax(mm)
  if abs(vecmin(mm)) gt abs(worst)
    let worst = vecmin(mm)
  end
  echo "follower_offset_mv = $&worst"

  * headroom: the CPOUT at which each current has moved 1% from its value
  * at vout, searched away from vout in each direction
  let index = 0
  foreach name up_n dn_n up_fl dn_fl
    if index eq 0
      let current = iup_n
    end
    if index eq 1
      let current = idn_n
    end
    if index eq 2
      let current = iup_f
    end
    if index eq 3
      let current = idn_f
    end
    let index = index + 1
    let base = current[at]
    let mm = abs(current / base - 1) - 0.01
    let found = 0
    let k = at + 1
    while (k lt points) and (found eq 0)
      if mm[k] ge 0
        let fraction = -mm[k - 1] / (mm[k] - mm[k - 1])
        let result = sweep[k - 1] + fraction * step
        echo "{$name}_hi_v = $&result"
        let found = 1
      end
      let k = k + 1
    end
    let found = 0
    let k = at - 1
    while (k ge 0) and (found eq 0)
      if mm[k] ge 0
        let fraction = -mm[k + 1] / (mm[k] - mm[k + 1])
        let result = sweep[k + 1] - fraction * step
        echo "{$name}_lo_v = $&result"
        let found = 1
      end
      let k = k - 1
    end
  end
end
.endc
.end
