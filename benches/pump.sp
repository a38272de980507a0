* pump.sp : pump currents, fast-lock ratios and UP/DN mismatch
*-----------------------------------------------------------------------------

* vout and iref come from the row, since a later .param would override it
.param vlo    = 0.5
.param vhi    = 1.3
.param rfl    = 10k
.param period = 2m
.param levels = {1 + floor((vhi - vlo) / 0.02 + 0.5)}
.param span   = {(levels + 2) * period}
.param edge   = 1n

.csparam vlo    = {vlo}
.csparam vhi    = {vhi}
.csparam vout   = {vout}
.csparam period = {period}
.csparam span   = {span}
.csparam sample = {MC_MM_SWITCH}

vdd  vdd   0 {vdd}
vddl vddl  0 {vddl}
iref vdd   iref {iref}
vcp  cpout 0 pwl(0 {vlo} 1 {vlo})

* Inputs, one state a span: DN and UP in fast lock, UP and DN in normal
* mode, then neither, with both legs dumping.  Fast lock is held from the
* start and left once, since a change of FL costs more Newton iterations
* than a state's whole sweep.
vup  up_l  0 pwl(0 0 {span} 0 {span + edge} {vddl} {3 * span} {vddl} {3 * span + edge} 0)
vdn  dn_l  0 pwl(0 {vddl} {span} {vddl} {span + edge} 0 {3 * span} 0 {3 * span + edge} {vddl}
+ {4 * span} {vddl} {4 * span + edge} 0)
vfl  fl_l  0 pwl(0 {vddl} {2 * span} {vddl} {2 * span + edge} 0)
rfl  rz    cpout {rfl}

* VDD VDDL VSS IREF UP_L DN_L FL_L CPOUT RZ
xcp vdd vddl 0 iref up_l dn_l fl_l cpout rz fastlock_cp

* The sweep is a backward-Euler transient through CPOUT's levels, each read
* at a corner of vcp's waveform, where the step lands exactly.  A .dc sweep
* is no use here: in the HSPICE compatibility mode that the runs are set to,
* ngspice solves every point of a .dc sweep from its junction guess, and the
* block then needs gmin stepping at each point.  A 20 mV jump of CPOUT in
* one step costs about ten Newton iterations, so vcp ramps from level to
* level, and the breakpoint rule splits each ramp into four or five steps of
* about two iterations each.
.options method=gear maxord=1 trtol=1e7 klu

.control
let step     = 0.02
let first    = 0.5
let last     = 1.3
let diff_at  = 1.15
let valid    = 0
let expected = 0
let width    = 0
let slots    = 0
let index    = 0
let state    = 0
let at       = 0
let k        = 0
let base     = 0
let worst    = 0
let where    = 0
let found    = 0
let fraction = 0
let result   = 0
let finished = 0
let points   = 0
let sweep    = vector(2)
let iup_n    = vector(2)
let idn_n    = vector(2)
let iup_f    = vector(2)
let idn_f    = vector(2)
let offset   = vector(2)
let current  = vector(2)
let mm       = vector(2)
let inside   = vector(2)
let read_i   = vector(2)
let read_v   = vector(2)
let read_dmp = vector(2)
let read_rpl = vector(2)
let replica  = vector(2)
let reach    = vector(2)
* sign of the current into CPOUT in each state, in the inputs' order;
* compose reads "1 -1" as the difference 0
compose signs values (-1) 1 1 (-1) 1

let expected = 1 + floor(0.5 + (vhi - vlo) / step)
let sweep    = vlo + step * vector(expected)

* A Monte Carlo sample leaves out the last state, which only the follower
* offset reads.
let states = 5 - sample

* Slots of one period: each state has one for its inputs to change, one
* held, then one per level.  The sweep runs up in even states and down in
* odd ones, so CPOUT never jumps back.
let valid = 1
let width = floor(span / period + 0.5)
if width ne expected + 2
  let valid = 0
  echo "pump: the inputs' span holds $&width slots, not the sweep's"
end
let slots = states * width
let stop  = (slots - 1) * period

* CPOUT, a corner at the end of every slot, as time and value pairs
let corner = floor(vector(2 * slots) / 2)
let state  = floor(corner / width)
let phase  = corner - width * state
let down   = state - 2 * floor(state / 2)
let rung   = (phase ge 2) * (phase - 2)
let rung   = (1 - down) * rung + down * (expected - 1 - rung)
let rung   = (phase lt 2) * down * (expected - 1) + (phase ge 2) * rung
let parity = vector(2 * slots) - 2 * corner
let wave   = (1 - parity) * period * corner + parity * (vlo + step * rung)
alter @vcp[pwl] = [ $&wave ]

* one run, saving only what is read
if valid
  save vcp#branch cpout xcp.dmp xcp.rpl
  tran $&period $&stop 0 $&period
  let finished = time[length(time) - 1]
  if finished lt stop * (1 - 1e-9)
    let valid = 0
    echo "pump: the run stopped at $&finished s of $&stop s"
  end
end

* the point at each corner
if valid
  let reach   = vector(slots) - 1
  let points  = length(time)
  let nearest = floor(time / period + 0.5)
  let exact   = abs(time / period - nearest) lt 1e-9
  let index = 0
  while index lt points
    if exact[index]
      let k = nearest[index]
      let reach[k] = index
    end
    let index = index + 1
  end
end

* each state's levels in rising order
if valid
  let read_i   = vector(states * expected)
  let read_v   = vector(states * expected)
  let read_dmp = vector(states * expected)
  let read_rpl = vector(states * expected)
  let k = 0
  while k lt slots
    let state = floor(k / width)
    let rung = k - width * state - 2
    if rung ge 0
      if state - 2 * floor(state / 2) gt 0
        let rung = expected - 1 - rung
      end
      let index = reach[k]
      if index lt 0
        let valid = 0
      else
        let rung = state * expected + rung
        let read_i[rung]   = 1e6 * vcp#branch[index]
        let read_v[rung]   = cpout[index]
        let read_dmp[rung] = xcp.dmp[index]
        let read_rpl[rung] = xcp.rpl[index]
      end
    end
    let k = k + 1
  end
  if valid eq 0
    echo "pump: a level was not a point of the run"
  end
end
if valid
  if vecmax(abs(read_v - (vlo + step * (vector(states * expected) - expected * floor(vector(states * expected) / expected))))) gt 1e-6
    let valid = 0
    echo "pump: CPOUT missed its levels"
  end
end
if valid
  let idn_f  = signs[0] * read_i[0, expected - 1]
  let iup_f  = signs[1] * read_i[expected, 2 * expected - 1]
  let iup_n  = signs[2] * read_i[2 * expected, 3 * expected - 1]
  let idn_n  = signs[3] * read_i[3 * expected, 4 * expected - 1]
  if states gt 4
    let offset = 1000 * (read_dmp[4 * expected, 5 * expected - 1] - read_v[4 * expected, 5 * expected - 1])
  end
  let replica = 1000 * (read_rpl[2 * expected, 3 * expected - 1] - read_dmp[2 * expected, 3 * expected - 1])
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

  * replica node less DMP with UP steered to CPOUT in normal mode, across
  * the servo's resistor, at both ends of the range and at 0.9 V
  let k = floor((0.5 - vlo) / step + 0.5)
  let result = replica[k]
  echo "replica_0v5_mv = $&result"
  let k = floor((0.9 - vlo) / step + 0.5)
  let result = replica[k]
  echo "replica_0v9_mv = $&result"
  let k = floor((1.3 - vlo) / step + 0.5)
  let result = replica[k]
  echo "replica_1v3_mv = $&result"

  * follower offset with both legs dumping
  if states gt 4
    let mm = offset * inside
    let worst = vecmax(mm)
    if abs(vecmin(mm)) gt abs(worst)
      let worst = vecmin(mm)
    end
    echo "follower_offset_mv = $&worst"
  end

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
