* servo.sp : UP current settling after CPOUT steps, P gate servo in the loop
*-----------------------------------------------------------------------------
* UP is steered to CPOUT in normal mode.  CPOUT steps 20 mV up near the top
* of its range and back down, each over 1 ns, and each hold lasts 1 us.  A
* step's settling time runs from the step until the CPOUT current stays
* within 0.1% of its value at the end of the hold, and must be within the
* hold's first half.
*-----------------------------------------------------------------------------

.param iref  = 10u
.param vstep = 1.28
.param dv    = 20m
.param t1    = 200n
.param hold  = 1u
.param edge  = 1n

.csparam t1   = {t1}
.csparam hold = {hold}
.csparam edge = {edge}

vdd  vdd   0 {vdd}
vddl vddl  0 {vddl}
iref vdd   iref {iref}
vcp  cpout 0 pwl(0 {vstep} {t1} {vstep} {t1 + edge} {vstep + dv} {t1 + hold} {vstep + dv}
+ {t1 + hold + edge} {vstep})
vup  up_l  0 {vddl}
vdn  dn_l  0 0
vfl  fl_l  0 0
rfl  rz    cpout 10k

* VDD VDDL VSS IREF UP_L DN_L FL_L CPOUT RZ
xcp vdd vddl 0 iref up_l dn_l fl_l cpout rz fastlock_cp

* Gear, since the trapezoidal rule leaves the source current alternating
* from point to point after each step.
.options method=gear klu

.control
let tolerance = 1e-3
let valid     = 1
let settle    = vector(2)
let span = t1 + 2 * hold
save vcp#branch
tran 0.5n $&span 0 1n
let finished = time[length(time) - 1]
if finished lt span - edge
  let valid = 0
  echo "servo: the run stopped at $&finished s"
end

* each step: the last point off the final value by more than the tolerance
let step = 0
while step lt 2
  let start  = t1 + step * hold
  let stop   = start + hold - edge
  let index  = 0
  let points = length(time)
  let final  = 0
  let found  = 0
  while index lt points
    if time[index] le stop
      let final = vcp#branch[index]
      let found = 1
    end
    let index = index + 1
  end
  if (found eq 0) or (abs(final) lt 1e-9)
    let valid = 0
  end
  let last  = start
  let index = 0
  while index lt points
    if (time[index] gt start) and (time[index] le stop)
      if abs(vcp#branch[index] / final - 1) gt tolerance
        let last = time[index]
      end
    end
    let index = index + 1
  end
  * the value at the end of the hold stands for the settled one only if
  * the current settles within the hold's first half
  if last - start gt hold / 2
    let valid = 0
    echo "servo: step $&step took more than half its hold to settle"
  end
  let settle[step] = 1e9 * (last - start)
  let step = step + 1
end

if valid
  let up_ns   = settle[0]
  let down_ns = settle[1]
  let worst   = up_ns
  if down_ns gt worst
    let worst = down_ns
  end
  echo "settle_up_ns = $&up_ns"
  echo "settle_down_ns = $&down_ns"
  echo "settle_ns = $&worst"
end
.endc
.end
