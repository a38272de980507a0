* shifter.sp : delay, pulses, input load and leakage of the level shifter
*-----------------------------------------------------------------------------

* KLU halves the run time of the extracted cell
.option klu

.param tedge     = 50p
.param period    = 25n
.param slow_edge = 500p

.csparam slow_edge = {slow_edge}

vdd  vdd  0 {vdd}
vddl vddl 0 {vddl}
vin  in   slow pulse(0 {vddl} 0.5n {tedge} {tedge} {period / 2 - tedge} {period})

* slowed reset pulse, held at 0 V until its run
vstep step 0 pulse(0 0 0 1p 1p 1 2)
rpole step pole 1k
cpole pole 0 1p
eslow slow 0 pole 0 1

* IN OUT OUTB VDD VDDL VSS
xdut in out outb vdd vddl 0 level_shifter

* Loads: DA GA S DB GB B.  Each output drives the gates that it drives in
* the pump, and B has a source of its own, so that the pairs' well leakage
* is not counted as the shifter's.
vs   s 0 {vdd - 0.3}
vd   d 0 0.9
vb   b 0 {vdd}
xl16 d out s d outb b switch_plvt_f4_w4l0p35
xl48 d out s d outb b switch_plvt_f12_w4l0p35

.control
* search and steps
let never       = 1000
let resolution  = 20p
let reset_width = 1.5n
let shortest    = 250p
let longest     = 3n
let settle      = 4n
let window      = 2n
let pulse_start = 0.2n
let train_step  = 100p
let pulse_step  = 50p

* Made before the first analysis, so that they outlive the plot in which
* they are set.
let train       = 0
let tdelay      = 0
let tedge       = 0
let flat        = 0
let period      = 0
let stop        = 0
let vddl_level  = 0
let vdd_level   = 0
let current_low = 0
let static      = 0
let delay       = 0
let skew        = 0
let works       = 1
let reset_ok    = 0
let cin         = 0
let slow_tau    = 0
let slow_ok     = 0
let slow_valid  = 0
let failed      = 0
let passed      = 0
let width       = 0
let runs        = 0

* static current, IN low then IN high
op
let train       = @vin[pulse]
let vddl_level  = train[1]
let vdd_level   = @vdd[dc]
let current_low = -(i(vdd) + i(vddl))
alter @vin[pulse] = [ $&vddl_level $&vddl_level 0 1n 1n 1n 4n ]
op
let static = -(i(vdd) + i(vddl))
if current_low gt static
  let static = current_low
end

* Three cycles at 40 MHz.  The run ends 0.5 ns before the next edge, since
* a run that ends on a corner of the source can stop on a timestep too small.
let tdelay = train[2]
let tedge  = train[3]
let flat   = train[5]
let period = train[6]
let stop   = 3 * period
alter @vin[pulse] = [ 0 $&vddl_level $&tdelay $&tedge $&tedge $&flat $&period ]
tran 10p $&stop 0 $&train_step

* delays in the last cycle
let rise_start = tdelay + 2 * period
let fall_start = rise_start + period / 2
let half_vddl  = vddl_level / 2
let half_vdd   = vdd_level / 2
foreach name delay_rise_out delay_rise_outb delay_fall_out delay_fall_outb
  let $name = never * 1n
end
meas tran delay_rise_out  trig v(in) val=$&half_vddl td=$&rise_start rise=1 targ v(out)  val=$&half_vdd td=$&rise_start rise=1
meas tran delay_rise_outb trig v(in) val=$&half_vddl td=$&rise_start rise=1 targ v(outb) val=$&half_vdd td=$&rise_start fall=1
meas tran delay_fall_out  trig v(in) val=$&half_vddl td=$&fall_start fall=1 targ v(out)  val=$&half_vdd td=$&fall_start fall=1
meas tran delay_fall_outb trig v(in) val=$&half_vddl td=$&fall_start fall=1 targ v(outb) val=$&half_vdd td=$&fall_start rise=1
foreach name delay_rise_out delay_rise_outb delay_fall_out delay_fall_outb
  if $name gt delay
    let delay = $name
  end
end
let skew = delay_rise_outb - delay_rise_out
if abs(delay_fall_outb - delay_fall_out) gt abs(skew)
  let skew = delay_fall_outb - delay_fall_out
end
if delay ge never * 1n
  let skew = never * 1n
end

* input capacitance from the charge of the last rising edge
meas tran q_in integ i(vin) from=$&rise_start to=$&fall_start
let cin = -q_in / vddl_level

* rails before each edge; up is the output that IN has sent high
let high       = 1
let half_index = 0
while half_index lt 6
  let finish = (half_index + 1) * period / 2
  let inside = (time ge finish - window) and (time le finish)
  let up     = high * v(out) + (1 - high) * v(outb)
  let down   = high * v(outb) + (1 - high) * v(out)
  if vecmin(up + 10 * (1 - inside)) lt 0.9 * vdd_level
    let works = 0
  end
  if vecmax(down - 10 * (1 - inside)) gt 0.1 * vdd_level
    let works = 0
  end
  let high       = 1 - high
  let half_index = half_index + 1
end

* Pulses: the reset width first, then 250 ps where it passes or 3 ns where
* it fails, then halves.  failed is the longest width that failed and passed
* the shortest that passed.
let passed = never * 1n
let width  = reset_width
while 1
  let flat = width - tedge
  let stop = pulse_start + width + settle
  alter @vin[pulse] = [ 0 $&vddl_level $&pulse_start $&tedge $&tedge $&flat $&stop ]
  tran 1p $&stop 0 $&pulse_step
  let last = length(time) - 1
  let ok   = (vecmax(v(out)) ge 0.9 * vdd_level) and (vecmin(v(outb)) le 0.1 * vdd_level)
  let ok   = ok and (v(out)[last] le 0.1 * vdd_level) and (v(outb)[last] ge 0.9 * vdd_level)
  if runs eq 0
    let reset_ok = ok
  end
  let runs = runs + 1
  if ok
    let passed = width
  else
    let failed = width
  end
  if passed - failed le resolution
    break
  end
  if passed ge never * 1n
    if width ge longest
      break
    end
    let width = longest
  else
    if failed eq 0
      if width le shortest
        break
      end
      let width = shortest
    else
      let width = (failed + passed) / 2
    end
  end
end

* The reset pulse again through one pole, whose 10% to 90% time is
* slow_edge.  The pole must let the pulse reach VDDL within 2%, or the run
* gives no figure.
let slow_tau = slow_edge / ln(9)
let flat     = reset_width - 1p
let stop     = pulse_start + reset_width + 4 * slow_tau + settle
if (slow_tau gt 0) and (reset_width ge 4 * slow_tau)
  let pole_ohm = slow_tau / 1p
  alter rpole = $&pole_ohm
  alter @vin[pulse]   = [ 0 0 0 1p 1p 1 2 ]
  alter @vstep[pulse] = [ 0 $&vddl_level $&pulse_start 1p 1p $&flat $&stop ]
  tran 1p $&stop 0 $&pulse_step
  let last = length(time) - 1
  let ok   = (vecmax(v(out)) ge 0.9 * vdd_level) and (vecmin(v(outb)) le 0.1 * vdd_level)
  let ok   = ok and (v(out)[last] le 0.1 * vdd_level) and (v(outb)[last] ge 0.9 * vdd_level)
  let slow_ok    = ok
  let slow_valid = 1
else
  echo "shifter: slow_edge is too slow for the reset width"
end

let delay_ns       = 1e9 * delay
let pass           = delay_ns le 3
let skew_ns        = 1e9 * skew
let min_pulse_ns   = 1e9 * passed
let reset_pulse_ok = reset_ok
let static_na      = 1e9 * static
let cin_ff         = 1e15 * cin
let reset_slow_ok  = slow_ok
echo "delay_ns = $&delay_ns"
echo "pass = $&pass"
echo "skew_ns = $&skew_ns"
echo "min_pulse_ns = $&min_pulse_ns"
echo "reset_pulse_ok = $&reset_pulse_ok"
echo "static_na = $&static_na"
echo "works = $&works"
echo "cin_ff = $&cin_ff"
if slow_valid
  echo "reset_slow_ok = $&reset_slow_ok"
end
.endc
.end
