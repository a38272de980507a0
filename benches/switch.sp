* switch.sp : on-resistance and charge injection of the switch pairs
*-----------------------------------------------------------------------------
* Switch A of each pair, and each transmission gate, joins lo (S, or A of a
* gate) to its own node d_TAG (DA, or Z), which a source holds and measures.
* Switch B is off with DB at vr.
*-----------------------------------------------------------------------------

.param vr    = 0.9
.param dv    = 10m
.param tedge = 1n
.param tramp = 100p

vdd  vdd 0 {vdd}
vlo  lo  0 {vr - dv / 2}
vmid mid 0 {vr}

* Gates on at first, turned off by one ramp.  The ramps are behavioural
* sources, which set no breakpoints: after a breakpoint ngspice takes a
* backward-Euler step, and the trapezoidal integral of the current then
* misses charge in proportion to the time step.
bgn gn 0 v = {vdd} * (1 - min(max((time - {tedge}) / {tramp}, 0), 1))
bgp gp 0 v = {vdd} * min(max((time - {tedge}) / {tramp}, 0), 1)

* pairs: DA GA S DB GB B
xp16 d_p16 gp lo mid vdd vdd switch_plvt_f4_w4l0p35
xp48 d_p48 gp lo mid vdd vdd switch_plvt_f12_w4l0p35
xn8  d_n8  gn lo mid 0   0   switch_nlvt_f4_w2l0p15
xn24 d_n24 gn lo mid 0   0   switch_nlvt_f12_w2l0p15

* transmission gates: A Z EN ENB VDD VSS
xtg8  lo d_tg8  gn gp vdd 0 tgatelvt_n4p8_w2_ln0p15lp0p35
xtg16 lo d_tg16 gn gp vdd 0 tgatelvt_n8p16_w2_ln0p15lp0p35

* drain-side holds
vd_p16  d_p16  0 {vr + dv / 2}
vd_p48  d_p48  0 {vr + dv / 2}
vd_n8   d_n8   0 {vr + dv / 2}
vd_n24  d_n24  0 {vr + dv / 2}
vd_tg8  d_tg8  0 {vr + dv / 2}
vd_tg16 d_tg16 0 {vr + dv / 2}

.control
* Ron is a 10 mV step centred on vr over the current that it drives, which
* is dV/dI at vr to second order in the step.
alterparam vr = 0.5
reset
op
foreach tag p16 p48 n8 n24 tg8 tg16
  let ron = (v(d_{$tag}) - v(lo)) / -i(vd_{$tag})
  echo "ron_{$tag}_0v5_ohm = $&ron"
end

alterparam vr = 0.9
reset
op
foreach tag p16 p48 n8 n24 tg8 tg16
  let ron = (v(d_{$tag}) - v(lo)) / -i(vd_{$tag})
  echo "ron_{$tag}_0v9_ohm = $&ron"
end

alterparam vr = 1.3
reset
op
foreach tag p16 p48 n8 n24 tg8 tg16
  let ron = (v(d_{$tag}) - v(lo)) / -i(vd_{$tag})
  echo "ron_{$tag}_1v3_ohm = $&ron"
end

* Charge: every terminal held at 0.9 V, the on gate ramps to its off rail in
* 100 ps from 1 ns (EN and ENB of a gate together), and i(vd_TAG), the current
* from the cell into d_TAG, is integrated from 0 to 3 ns.  Positive is charge
* flowing into the node.
alterparam vr = 0.9
alterparam dv = 0
reset
tran 2p 3n
foreach tag p16 p48 n8 n24 tg8 tg16
  let qrun = integ(i(vd_{$tag}))
  let q    = 1e15 * qrun[length(qrun) - 1]
  echo "q_{$tag}_fc = $&q"
end
.endc
.end
