* shifter_stub.sp : stand-ins for the level shifter and its gate loads
*-----------------------------------------------------------------------------
* Times are in ns, and timers and integrators carry 1 V a nanosecond, up to
* 20 V.  A timer counts the time since IN crossed VDDL/2 in its sense, 12.5 ps
* behind, and falls back to 0 V within 2 ns of the crossing the other way.
* Each output edge is a 50 ps ramp between the rails.  A source with a corner
* every 10 ps gives the simulator a time point there, since behavioural
* sources set no breakpoints of their own.
*-----------------------------------------------------------------------------

* gates of one switch pair
.subckt stub_load DA GA S DB GB B
cga GA B 10f
cgb GB B 10f
.ends

* y is 1 with IN high in the timer's sense, -1 with IN low
.subckt stub_timer IN VDDL T VSS sense=1
by y VSS v = {sense} * (2 * v(IN) / v(VDDL) - 1)
ct T VSS 1p
rt T VSS 1T
bt VSS T i = 1m * (v(y) > 0 ? min(v(y), 1) * min(max((20 - v(T)) / 0.1, 0), 1) : 10 * max(v(y), -1) * min(v(T) / 0.01, 1))
.ends

* edges after set delays, between set levels, and set supply currents
.subckt stub_shifter IN OUT OUTB VDD VDDL VSS
xhigh IN VDDL high VSS stub_timer sense=1
xlow  IN VDDL low  VSS stub_timer sense=-1
vtick tick VSS pulse(0 1 0 10p 10p 10p 40p)
bout  OUT  VSS v = v(VDD) * {bottom} + ({swing_out} - {bottom}) * v(VDD) * (v(IN) > v(VDDL) / 2 ? min(max(20 * (v(high) - {rise_out} + 0.0125) + 0.5, 0), 1) : 1 - min(max(20 * (v(low) - {fall_out} + 0.0125) + 0.5, 0), 1))
boutb OUTB VSS v = v(VDD) * {bottom} + ({swing_outb} - {bottom}) * v(VDD) * (v(IN) > v(VDDL) / 2 ? 1 - min(max(20 * (v(high) - {fall_outb} + 0.0125) + 0.5, 0), 1) : min(max(20 * (v(low) - {rise_outb} + 0.0125) + 0.5, 0), 1))
bvdd  VDD  VSS i = v(IN) > v(VDDL) / 2 ? {i_high} : {i_low}
bvddl VDDL VSS i = {i_vddl}
cin   IN   VSS {c_in}
.ends

* Passes a pulse of min_pulse or longer, VDDL/2 to VDDL/2, rail to rail.  q
* integrates the part of IN above VDDL/2, which comes to min_pulse - 25 ps
* for a pulse of min_pulse and puts OUT at 90% of VDD, and holds until IN
* has been low for hold.
.subckt stub_pulse IN OUT OUTB VDD VDDL VSS
xlow  IN VDDL low VSS stub_timer sense=-1
by    y VSS v = 2 * v(IN) / v(VDDL) - 1
cq    q VSS 1p
rq    q VSS 1T
bq    VSS q i = 1m * (v(y) > 0 ? min(v(y), 1) * min(max((20 - v(q)) / 0.1, 0), 1) : -10 * v(q) * min(max((v(low) - {hold}) / 0.01, 0), 1))
vtick tick VSS pulse(0 1 0 10p 10p 10p 40p)
bout  OUT  VSS v = v(VDD) * min(max(100 * (v(q) - {min_pulse} + 0.025) + 0.9, 0), 1)
boutb OUTB VSS v = v(VDD) - v(OUT)
.ends
