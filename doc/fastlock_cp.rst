..
   fastlock_cp.rst : datasheet of the fast-lock charge pump

==========================================
fusedcells fast-lock charge pump (SKY130)
==========================================

1. Design
=========

The block fastlock_cp is the charge pump of a fractional-N synthesizer with
a fast-lock mode. In normal mode each direction sources or sinks 50 uA. In
fast lock a speed-up leg of 150 uA joins each normal leg, so the pump
current is four times larger, and a transmission gate between CPOUT and RZ
puts the external resistor RFL in parallel with the loop filter's zero
resistor, which halves it. The loop bandwidth then doubles and the phase
margin is kept. The loop filter is outside the block.

Every leg steers its current either to CPOUT or to the dump node DMP, so the
current sources never turn off. A unity-gain follower holds DMP at CPOUT,
so the drain of each source sees the same voltage in both switch states and
no charge is shared when a leg switches. The speed-up legs have their own
switch pairs, which stay steered to DMP while FL is low.

The block is drawn from the library's primitives. It contains the N and P
mirror arrays with their cascode bias, four switch pairs, three level
shifters from the 0.9 V logic domain, the follower and the fast-lock
resistor switch. The P reference's drain is held at CPOUT through a copy of
the UP switch by a servo on the P gate line, so UP equals DN over the whole
CPOUT range. Outside that range the servo holds the copy between two clamp
levels, so the pump starts from power-up and comes back from either rail.
Its signal flow is shown below.

::

    UP_L, DN_L, FL_L (VDDL) --> level shifters --> UP/UPB, DN/DNB, FL/FLB (VDD)
    IREF 10 uA --> N reference --> N mirror array --> DN legs (50 uA, 150 uA)
                               \-> FEED 50 uA <-- replica node RPL <-- P reference
    RPL and CPOUT --> servo --> P gate line --> P mirror array --> UP legs (50 uA, 150 uA)
    IREF --> P bias line --> N cascode bias, follower bias, clamp levels
    each leg --> its switch pair --> CPOUT or DMP
    CPOUT --> follower --> DMP
    CPOUT --[fl_switch]-- RZ

The level shifter has its own datasheet. Sections 3 and 4 describe the
follower and the fast-lock resistor switch, which are signed off as cells
of the block. Section 5 describes the block's schematic and gives the pump
rows on it. The layout is not drawn yet, so no figure of the extracted pump
is given here.

2. Pins
=======

The pins of fastlock_cp are given in the following table. Every pin is
labelled on metal in the top cell. The input capacitance and the input
edge of the logic pins are those of one level shifter cell, before the
block's wiring.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
     - Input capacitance
     - Input edge, 10% to 90%
   * - VDD
     - supply
     - 1.8 V
     - pump and shifter output supply
     -
     -
   * - VDDL
     - supply
     - 0.9 V
     - logic domain of UP_L, DN_L and FL_L
     -
     -
   * - VSS
     - ground
     -
     - common ground and substrate
     -
     -
   * - IREF
     - input
     -
     - 10 uA reference current, sunk by the block
     -
     -
   * - UP_L
     - input
     - VDDL
     - charge request from the PFD
     - 37 fF to 50 fF
     - 0.5 ns or faster
   * - DN_L
     - input
     - VDDL
     - discharge request from the PFD
     - 37 fF to 50 fF
     - 0.5 ns or faster
   * - FL_L
     - input
     - VDDL
     - fast-lock active
     - 37 fF to 50 fF
     - 0.5 ns or faster
   * - CPOUT
     - output
     - VDD
     - pump output to the loop filter
     -
     -
   * - RZ
     - analog
     - VDD
     - switched end of the fast-lock resistor path
     -
     -

With edges of 0.5 ns or faster, a reset pulse that is 1.5 ns wide at
VDDL/2 on UP_L or DN_L takes the level shifter's outputs rail to rail into
the switch gates at every corner and on the 40 samples at ss, VDDL 0.8 V,
-40 C and 100 C (rows shifter_reset_slow and shifter_reset_slow_mc).
Slower edges lose the pulse at ss and -40 C, and so does a driver whose
slow rise narrows the pulse at the pin, such as an lvt inverter on VDDL
with an inv_4's widths. The level shifter datasheet, section 4, gives the
runs and the slowest edge at each corner. FL_L carries no short pulse, and
the same drive is given for it because that is the drive that the rows
check.

3. Dump-node follower
=====================

The follower (cell follower) is a two-stage Miller amplifier connected as a
unity-gain buffer from CPOUT to DMP. An nfet_01v8_lvt pair, M1 on CPOUT and
M2 on the inverting input FB, works into a pfet_01v8_lvt mirror, M3 and M4.
Its output N1 drives the pfet_01v8_lvt source M6 onto DMP, and the nfet_01v8
sink M7 holds DMP from below. The block joins FB to DMP at the cell's edge,
so a bench can break the loop there.

A class-A output would need M6 to swing its current elevenfold when 200 uA
reverses through DMP, and in an exploratory schematic run (not kept) that
put DMP 230 mV off CPOUT. The
sink's gate G7 is therefore also coupled from N1 by the capacitor CB, so M7
pulls harder while M6 lets go. G7 takes its DC level from the IB diode
through two long nfets held on by VDD, about 100 kohm, and M7 then copies
the diode at DC. The time constant of G7 is about 0.2 us, well beyond the
30 ns of the step. CC (Miller) and CB are MiM capacitors, each the plate
that covers one ringed group of the cell whole, so no capm edge crosses a
device. CC is the plate of the pair's group and that of the bias group in
parallel, about 2.6 pF, and CB is the plate of the PMOS group, about 1.4 pF,
from the kit's model.

The IB diode D, the tail T and the sink M7 share one row and one source
bus. In a first layout (not kept) the diode sat in a row of its own, and
an extraction with wire resistance then gave 12% less sink current than the
schematic, from the drop along VSS between the two rows.

The pins are given in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CPOUT
     - input
     - non-inverting input, the pump output
   * - FB
     - input
     - inverting input, joined to DMP by the block
   * - DMP
     - output
     - dump node
   * - IB
     - input
     - 20 uA bias current, sunk by the cell, from the block's P mirror
   * - VDD, VSS
     - supply
     - 1.8 V and ground

The devices are given in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Fingers x W/L (um)
     - Nets (drain, gate, source)
   * - M1, M2 input pair, each
     - nfet_01v8_lvt
     - 4 x 9 / 4, two rows AB over BA
     - N1, CPOUT, TAIL and N2, FB, TAIL
   * - M3, M4 mirror, each
     - pfet_01v8_lvt
     - 4 x 5 / 3, two rows AB over BA
     - N2, N2, VDD and N1, N2, VDD
   * - M6 source
     - pfet_01v8_lvt
     - 8 x 5 / 0.35
     - DMP, N1, VDD
   * - M7 sink
     - nfet_01v8
     - 28 x 2 / 0.5
     - DMP, G7, VSS
   * - D diode and T tail
     - nfet_01v8
     - 2 x 2 / 0.5 each
     - IB, IB, VSS and TAIL, IB, VSS
   * - G7 resistor
     - nfet_01v8, two in series
     - 2 x 0.42 / 4 each
     - IB to G7, gates on VDD
   * - CC
     - cap_mim_m3_1
     - 29.05 x 29.3 and 29.89 x 13.745 plates
     - N1 (top), DMP (bottom)
   * - CB
     - cap_mim_m3_1
     - 23.4 x 29.2 plate
     - G7 (top), N1 (bottom)

The input pair's size is set by the offset. In exploratory schematic runs
(not kept) a pair of 40/2 um gave a worst of 3.7 mV over 20 samples at ff,
and a pair of 40/4 um 3.0 mV. The kit's models carry threshold mismatch
only.

The follower's figures assume 0.5 pF on DMP, which is the dump side of the
four extracted switch pairs (144 fF with all of them on), the source nodes
of one direction's two legs while they dump (about 235 fF, design review
DR11) and about 100 fF of wiring. The bench also prints the input
capacitance at CPOUT, from the AC current at 100 kHz with the loop closed,
which is largest at 0.6 V, where the tail leaves saturation (row
follower_input_capacitance in section 6). The 4 mV limit keeps
the net charge per cycle at 0.4 fC or less for 100 fF on the two normal-leg
source nodes, as architecture section 1.3 budgets it. The node capacitance
of the built block is taken again when the block is extracted.

The bench follower sweeps CPOUT from 0.5 V to 1.3 V in 10 mV steps with 10
uA pushed into DMP and back down with it pulled out, and prints the signed
worst of DMP - CPOUT over 0.6 V to 1.2 V (offset_mv) and over the whole
sweep (offset_wide_mv). It pulls 200 uA from DMP for 15 ns and then pushes
it in for 15 ns, with 100 ps edges, at CPOUT 0.5 V, 0.9 V and 1.3 V, and
prints the peak of DMP - CPOUT (excursion_mv). It breaks the loop at FB
with a series AC source and prints the phase margin of the loop gain
-V(DMP)/V(FB), and it prints the input capacitance and the supply current
besides IB.

The offset sweep is a backward-Euler staircase read at its waveform's
corners, as in the pump bench (section 5), since a .dc sweep falls back to
gmin stepping below about 1 V. On one tt run folder of the extracted cell
from an earlier sign-off run, one run took 4.6 CPU s against 13.0 s with
two .dc sweeps. Every other figure was equal to the printed digits, and the
offset read 0.845845 mV against 0.845898 mV. The 63 runs of the follower
rows took 75 s on six cores against 228 s (signoff sim of the bench at each
corner with the locked 20 samples, commit 850a76f against commit 865249c),
and no offset moved by more than 0.4 uV.

The follower is extracted with capacitance only for its rows. An extraction
with wire resistance holds about 8,700 resistors, most of them in the tap
rings, and the bench then runs five times longer without its DC sweeps and
far longer with them. The two netlists of the committed cell were run once
each at ss, with the kit's ss models and the bench without its DC sweeps.
The rc netlist read the excursion 6% higher (77.6 mV against 73.0 mV), the
phase margin at 69.6 deg against 69.8 deg and the supply current at
302.7 uA against 302.8 uA. The DC offset was not compared with wire
resistance.

4. Fast-lock resistor switch
============================

The fast-lock resistor switch (cell fl_switch) is the charge-compensated
transmission gate of the library, with its own FL and FLB inputs. An
nfet_01v8_lvt of 4 x 4 / 0.15 um gated by FL and a pfet_01v8_lvt of
12 x 4 / 0.35 um gated by FLB join CPOUT to RZ. Each has half-size dummies
on the CPOUT side and on the RZ side, driven in antiphase, which take up
the channel charge at turn-off. The pfet sets the worst on-resistance, near
0.9 V at ss, so it is three times as wide as the nfet. The nfet row sits in
a p-tap ring to VSS and the pfet row in an n-tap ring to VDD, and the four
signal nets run on met1 trunks to the right of the rings.

In each row the FL gate bus lies nearer the diffusion than the FLB bus, so
FL couples more to CPOUT and RZ than FLB does. The trunks are ordered
CPOUT, RZ, FLB, FL, and the FLB trunk runs on beside the whole RZ trunk,
which balances the two couplings to within a few tenths of a femtocoulomb.

The pins are CPOUT, RZ, FL, FLB, VDD and VSS. The on-resistance is in series
with RFL (25.1 kohm), so it is held to 500 ohm (2% of RFL) or less from
0.5 V to 1.3 V at every corner. The exit charge, the charge that flows into
CPOUT plus the charge into RZ when FL falls and FLB rises, is held to 3.5 fC
in magnitude, which is the gate's share of the 7 fC exit budget.

The bench flswitch measures the on-resistance with a 10 mV step across the
switch at CPOUT 0.5 V to 1.3 V in 0.1 V steps and prints the largest. For
the exit charge, CPOUT and RZ are held at one level, FL and FLB ramp
together over 2 ns (the slowed edge of the block), and the current into
each node is integrated from before the edge to 8 ns. It prints the signed
worst sum over 0.5 V, 0.9 V and 1.3 V. With both nodes at one level the
channel charges of the main devices and their dummies cancel whatever the
edge speed, so what is left is the coupling of the wiring.

5. Schematic and bias
=====================

The block's schematic is written through Hdl21 by the module
fusedcells.blocks.fastlock_cp. It holds one instance of each part, and
every bias is made by devices in the block from IREF alone.

Each mirror array holds only its reference and the pump legs in its
common-centroid placement. The N array also carries the bias output BP, a
separate unit on its gate and cascode lines, drawn beside its bottom row
(primitives datasheet, section 1). The N unit carries 10 uA and the P unit
12.5 uA. The devices are given below.

=============  ======  ==========  ==========================================
Array          Device  Units       Use
=============  ======  ==========  ==========================================
N, 3/5.3 um    REF     1           low-voltage cascode reference, takes IREF
N              FEED    5           50 uA from the replica node RPL
N              DN      5           DN normal leg
N              DNSU    15          DN speed-up leg, own cascode gate
N              BP      1 (bias)    10 uA through the P cascode gate diode
P, 8/2.4 um    REF     4           reference, drain to RPL through the replica
P              UP      4           UP normal leg
P              UPSU    12          UP speed-up leg, own cascode gate
=============  ======  ==========  ==========================================

A unit is two fingers of the given W/L.

The P reference is not diode-connected. Its drain runs through a copy of
the UP switch pair, held on, to the replica node RPL, which FEED drains with
50 uA. A servo amplifier moves the P gate line PG until RPL sits at CPOUT,
so the P reference carries FEED's current with its drain, cascode and
switch where UP's are, and UP equals DN at every CPOUT, also where the UP
cascode leaves saturation at the top of the range. The same holds for UPSU,
whose switch has three times the width for three times the current. FEED's
drain is at RPL too, so it sees DN's conditions.

The servo is a symmetrical OTA with two input pairs on the same loads. An
nfet_01v8_lvt pair (4/1 um) on a tail of 3/5.3 um on the N gate line works
from mid-range up, and a pfet_01v8_lvt pair (2/2 um) on a 5 uA tail from
the P bias line works from mid-range down, so the servo has current at
every CPOUT. The N pair drains into pfet_01v8_lvt diode loads (4/1 um)
through nfet_01v8_lvt cascodes, and the P pair's nfet_01v8_lvt diode loads
are mirrored into the same loads. Output devices of a fifth of the loads'
width source PG from the RPL side and, through an nfet_01v8 mirror of
1/2 um, sink it from the CPOUT side, so PG rises with RPL. The P pair is
sized in strong inversion to keep the loop gain, and so the phase margin,
of the N pair alone where both pairs conduct. A poly resistor
(sky130_fd_pr__res_xhigh_po_0p35, 8.75 um, 64 kohm at tt in an operating
point of the kit's model alone, not kept) joins RPL to DMP, so RPL is a
low-impedance node and the loop has one dominant pole, at PG with the P
array's gates. The amplifier compares RPL with CPOUT rather than DMP,
because DMP sits up to 9 mV below CPOUT while the follower carries 200 uA
of dumped current in fast lock, and RPL would then leave the reference
9 mV more headroom than UP. In an exploratory run (not kept) with DMP as
the reference input the fast-lock mismatch at ss was -0.65%, against
-0.11% with CPOUT. The resistor then carries the follower's offset over
64 kohm into DMP, never into the loop filter, and the reference carries
that current on top of FEED's, 16 nA or 0.03% of 50 uA per millivolt.

The servo holds RPL within two clamp levels, VLO and VHI, so that outside
the CPOUT range the P side keeps about the current it has at the range's
ends. On the CPOUT side of the P pair a
pfet_01v8_lvt with its gate on VLO sits in series with the input device, so
that side starves once CPOUT falls toward VLO and the pair holds RPL a
little above VLO. On the CPOUT side of the N pair the cascode's gate is on
VHI, so that side starves once CPOUT rises toward VHI and the pair holds
RPL a little below VHI. VLO is 5 uA from the P bias line into a poly
resistor of 3.3 um, and VHI is 5 uA on the N gate line through a poly
resistor of 3.55 um from VDD. With the resistor's 7.35 kohm per um at tt
(64 kohm in 8.75 um, above) that puts VLO at about 0.12 V and VHI about
0.13 V below VDD. The kit's model read 15% more at ss and 15% less at ff in
an operating point of the servo's resistor alone (not kept), which moves
both clamps by as much. The start-up part of this section gives why the clamps sit
where they do.

The cascode gate VCN is the drain of an nfet_01v8 diode of 1.5/5.3 um, and
VCP the drain of a pfet_01v8 diode of 4/2.4 um drained by BP. Every bias
current comes from IREF without passing through the servo. An nfet_01v8 of
two 3/5.3 um fingers on the N gate line, without a cascode, sinks 10 uA
from the P bias line PB, a pfet_01v8 diode of two 8/2.4 um fingers, and
outputs on PB feed the N cascode diode (10 uA), the follower's bias (20 uA)
and VLO (5 uA). While VCN is low the N reference can't take IREF, its gate
line rises and the PB feed conducts harder, so the bias has no state
without current once IREF flows. The servo's tails sit on the N gate line
and on PB, so neither waits for the P side that it controls.

The speed-up cascode gates VCNSU and VCPSU are switched between VCN or VCP
and the rail by transmission gates and pull devices driven by the slowed
signals FLS and FLBS. FLS and FLBS come from FL and FLB through inverters
with 1 um channels. The speed-up switch pairs take UP and FL, or DN and FL,
through a nand and an inverter at 1.8 V. The normal pairs take the
shifters' outputs directly.

Pump bench
----------

The bench pump sweeps CPOUT from 0.5 V to 1.3 V in 20 mV steps in five
input states within one run: DN and UP in fast lock, UP and DN in normal
mode, and neither, with both legs dumping. It reads the current of the
source that holds CPOUT, and DMP in the last state. A Monte Carlo sample
leaves out the last state, which only the follower offset reads.

An ngspice .dc sweep does not serve here. In the HSPICE compatibility mode
that the sign-off runs set (ngbehavior=hsa), ngspice solves each point of a
.dc sweep as a new operating point from its junction guess, not from the
point before. The follower alone, swept at tt in 20 mV steps, fell back to
gmin stepping at 24 of 41 points and took 1.8 s to 2.7 s of analysis. The
same deck without that mode stepped gmin only at its first point and took
0.12 s to 0.16 s. From the junction guess, Newton does not converge in the
follower below 1.0 V. At 0.8 V it failed after 1,000 iterations, while a
nodeset on DMP 1 mV from the solution or on N1 11 mV from it converged in
10 to 15 iterations, as did the loop opened at FB in 9. A nodeset on DMP
20 mV off did not converge. An ideal tail source, a plain resistor for G7,
no MiM plates, a larger gmin or rshunt each left the gmin stepping in
place. The block adds the bias loop (VCN, VCP, PREF and IBF) as a second
loop of this kind. It converged in 23 iterations with nodesets on both
loops, and nodesets on the shifters' outputs did not help. Every run that
converged, by gmin stepping or from a nodeset, found the same solution, and
a nodeset at the bias loop's zero-current state was left for the normal
bias point. The cause is therefore numerical, and the bench is changed
rather than the circuit.

The sweep is a backward-Euler transient. CPOUT follows a piecewise-linear
waveform with a corner at each level, one every 2 ms, and the figures are
read at the corners, where ngspice lands a time point exactly. Its rule
for the step after a breakpoint splits each 20 mV ramp into four or five
steps, which take about two Newton iterations each. The sweep runs up in
one state and down in the next, so CPOUT never jumps back. The inputs
change over 1 ns edges. Fast lock is held from the start and left once,
since a change of FL costs 700 to 900 Newton iterations, more than a
state's whole sweep (about 380), and UP follows DN in fast lock because
that change costs about 60 iterations against 650 the other way. The
order of the staircase it replaced took 52% more iterations. Truncation
error control is turned off (trtol), since only the settled levels are
read. With it, the run on KLU stopped at the change into the last state
with a time step too small. The run saves only the three vectors it
reads.

The netlists carry bare numbers. With quoted values, which ngspice's
HSPICE mode takes for expressions, reading the block's netlist took 9 s
against 2 s. The change of format gave each Monte Carlo sample a different
draw from the same seed: over the 20 samples at tt the spread of
mismatch_pct read 0.94% with quoted values and 0.98% with bare numbers.

The new bench was checked against the staircase it replaced (benches/pump.sp
at commit 865249c, ramps of 1 ms and holds of 1 ms). Both decks ran on the
tt run folder of ``signoff sim`` at commit 850a76f with lines added to print
each state's current at three levels, given below in uA (the magnitude
for UP and DN, and the current of the CPOUT source with its sign for
neither). They agree to 1.2e-5 uA or better, and DMP at 0.9 V to 0.2 uV.

================  =======  ==============  ==============
State             CPOUT    Staircase       New bench
================  =======  ==============  ==============
UP, normal        0.5 V    49.978426       49.978426
UP, normal        0.9 V    49.969444       49.969440
UP, normal        1.3 V    49.945053       49.945048
DN, normal        0.5 V    49.964877       49.964871
DN, normal        0.9 V    50.013202       50.013200
DN, normal        1.3 V    50.026569       50.026569
UP, fast lock     0.5 V    199.913489      199.913495
UP, fast lock     0.9 V    199.877710      199.877722
UP, fast lock     1.3 V    199.780307      199.780307
DN, fast lock     0.5 V    199.859715      199.859715
DN, fast lock     0.9 V    200.052886      200.052893
DN, fast lock     1.3 V    200.106229      200.106234
neither           0.5 V    0.000070        0.000070
neither           0.9 V    0.000029        0.000024
neither           1.3 V    -0.000013       -0.000018
================  =======  ==============  ==============

The cost of one run is given in the following table, as user CPU seconds
of one ngspice run on one core at tt, the least of three where three were
made. The rc stand-in is the block's schematic with the shifters, the
follower, the fast-lock switch and the four switch pairs replaced by the
netlists that ``signoff run --only pex`` extracted from them at commit
850a76f; the follower is taken once with wire resistance and once with
capacitance only, as signoff/fastlock_cp.toml extracts it.

==============================================  ========  ========  ========
Run                                             Solver    Nominal   Sample
==============================================  ========  ========  ========
staircase, quoted netlist (commit 865249c)      SPARSE    65.6      --
new bench, schematic                            KLU       9.6       6.7
new bench, schematic                            SPARSE    9.6       10.7
new bench, rc stand-in, follower with C only    KLU       31.6      27.9
new bench, rc stand-in, follower with R and C   KLU       44.2      45.5
==============================================  ========  ========  ========

On the schematic a nominal run takes 1.7 s to read, 2.1 s for the
operating point (937 Newton iterations with gmin stepping) and 6.0 s for
the sweep (2,337 iterations). Three nominal runs took 9.6 s to 11.1 s, so
the run sits at the 10 s target of architecture section 5.5 on the
schematic, and a sample is within it. It misses the 15 s target on the
rc stand-in by a factor of two to three. There each Newton iteration
costs 4.5 ms in device loading against 1.7 ms on the schematic, with the
same transistors and 3,674 resistors more. Three attempts on the stand-in
did not close the gap: the default solver (69 s against 40 s with KLU, on
the quoted netlist), ngspice's gmin-stepping settings for the operating
point (1,757 iterations by default, 1,073 with gminsteps=10 and 1,014 with
gminsteps=20 and noopiter, about 3 s saved) and a supply ramp from zero in
place of the operating point (3,664 iterations in all against 4,359, no
time saved). In CI on two cores the spec rows of signoff/fastlock_cp.toml
took 843 s with the 63 pump runs at commit f38b04a, and the whole CI run
1,612 s.

Pump rows on the schematic
--------------------------

Until the block is laid out, signoff/fastlock_cp.toml attaches its
schematic, and the pump rows run on it in CI at tt, ss and ff with the
locked 20 samples at each. Every pump row is met on the schematic at every
corner and sample, and each stays on the pending list only because the
block has no layout yet. The rows are given below, with the bias currents
and the servo's settling.

.. include:: pump_tables.rst

The currents and mismatch in more detail are given in the following table,
read from the run logs.

===============================  ==============  ===============  ===============
Figure                           tt              ss               ff
===============================  ==============  ===============  ===============
iup_ua, nominal                  49.94           49.93            49.95
idn_ua, nominal                  50.00           50.00            50.00
iup_ua, 20 samples               48.71 to 50.68  48.88 to 50.58   48.50 to 50.80
idn_ua, 20 samples               49.58 to 50.69  49.64 to 50.59   49.50 to 50.84
ratio_up, nominal                4.001           4.001            4.001
ratio_dn, nominal                4.000           4.000            4.000
ratio_up, 20 samples             3.977 to 4.029  3.980 to 4.026   3.974 to 4.033
ratio_dn, 20 samples             3.980 to 4.012  3.983 to 4.011   3.975 to 4.015
mismatch_pct, nominal (%)        -0.12 at 0.9 V  -0.62 at 1.3 V   -0.11 at 1.02 V
mismatch_pct, 20 samples (%)     -1.98 to 1.66   -2.39 to 1.57    -2.36 to 1.91
mismatch_fl_pct, nominal (%)     -0.10 at 0.9 V  -0.43 at 1.3 V   -0.09 at 1.02 V
mismatch_fl_pct, 20 samples (%)  -1.42 to 1.64   -2.25 to 1.51    -1.73 to 1.95
mode_diff_pct, 20 samples (%)    -0.58 to 0.94   -0.50 to 0.81    -0.66 to 1.10
===============================  ==============  ===============  ===============

These figures come from ``signoff run signoff/fastlock_cp.toml`` at commit
ee3b629. The nominal mismatch stays within 0.62% in both modes at every
corner, inside the 1.0% aimed for on the schematic, and is largest at ss
and 1.3 V, where the servo's upper clamp reaches into the range (start-up
part of this section). The worst sample lies 2.61 points inside the 5%
limit (sample 20 at ss, at 1.3 V). Sample 7 has the largest magnitude of
mode_diff_pct at every corner, and the next is sample 9 at tt and ss and
sample 15 at ff. The settle bench runs on the two with the largest
magnitude (architecture section 5.5).

A wider draw of 60 samples at ss, 40 of them beyond the locked 20, is a
score and gates nothing. It was last taken before the servo's clamps. In
``signoff sim signoff/fastlock_cp.toml pump
--schematic --corner ss --samples 60`` at commit d1230ff the worst
mismatch_pct was -2.94% (sample 1, at 1.3 V) and the worst
mismatch_fl_pct -2.36% (sample 1, at 1.3 V), with means of -0.22% and
-0.05% and spreads of 1.11% and 1.03%. The 5% limit sits 4.3 spreads from
the mean in normal mode. The same draw at commit 7f2d748, before the servo
and the new arrays, read a worst of -4.35% (sample 14, at 1.3 V), a mean of
-2.19% and a spread of 1.16%, which put the limit 2.4 spreads from the
mean.

Headroom
--------

Each path's current at the ends of the CPOUT range and at 0.9 V is given in
the following table, on nominal devices, from the tt, ss and ff pump run
folders of ``signoff run signoff/fastlock_cp.toml`` at commit d1230ff,
rerun with lines added to print them. The mismatch column is the nominal
figure of largest magnitude over the range and the level where it lies.

======  =========  ==========================  ==========================  ================
Corner  Mode       UP at 0.5, 0.9, 1.3 V (uA)  DN at 0.5, 0.9, 1.3 V (uA)  Mismatch
======  =========  ==========================  ==========================  ================
tt      normal     49.95, 49.96, 49.98         49.97, 50.00, 50.01         -0.08% at 0.8 V
tt      fast lock  199.85, 199.88, 199.94      199.90, 200.01, 200.03      -0.06% at 0.8 V
ss      normal     49.87, 49.95, 49.86         49.89, 50.00, 50.00         -0.27% at 1.3 V
ss      fast lock  199.51, 199.83, 199.90      199.56, 200.00, 200.00      -0.11% at 1.26 V
ff      normal     49.96, 49.97, 49.99         49.98, 50.00, 50.02         -0.07% at 0.78 V
ff      fast lock  199.89, 199.90, 199.98      199.92, 200.02, 200.06      -0.06% at 0.76 V
======  =========  ==========================  ==========================  ================

These figures were taken before the servo's clamps, and the start-up part
of this section gives the nominal mismatch with them. No path's current
moved by 0.3% over the range at any corner. The UP
cascode still leaves saturation at ss above about 1.25 V, but the servo
moves PG so that the reference, whose drain sits at CPOUT through the same
switch, loses the same current, and FEED, DN and the reference then agree.
What remains is set by the servo's offset. RPL settles 3.6 mV to 4.2 mV
below CPOUT at ss, from the imbalance of the OTA's output devices, so at
1.3 V the reference keeps 4 mV more headroom than UP and UP reads 0.27%
low. Longer output devices in the OTA would lower that offset. In fast
lock the follower's offset, with DMP up to 9 mV below CPOUT while the DN
legs dump 200 uA, drives the resistor's current the other way and the two
nearly cancel. At the low end, DN keeps 0.2% of its current at 0.5 V at ss.

The choice between sizing and the servo was made from the following
exploratory runs (not kept), all on the schematic at ss with nominal
devices, against the 1.0% goal. The figure is the normal mode's nominal
mismatch at 1.3 V. The first four keep the schematic of commit 7f2d748,
with P units of 6.4/1.6 um carrying 10 uA and the bias units inside the
arrays, and change only what is named.

===============================================================  ================
Change                                                           Mismatch
===============================================================  ================
none                                                             -2.18%
P mirror L of 1.2 um, 1.0 um and 0.8 um, with the VCP diode's    -1.73% to -1.31%
UP switches twice as wide (32 um and 96 um)                      -1.84%
P unit 8/0.8 um, VCP diode 5.4/0.8 um, switches twice as wide    -0.73%
P units of 12.5 uA (4, 4, 12), 16/1.6 um, VCP diode 17.3/1.6 um  -0.68%
the same with 18/1.8 um units and a VCP diode of 19.4/1.8 um     -0.62%
replica and servo, P unit 8/2.4 um, N unit 3/5.3 um              -0.27%
===============================================================  ================

Sizing alone reaches the goal only with a P unit of W/L near 10, which
lowers the mirror's saturation voltage and, through the wider cascode in
the same diffusion, the cascode's too. At that W/L the spread of the P
outputs falls only as the gate grows longer, and mirror_sigma takes the
worst output of both arrays. A P unit of 16/1.6 um read a spread of 0.82%
for the P array alone over 80 samples at tt, and only 18/1.8 um units with
the longer N unit brought both arrays together to 0.80% to 0.83%. Those
arrays need a tap stripe between the P rows for the latch-up rule and come
to 6,460 um2 with N units of 3/6 um, as drawn by the generator, against
4,817 um2 for the arrays of the servo. The servo's amplifier and resistor
hold about 40 um2 of gate and are not drawn yet. The support group takes
them. The servo
is therefore the smaller of the two, and it also holds the match at ff and
tt to 0.1%.

Bias currents
-------------

The bias currents are checked against their values calculated from the
drawn ratios. IREF of 10 uA in one N reference unit gives 10 uA a unit,
so BP gives the P cascode diode 10 uA. The PB feed, two 3/5.3 um fingers
on the N gate line, gives the PB diode, two 8/2.4 um fingers, 10 uA, and
its outputs of two and four such fingers give the N cascode diode 10 uA
and the follower 20 uA. The bias bench reads each as a drain current, with
CPOUT at 0.9 V. The figures of ``signoff run signoff/fastlock_cp.toml`` at
commit ee3b629 are given below, and tests/test_bias_currents.py holds the
tt figures to the calculated values within 10%.

=====================  ========  =====  =====  =====
Current                Expected  tt     ss     ff
=====================  ========  =====  =====  =====
N cascode diode (PB)   10.0 uA   10.04  9.87   10.15
P cascode diode (BP)   10.0 uA   9.94   8.94   9.99
Follower bias (PB)     20.0 uA   20.17  19.95  20.35
=====================  ========  =====  =====  =====

At tt the three lie within 1% of the calculated values. BP is 11% low at ss,
where VCP sits at 0.24 V and leaves the BP unit's mirror and cascode
short of saturation. VCP is set for the P mirror's drain voltage, 83 mV to
95 mV above its saturation voltage over the three corners in an
exploratory operating point (not kept), and a wider VCP diode that let BP
saturate would push the P mirror into its knee. The diode current
only sets VCP, which the P cascodes follow.

The bias bench also reads the VDD current less IREF with UP_L and DN_L low,
so that every leg dumps, in each mode. In the same run it was 483 uA,
473 uA and 488 uA in normal mode at tt, ss and ff, and 633 uA, 623 uA and
639 uA in fast lock. The follower takes about 300 uA of it (section 6).

Servo loop
----------

The servo's loop is broken at both of its RPL inputs, which are driven
with an AC source while a choke holds them at RPL for the operating point,
and the loop gain is read as RPL's answer. The figures of ``python -m
fusedcells.checks.servo_loop`` at commit 0b7af99, with UP steered to
CPOUT, are given in the following table. tests/test_servo_loop.py holds
every corner at the three levels to a phase margin of 45 degrees and
checks the arithmetic on loops of known poles.

======  =====  =============  ================  ==================
Corner  CPOUT  Gain at 1 kHz  Unity gain (MHz)  Phase margin (deg)
======  =====  =============  ================  ==================
tt      0.5 V  888            6.16              74.8
tt      0.9 V  1333           10.41             54.1
tt      1.3 V  1672           9.15              51.0
ss      0.5 V  723            4.49              69.9
ss      0.9 V  1285           8.27              55.0
ss      1.3 V  452            2.19              78.5
ff      0.5 V  878            7.06              77.4
ff      0.9 V  1338           12.39             54.6
ff      1.3 V  1630           11.74             51.8
======  =====  =============  ================  ==================

The loop crosses unity at 2 MHz to 12 MHz with 51 to 78 degrees of margin.
At 0.9 V both input pairs conduct and the loop is fastest. At ss with
CPOUT at 1.3 V the P devices are near the edge of saturation, their
transconductance falls and the loop slows, which is also where the servo
does its work.

The servo bench steps CPOUT by 20 mV, from 1.28 V to 1.3 V and back, with
UP steered to CPOUT, and reads when the CPOUT current is back within 0.1%
of its settled value. In ``signoff run signoff/fastlock_cp.toml`` at commit
ee3b629 that took 83 ns at tt, 75 ns at ss and 68 ns at ff. Its
arithmetic is tested on a stand-in whose current settles with a set time constant
(tests/test_servo_bench.py).

Start-up and the rails
----------------------

The pump must start from power-up and come back from either rail. At
power-up the loop filter is discharged, so CPOUT starts at 0 V, and a PLL
out of lock drives CPOUT to either rail and holds it there. Both cases put
CPOUT outside the range in which the servo can hold RPL at CPOUT.

In the schematic of commit b230674 the servo had an N input pair alone.
With CPOUT near 0 V that pair carried nothing, FEED held RPL near 0 V and
PG rode up with VDD, so at power-up the P array, the N cascode diode fed
from it and the follower's bias carried nothing. At the top rail RPL can't
follow CPOUT above about 1.5 V at ss, and the servo drove PG toward
ground, so UP came back at several times its value. The benches below,
run on that schematic with the decks of commit 0b7af99, gave no figure at
any corner: the UP copies of the start-up bench ended their 15 us run with
CPOUT at 6.1 mV to 7.0 mV, and the return from VDD did not settle within
the first half of its 1.5 us hold. With a hold of 6 us in place of 1.5 us
the return from VDD read 1.93 us, 1.88 us and 1.76 us at tt, ss and ff,
and the return from 0 V 0 us, 0.07 us and 0 us. The DN copy of the start-up
bench crossed 1.3 V at every corner, since the N side then had a start-up
circuit of its own.

The servo now has a P input pair beside the N pair, so it has current at
any CPOUT, and it holds RPL between its clamp levels, so outside the range
the P side keeps about its current at the range's ends. The bias that does
not belong to the servo comes from the P bias line (section 5), so no bias
line rests on a loop that has a state without current. Other forms were
tried in exploratory schematic runs (not kept). A clamp device on VLO
of 0.4 V in parallel with the N pair's CPOUT input started too slowly,
because the N pair carries almost nothing with both inputs near 0.4 V: PG
fell from 1.78 V to 1.42 V in 6 us at tt. The P pair with 10/1 um devices
on a 10 uA tail started in 0.8 us to 1.1 us but left the servo loop 40 to
44 degrees of phase margin at 0.9 V and 1.3 V, and on a 5 uA tail 44 to 46
degrees. The 2/2 um pair on 5 uA keeps 51 degrees or more. VLO was first
0.28 V at tt, where the soft onset of the P side's clamp moved RPL by 6 mV
to 9 mV at CPOUT 0.5 V, and it was lowered until that share fell to about
5 mV. VHI is a compromise at ss, where RPL stops following at about
1.45 V to 1.5 V: a VHI lower by 80 mV moved RPL at CPOUT 1.3 V by 21 mV,
and a higher one let PG wind further toward ground.

The bench startup powers up three copies of the block in one transient.
The supplies and IREF ramp from zero over 2 us, and each copy drives the
loop filter of architecture 4.1 (R, C1, C2 and RFL from RZ). Two copies
hold UP_L with the filter discharged, one with IREF ramped with the
supplies and one with IREF ramped 5 us after them. The third holds DN_L,
with the filter's capacitors returned to VDD, so the filter starts at VDD
and follows the supply up. IREF is a source that gives out as its node
nears VDD, as the PMOS mirror that feeds it would. t_up_us is the later of
the two UP copies, each from its IREF reaching 10 uA until CPOUT rises
through 0.5 V for good, and t_dn_us is the same for the DN copy and 1.3 V.
A crossing before IREF is full counts as 0, which is the case for the DN
copy at every corner, since the DN leg pulls CPOUT down while the supply
ramps. A copy whose CPOUT ends on the wrong side of its level gives no
figure.

The bench recovery holds two copies, one in normal mode and one in fast
lock, each with UP steered to its own CPOUT source. CPOUT starts at 1.1 V,
ramps at 0.8 V/us to VDD, holds for 5 us, returns to 1.1 V and holds for
1.5 us, then ramps to 0 V, holds for 5 us, returns to 0.7 V and holds again.
A return's figure runs from CPOUT crossing 1.3 V, or 0.5 V, until the
current stays within 5% of its value at the end of the following hold, the
worse of both copies. It must settle within the first half of the hold and
stay within 2.5% over the second half, or the run gives no figure.

Both benches read their figures from the run's points by vector arithmetic,
and their read-out is tested on stand-ins (tests/test_startup_bench.py and
tests/test_recovery_bench.py): a stand-in that never starts or never
settles gives no figure, a crossing just past each limit reads past it,
the worse of two copies is taken in both orders, and a run cut short gives
no figure. The rows, with their limits of 5 us and 0.5 us, are given below.

.. include:: startup_tables.rst

The figures of each copy are given in the following table, read from the
run logs of the same run.

=====================================  ======  ======  ======
Figure (us)                            tt      ss      ff
=====================================  ======  ======  ======
t_up_with_us, IREF with the supplies   2.61    2.09    2.35
t_up_late_us, IREF 5 us later          2.32    1.97    2.07
t_dn_us                                0       0       0
t_top_normal_us                        0       0.23    0
t_top_fast_us                          0.03    0.39    0
t_low_normal_us                        0.01    0.03    0
t_low_fast_us                          0.07    0.10    0.04
=====================================  ======  ======  ======

The return from VDD is slowest at ss in fast lock, where RPL stops
following near VHI, and PG winds about 60 mV below its value in the range
before the clamp holds it (an exploratory operating point, not kept). The two benches together cost 64 s to 75 s of
CPU per corner on the schematic, 36 s to 43 s for startup and 28 s to 31 s
for recovery, each run alone on one core with the committed netlist and
decks of commit 31f510d. ``.ci/run`` on a clean clone with an empty HOME on
two cores (taskset -c 0,1) took 2,079 s at commit ee69565: the virtual
environment 78 s, the unit tests 214 s, the views 11 s, the ring check
5 s, signoff/fastlock_cp.toml 1,656 s (spec rows 1,197 s, faults 458 s)
and signoff/primitives.toml 112 s. Its figures equal those of the run at
commit ee3b629 that the tables give.

The clamps reach into the range only a little. The pump bench prints RPL
less DMP, the voltage across the servo's resistor, with UP steered to
CPOUT in normal mode. In the same run it read 1.03 mV, -3.73 mV and
-3.66 mV at 0.5 V, 0.9 V and 1.3 V at tt, 0.99 mV, -5.33 mV and -7.42 mV
at ss, and 0.75 mV, -2.90 mV and -2.85 mV at ff, so the resistor carries
at most 16 nA at 0.5 V and 100 nA at 1.3 V at ss, 0.2% of the reference
current. The mid-range value is the servo's own offset. The P side's clamp
moves RPL by 4 mV to 6 mV at 0.5 V against it, and the N side's clamp by
2 mV at 1.3 V at ss, where the reference then keeps 7 mV more
headroom than UP. The nominal mismatch is therefore largest at ss and
1.3 V, -0.62% in normal mode and -0.43% in fast lock, against -0.27% and
-0.11% at commit d1230ff, and lies within 0.12% at tt and ff.


6. Measured figures
===================

.. include:: fastlock_cp_tables.rst

The areas are set against the plan's shares (architecture section 1.7) in
the following table. The follower with its three rings and the trunk
column takes 2,940 um2 against a share of 1,300 um2 that must also hold the
cascode bias. Its input pair and mirror are sized for the offset, and its
two MiM capacitors lie over the rings, where they add only the bus strip
below each plate. The switch takes 453 um2 of the 600 um2 share that must
also hold the four switch pairs (59 um2 and 142 um2 each for the UP pairs)
and the speed-up gate switches, so that share is exceeded too. The block
layout must win area back or take it from another part's share.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area with rings (um2)
     - Share (um2)
     - Share holds
   * - follower
     - 2,940
     - 1,300
     - follower and cascode bias
   * - fl_switch
     - 453
     - 600
     - switch pairs, gate switches and transmission gate

7. Layout
=========

The follower is shown below, from the built GDS. The P group with the
mirror and the source M6 is at the top, the bias group with the G7 resistor
and the sink row in the middle, and the input pair at the bottom. Each
group's MiM plate (outlined) covers its ring, and the internal nets run on
met1 trunks at the right.

.. image:: img/follower.png

The fast-lock resistor switch is shown below.

.. image:: img/fl_switch.png
