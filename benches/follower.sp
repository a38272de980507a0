* follower.sp : offset, load step and loop gain of the follower
*-----------------------------------------------------------------------------

.param vcp   = 0.9
.param iload = 0
.param istep = 200u
.param ibias = 20u
.param cdmp  = 0.5p
.param accp  = 0
.param acfb  = 1

* DMP load of the pump: the dump sides of the four extracted switch pairs
* (144 fF, all on, tt), the source nodes of both legs of one direction while
* they dump (about 235 fF, design review DR11) and about 100 fF of wiring

* step timing
.param tstart = 1n
.param tpulse = 15n
.param tedge  = 100p

* Supplies and bias.  IB is fed from a supply of its own, so that i(vdd)
* holds the cell's current alone.
vdd   vdd   0 {vdd}
vbias vbias 0 {vdd}
iib   vbias ib {ibias}
vcp   cpout 0 dc {vcp} ac {accp} pwl(0 {vcp} 1 {vcp})

* CPOUT FB DMP IB VDD VSS
xfol cpout fb dmp ib vdd 0 follower

* The loop joint is a plain short in DC and transient runs, and carries the
* series injection of the loop-gain run.  vcp carries the AC of the
* input-capacitance run.
vfb fb dmp dc 0 ac {acfb}

* DMP load, currents positive into the node
cdmp  dmp 0 {cdmp}
iload 0 dmp dc {iload} pwl(0 {iload} 1 {iload})
istep 0 dmp dc 0 pwl(0 0 {tstart} 0 {tstart + tedge} {-istep} {tstart + tpulse} {-istep}
+ {tstart + tpulse + tedge} {istep} {tstart + 2 * tpulse} {istep} {tstart + 2 * tpulse + tedge} 0)

.control
* Every analysis starts from an empty set of plots, so a run that makes no
* vectors leaves nothing behind for the lines after it to read.  Results are
* made here, before the first analysis, so that they outlive each plot.
let load_current = 10u
let sweep_step   = 10m
let period       = 2m
let recovery     = 30n
let points       = 0
let valid        = 0
let worst        = 0
let worst_wide   = 0
let worst_cin    = 0
let cin          = 0
let result       = 0
let wave         = 0
let stop         = 0
let finished     = 0
let level        = 0
let index        = 0
let margin       = 0
let ugf          = 0
let found        = 0
compose levels values 0.5 0.9 1.3
compose inputs values 0.6 0.9 1.2

* supply current, no load
let valid = 0
destroy all
op
let valid = length(i(vdd)) eq 1
if valid
  let idd_ua = -1e6 * i(vdd)
  echo "idd_ua = $&idd_ua"
end

* The offset is DMP - CPOUT over a sweep of CPOUT from 0.5 V to 1.3 V with
* the load pushed in and back down with it pulled out, read as the signed
* value of largest magnitude.  offset_mv reads the points from 0.6 V to
* 1.2 V of the same sweeps.  As in the pump bench, the sweep is a
* backward-Euler transient read at the corners of vcp's waveform, since a
* .dc sweep in the runs' HSPICE mode solves each point from scratch and
* falls back to gmin stepping below about 1 V.  A sweep that stops short
* gives no figure.
destroy all
reset
let rungs  = 1 + floor(0.5 + (1.3 - 0.5) / sweep_step)
let width  = rungs + 2
let slots  = 2 * width
let stop   = (slots - 1) * period
let corner = floor(vector(2 * slots) / 2)
let sense  = floor(corner / width)
let phase  = corner - width * sense
let rung   = (phase ge 2) * (phase - 2)
let rung   = (1 - sense) * rung + sense * (rungs - 1 - rung)
let rung   = (phase lt 2) * sense * (rungs - 1) + (phase ge 2) * rung
let parity = vector(2 * slots) - 2 * corner
let wave   = (1 - parity) * period * corner + parity * (0.5 + sweep_step * rung)
let load    = vector(6)
let load[1] = load_current
let load[2] = width * period
let load[3] = load_current
let load[4] = width * period + 1u
let load[5] = -1 * load_current
alter @vcp[pwl] = [ $&wave ]
alter @iload[pwl] = [ $&load ]
alter @istep[pwl] = [ 0 0 1 0 ]
option method=gear maxord=1 trtol=1e7
tran $&period $&stop 0 $&period
option method=trap maxord=2 trtol=7
let valid = 0
let finished = time[length(time) - 1]
if finished ge stop * (1 - 1e-9)
  let valid = 1
end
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
  let offset = vector(2 * rungs)
  let level  = vector(2 * rungs)
  let k = 0
  while k lt slots
    let index = reach[k]
    if (phase[2 * k] ge 2) and (index lt 0)
      let valid = 0
    end
    if (phase[2 * k] ge 2) and (index ge 0)
      let rung = sense[2 * k] * rungs + k - width * sense[2 * k] - 2
      let offset[rung] = 1000 * (v(dmp)[index] - v(cpout)[index])
      let level[rung]  = v(cpout)[index]
      if abs(level[rung] - wave[2 * k + 1]) gt 1e-6
        let valid = 0
      end
    end
    let k = k + 1
  end
end
if valid
  let inside = (level gt 0.5999) * (level lt 1.2001)
  let narrow = offset * inside
  let worst_wide = vecmax(offset)
  if abs(vecmin(offset)) gt abs(worst_wide)
    let worst_wide = vecmin(offset)
  end
  let worst = vecmax(narrow)
  if abs(vecmin(narrow)) gt abs(worst)
    let worst = vecmin(narrow)
  end
  echo "offset_mv = $&worst"
  echo "offset_wide_mv = $&worst_wide"
end

* The step pulls the current out of DMP and then pushes it in.  The record
* runs on past the last edge of the source to hold the recovery.
let index = 0
let valid = 1
let worst = 0
foreach tag 0v5 0v9 1v3
  let level = levels[index]
  alterparam vcp = $&level
  let stop = 0
  destroy all
  reset
  let wave = @istep[pwl]
  let stop = wave[length(wave) - 2] + recovery
  tran 10p $&stop 0 50p
  let finished = 0
  let finished = time[length(time) - 1]
  if finished ge stop * (1 - 1e-9)
    let offset = 1000 * (v(dmp) - v(cpout))
    let result = vecmax(offset)
    if abs(vecmin(offset)) gt abs(result)
      let result = vecmin(offset)
    end
    echo "excursion_{$tag}_mv = $&result"
    if abs(result) gt abs(worst)
      let worst = result
    end
  else
    let valid = 0
  end
  let index = index + 1
end
if valid
  echo "excursion_mv = $&worst"
end

* Input capacitance at CPOUT with the loop closed, from the AC current of
* vcp at 100 kHz, the largest over CPOUT 0.6 V, 0.9 V and 1.2 V
alterparam acfb = 0
alterparam accp = 1
let index = 0
let valid = 1
foreach tag 0v6 0v9 1v2
  let level = inputs[index]
  alterparam vcp = $&level
  let points = 0
  destroy all
  reset
  ac lin 1 100k 100k
  let points = length(frequency)
  if points eq 1
    let cin = 1e15 * imag(-i(vcp)) / (2 * pi * real(frequency))
    echo "cin_{$tag}_ff = $&cin"
    if cin gt worst_cin
      let worst_cin = cin
    end
  else
    let valid = 0
  end
  let index = index + 1
end
if valid
  echo "cin_ff = $&worst_cin"
end
alterparam accp = 0
alterparam acfb = 1

* Loop gain T = -V(DMP)/V(FB) with CPOUT at 0.9 V.  The margin is 180 degrees
* plus the phase of T at each crossing of unity, interpolated on log f, and
* the least is kept.  It needs T above unity and in phase with the input at
* the lowest frequency, since a loop that starts near 180 degrees would
* otherwise read a margin near 360.
alterparam vcp = 0.9
let points = 0
destroy all
reset
ac dec 20 1 10g
let points = length(v(dmp))
if points eq 201
  let transfer = -v(dmp) / v(fb)
  let gain     = mag(transfer)
  let phase    = 180 / pi * cph(transfer)
  let freq     = real(frequency)
  let found    = 0
  if gain[0] gt 0
    let gain_db = db(gain[0])
    echo "gain_db = $&gain_db"
  end
  if (gain[0] gt 1) and (abs(phase[0]) lt 90)
    let index = 1
    while index lt points
      if (gain[index - 1] ge 1) ne (gain[index] ge 1)
        let before   = db(gain[index - 1])
        let after    = db(gain[index])
        let fraction = before / (before - after)
        let crossing = 180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1])
        if (found eq 0) or (crossing lt margin)
          let margin = crossing
          let ugf    = freq[index - 1] * exp(fraction * ln(freq[index] / freq[index - 1]))
        end
        let found = found + 1
      end
      let index = index + 1
    end
  end
  if found gt 0
    let ugf_mhz          = 1e-6 * ugf
    let phase_margin_deg = margin
    echo "ugf_mhz = $&ugf_mhz"
    echo "phase_margin_deg = $&phase_margin_deg"
  end
end
.endc
.end
