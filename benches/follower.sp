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
vcp   cpout 0 dc {vcp} ac {accp}

* CPOUT FB DMP IB VDD VSS
xfol cpout fb dmp ib vdd 0 follower

* The loop joint is a plain short in DC and transient runs, and carries the
* series injection of the loop-gain run.  vcp carries the AC of the
* input-capacitance run.
vfb fb dmp dc 0 ac {acfb}

* DMP load, currents positive into the node
cdmp  dmp 0 {cdmp}
iload 0 dmp {iload}
istep 0 dmp dc 0 pwl(0 0 {tstart} 0 {tstart + tedge} {-istep} {tstart + tpulse} {-istep}
+ {tstart + tpulse + tedge} {istep} {tstart + 2 * tpulse} {istep} {tstart + 2 * tpulse + tedge} 0)

.control
* Every analysis starts from an empty set of plots, so a run that makes no
* vectors leaves nothing behind for the lines after it to read.  Results are
* made here, before the first analysis, so that they outlive each plot.
let load_current = 10u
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

* The offset is DMP - CPOUT over one CPOUT sweep from 0.5 V to 1.3 V with
* the load pushed in and one with it pulled out, read as the signed value
* of largest magnitude.  offset_mv reads the points from 0.6 V to 1.2 V of
* the same sweeps.  A sweep that stops short gives no figure.
let valid = 1
let worst = 0
let worst_wide = 0
foreach sense 1 -1
  let result = $sense * load_current
  alterparam iload = $&result
  let points = 0
  destroy all
  reset
  dc vcp 0.5 1.3 10m
  let points = length(v(dmp))
  if points eq 81
    let offset = 1000 * (v(dmp) - v(cpout))
    let inside = (v(cpout) gt 0.5999) * (v(cpout) lt 1.2001)
    let narrow = offset * inside
    if abs(vecmax(offset)) gt abs(worst_wide)
      let worst_wide = vecmax(offset)
    end
    if abs(vecmin(offset)) gt abs(worst_wide)
      let worst_wide = vecmin(offset)
    end
    if abs(vecmax(narrow)) gt abs(worst)
      let worst = vecmax(narrow)
    end
    if abs(vecmin(narrow)) gt abs(worst)
      let worst = vecmin(narrow)
    end
  else
    let valid = 0
  end
end
if valid
  echo "offset_mv = $&worst"
  echo "offset_wide_mv = $&worst_wide"
end
alterparam iload = 0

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
