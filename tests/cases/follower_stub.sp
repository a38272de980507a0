* follower_stub.sp : stand-ins for the follower cell
*-----------------------------------------------------------------------------

.param twopi = 6.283185307179586

* Target voltage CPOUT + offset (offset in mV), with a linear part about
* 0.9 V and a triangular bump.  DMP is joined to the target through a
* resistance of rsource while the cell drives current out of DMP and rsink
* while current flows in, scaled by 1 + rslope (CPOUT - 0.9).
.subckt stub_follower CPOUT FB DMP IB VDD VSS
btarget target VSS v = v(CPOUT) + 1m * ({offset} + {offset_slope} * (v(CPOUT) - 0.9)
+ + {bump} * max(0, 1 - abs(v(CPOUT) - {bump_at}) / {bump_width}))
bout    target DMP i = v(target, DMP) / (({rsink} + ({rsource} - {rsink}) * u(v(target, DMP)))
+ * (1 + {rslope} * (v(CPOUT) - 0.9)))
rib     IB  VSS 50k
isupply VDD VSS {idd}
ccpout  CPOUT VSS {cin * (1 + cin_slope * (vcp - 0.9))}
.ends

* Amplifier from CPOUT and FB to an ideal DMP, of gain a0 with poles at f1
* and f2.  A band-pass path of gain tank_gm * 1 kohm at fr, with quality q
* and a later pole at f3, is added to it.  polarity -1 turns the loop
* positive.
.subckt stub_loop CPOUT FB DMP IB VDD VSS
gfirst  VSS first CPOUT FB {polarity * 1m}
rfirst  first VSS {a0 * 1k}
cfirst  first VSS {1 / (twopi * f1 * a0 * 1k)}
esecond second VSS first VSS 1
rsecond second third 1k
csecond third VSS {1 / (twopi * f2 * 1k)}

gtank   VSS tank CPOUT FB {polarity * tank_gm}
rtank   tank VSS 1k
ltank   tank VSS {1k / (q * twopi * fr)}
ctank   tank VSS {q / (1k * twopi * fr)}
ebuffer buffer VSS tank VSS 1
rlate   buffer late 1k
clate   late VSS {1 / (twopi * f3 * 1k)}

eout    DMP sum third VSS 1
esum    sum VSS late VSS 1
rib     IB  VSS 50k
.ends

* The loop stand-in beside a node that has no DC solution once CPOUT is
* above vfail (1 mA times 1 + v squared into 1 kohm).
.subckt stub_stuck CPOUT FB DMP IB VDD VSS
xloop CPOUT FB DMP IB VDD VSS stub_loop
rtrap trap VSS 1k
btrap VSS  trap i = 1m * (1 + v(trap) * v(trap)) * u(v(CPOUT) - {vfail})
.ends
