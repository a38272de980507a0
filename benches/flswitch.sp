* flswitch.sp : on-resistance and exit charge of the FL switch
*-----------------------------------------------------------------------------
* CPOUT is held by vcp and RZ by vrz, which sits dv above CPOUT, so the
* sweep of vcp moves both ends together.  At exit FL falls and FLB rises
* together in a linear ramp of tfl, the slowed edge of the block.
*
* ron_ohm          largest dv over the switch current, CPOUT 0.5 V to 1.3 V
*                  in 0.1 V steps; 1e12 where the current is not positive
* ron_worst_v      CPOUT level of ron_ohm
* q_exit_fc        charge into CPOUT plus charge into RZ over the exit, both
*                  held at one level, the signed value of largest magnitude
*                  over 0.5 V, 0.9 V and 1.3 V; positive into the nodes
* q_exit_cpout_fc  the CPOUT part of q_exit_fc, at its level
* q_exit_rz_fc     the RZ part of q_exit_fc, at its level
* q_exit_LEVEL_fc  the sum at each level
*
* A sweep or run that stops short prints its figures as "incomplete".
*-----------------------------------------------------------------------------

.param vr    = 0.9
.param dv    = 10m
.param tedge = 1n
.param tfl   = 2n
.param exit  = 0

vdd vdd 0 {vdd}

* The ramps are behavioural sources, which set no breakpoints: after a
* breakpoint ngspice takes a backward-Euler step, and the integral of the
* current then misses charge in proportion to the time step.  A DC sweep
* sets time to the swept value, so the ramps stay off until exit is 1.
bfl  fl  0 v = {vdd} * (1 - {exit} * min(max((time - {tedge}) / {tfl}, 0), 1))
bflb flb 0 v = {vdd} * {exit} * min(max((time - {tedge}) / {tfl}, 0), 1)

* CPOUT RZ FL FLB VDD VSS
xsw cpout rz fl flb vdd 0 fl_switch

vcp cpout 0  {vr}
vrz rz cpout {dv}

.control
* on-resistance
* i(vrz) is the current that leaves RZ through the switch, and a current
* that is not positive is read as an open switch.
dc vcp 0.5 1.3 0.1
let current = -i(vrz)
let step    = v(rz) - v(cpout)
let ron     = step / (current * (current gt 0) + 1e-24 * (current le 0))
let ron     = ron * (ron lt 1e12) + 1e12 * (ron ge 1e12)
if length(ron) eq 9
  let worst = maximum(ron)
  let index = 0
  let where = 0
  while index lt 9
    if ron[index] eq worst
      let where = v(cpout)[index]
    end
    let index = index + 1
  end
  echo "ron_ohm = $&worst"
  echo "ron_worst_v = $&where"
else
  echo "ron_ohm = incomplete"
  echo "ron_worst_v = incomplete"
end

* exit charge
* i(vcp) carries the charge of both nodes and i(vrz) that of RZ alone.
* Each run must reach tstop at its own level, so that a run that fails
* leaves no figure from the one before.  Variables outlive the plots.
alterparam dv   = 0
alterparam exit = 1
set tstop       = 8n
set level       = 0.5
set runs        = 0
set worst_q     = 0
set worst_cpout = 0
set worst_rz    = 0
foreach tag 0v5 0v9 1v3
  alterparam vr = $level
  reset
  tran 10p $tstop
  let finished = time[length(time) - 1] gt 0.999 * $tstop
  let held     = abs(v(cpout)[0] - $level) lt 1e-6
  if finished and held
    let qsum = integ(i(vcp))
    let qrz  = integ(i(vrz))
    let q    = 1e15 * qsum[length(qsum) - 1]
    let q_rz = 1e15 * qrz[length(qrz) - 1]
    let q_cp = q - q_rz
    echo "q_exit_{$tag}_fc = $&q"
    if abs(q) ge abs($worst_q)
      set worst_q     = "$&q"
      set worst_cpout = "$&q_cp"
      set worst_rz    = "$&q_rz"
    end
    let runs = $runs + 1
    set runs = "$&runs"
  end
  let level = $level + 0.4
  set level = "$&level"
end
if $runs eq 3
  echo "q_exit_fc = $worst_q"
  echo "q_exit_cpout_fc = $worst_cpout"
  echo "q_exit_rz_fc = $worst_rz"
else
  echo "q_exit_fc = incomplete"
  echo "q_exit_cpout_fc = incomplete"
  echo "q_exit_rz_fc = incomplete"
end
.endc
.end
