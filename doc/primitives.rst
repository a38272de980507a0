..
   primitives.rst : datasheet of the layout primitives

============================
fusedcells layout primitives
============================

1. Mirror arrays
================

The pump's current mirrors are two common-centroid arrays of cascoded unit
devices. A unit is one drain with two fingers on each side, drawn along the
diffusion as source, mirror gate, cascode gate, drain, cascode gate, mirror
gate, source. Neighbouring units share their source, which is the body net,
and the node between a mirror gate and its cascode gate is left without a
contact. The placer assigns the units to a grid by integer programming, so
that every device's centroid lies within a tenth of the unit pitch of the
grid centre on both axes, with as few same-device neighbours as possible.
Each row ends in a half-unit dummy at both sides, and grid cells that the
placer leaves free hold dummy units. Every dummy gate is tied to the body.
When the taps below and above the rows would leave diffusion more than
15 um from a tap (Magic's LU.2 and LU.3), a tap stripe is also drawn
between every two rows.

The first device of an array is its reference. By default it is a
low-voltage cascode reference: its drain is the mirror gate net, so the
reference mirror device sees the same drain voltage as the outputs. An
array may instead bring the reference's drain out on a port of its own,
for a reference whose gate is servoed from outside, as the pump does with
the P array. Mirror gates are joined by a poly bar below each row and
cascode gates by a poly bridge over each drain, and every unit has its own
gate contacts. The schematic holds one instance per finger with mult and m
of 1, so Monte Carlo on the schematic draws the same random set per finger
as on the extracted netlist.

Bias outputs are separate units on the same gate and cascode lines, outside
the common-centroid placement. They form a stripe of their own to the right
of the bottom row, with its own finger width and no dummies, since their
accuracy matters little. The stripe shares the bottom row's gate bar bus and
cascode buses, its body regions are strapped to the bottom tap, and each
bias output leaves on a met1 pin at the right side of the cell. A bias unit
carries its finger width over the array's times a unit's current.

The two pump arrays are given in the following table.

.. list-table::
   :header-rows: 1

   * - Array
     - Device
     - Finger W/L (um)
     - Cascode L (um)
     - Units
     - Bias units
     - Rows
     - Ports
   * - N
     - nfet_01v8
     - 3 / 5.3
     - 0.5
     - REF 1, FEED 5, DN 5, DNSU 15
     - BP 1, fingers of 3 um
     - 3
     - REF CAS CASSU FEED DN DNSU BP B
   * - P
     - pfet_01v8
     - 8 / 2.4
     - 0.5
     - REF 4, UP 4, UPSU 12
     - none
     - 2
     - REF RD CAS CASSU UP UPSU B

The N reference takes 10 uA and the P reference 50 uA, so a unit carries
10 uA in the N array and 12.5 uA in the P array. The P array carries no
bias units, because the pump's P gate line is moved by a servo and the
pump takes its P bias from a line of its own (block datasheet, section 5).
The speed-up devices DNSU and UPSU have their own cascode gate
net CASSU, which the pump switches to the rail to turn the speed-up leg
off. The body net B is also the source of every unit, and the array's tap
stripes tie it. The P array's reference drain is the port RD. The ports of
the reference, the cascode gates and the outputs are met1 trunks on the
left side of the array.

The unit sizes follow from the mirror_sigma row, which takes the worst
output of both arrays. The N array's single-unit reference carries its whole
spread into every output's ratio, so the spread of one N unit matters most.
At equal gate area and current the spread of a unit falls with the square
root of its W/L, since the transconductance per current does, so the N
unit is long and narrow. The P unit of 8/2.4 um keeps a low spread because the pump
no longer needs it to reach saturation at the top of the CPOUT range
(block datasheet, section 5). Exploratory schematic runs of both arrays
(not kept), 80 samples at tt each, gave a sigma of the worst output of 0.88%
with the earlier N unit of 4/4 um and the P unit of 8/2.4 um, and 0.76%
with the N unit of 3/5.3 um. The N array alone read 0.78% at 4/4 um, 0.59%
at 3/5.3 um and 0.52% at 4/6 um.

.. figure:: img/mirror_n_1x5x5x15b_w3l5p3c0p5_r3_s1.png

   ``mirror_n_1x5x5x15b_w3l5p3c0p5_r3_s1``, the N array, with its met1
   trunks on the left and the BP unit at the right of the bottom row.
   Rendered by doc/render.py from the built GDS.

.. figure:: img/mirror_p_4x4x12b_w8l2p4c0p5_r2_rd.png

   ``mirror_p_4x4x12b_w8l2p4c0p5_r2_rd``, the P array. Rendered by
   doc/render.py from the built GDS.

1.1 Measured figures
--------------------

.. include:: primitives_tables.rst

The systematic ratio error after extraction is 0.15% to 0.23%, all in the
same sense, and comes from the wiring. The N array's bias output BP reads
1.1% to 1.6% above its drawn ratio after extraction. The reference
drain is compared with the output drains by the mirror_drain bench with
every output at 0.9 V. In ``signoff sim signoff/primitives.toml
mirror_drain --schematic`` at commit d1230ff the N reference mirror drain
sat 0.42 mV to 0.53 mV below the output mirror drains over the three
corners, and the P reference mirror drain 1.4 mV to 3.8 mV below. The same
comparison can't be made after extraction, because the inner nodes of the
arrays are not named in the extracted netlist that ``signoff`` simulates.
The mirror bench prints instead the ratio error with every output at 0.9 V.
In ``signoff sim signoff/primitives.toml mirror --samples 0`` at commit
d1230ff it was 0.19% to 0.26% for the N outputs and -0.02% to 0.15% for
the P outputs.

1.2 Area
--------

The arrays take 2,546 um2 (N) and 1,781 um2 (P) from LVS in ``signoff run
signoff/primitives.toml`` at commit ee3b629. The N array's bias stripe
adds about 250 um2, because the stripe sits beside the bottom row only and
leaves the space beside the upper rows empty. The plan's shares are
3,300 um2 for the N group (the N array, the DN and DN_SU switch pairs and
the deep-n-well ring) and 2,200 um2 for the P group (architecture section
1.7), and section 4 gives the arrays in their rings. The P array lost its
bias stripe of about 490 um2 with the pump's P bias line and now leaves
room in its share for the UP switch pairs. The area row on the block
layout is the binding check.

2. Device rows
==============

A device row interdigitates two or more named devices in the order that a
pattern gives, one letter per unit. Each unit has an even number of fingers
that alternate source and drain and begin and end on a source. Neighbouring
units share a source region where their sources are the same net, and the
diffusion is broken otherwise. Each end of the row has a dummy finger whose
gate and far side are tied to the neighbouring source. A device's drain,
gate and source nets are D, G and S followed by its letter unless given, and
a device whose drain and source are given as one net is drawn as a shorted
device, which the transmission gate uses for its dummies. A body net other
than B is carried in the cell's name. The fingers on both
sides of each drain are joined by a poly bridge and contacted above the
diffusion, gate buses run above the row and source and drain buses below it,
and a tap stripe below the buses ties the body. Every port is a labelled met2
bus, and the body is the tap's met1.

The signed-off rows are given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Pattern
     - Fingers per unit
     - W/L (um)
     - Sources
   * - ``row_n_abba_f2_w2l0p5_sab``
     - nfet_01v8
     - ABBA
     - 2
     - 2 / 0.5
     - A and B share S
   * - ``row_p_abab_f2_w2l0p5``
     - pfet_01v8
     - ABAB
     - 2
     - 2 / 0.5
     - separate
   * - ``row_nlvt_ab_f4_w1l0p15``
     - nfet_01v8_lvt
     - AB
     - 4
     - 1 / 0.15
     - separate
   * - ``row_plvt_abccba_f2_w1l0p35_sab``
     - pfet_01v8_lvt
     - ABCCBA
     - 2
     - 1 / 0.35
     - A and B share S

3. Switch pairs and transmission gates
======================================

A switch pair is two devices of one kind on a common source S, which steer
the source's current to drain DA or drain DB. It is drawn as a device row
with the shared source, as ABBA when each switch has a multiple of four
fingers and as AB otherwise, so that both switches of an ABBA pair see the
same surroundings. Each end of the row has a shorted dummy finger. The ports
are DA, GA, S, DB, GB and the body B.

A transmission gate joins A and Z through an nfet_01v8_lvt gated by EN and a
pfet_01v8_lvt gated by ENB. Each of the two devices has a half-size dummy on
the A side and another on the Z side, whose source and drain both sit on
that node and whose gate takes the opposite enable. When the gate turns off,
each device pushes about half of its channel charge into each node, and the
dummies, which turn on at the same edge, take up that charge. The nfet row
and the pfet row are drawn side by side with the same finger width, so their
buses line up and are joined across the gap. The ports are A, Z, EN, ENB,
VDD (the pfet n-well) and VSS (the nfet body).

The signed-off sizes are given in the following table. The switch pairs are
drawn at the sizes of the pump's normal and speed-up legs (architecture
section 1.4), and the transmission gates at two sizes for the fast-lock
resistor switch and the gate switches.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Finger W/L (um)
     - Fingers
     - Pattern
   * - ``switch_plvt_f4_w4l0p35``
     - pfet_01v8_lvt
     - 4 / 0.35
     - 4 per switch
     - ABBA
   * - ``switch_plvt_f12_w4l0p35``
     - pfet_01v8_lvt
     - 4 / 0.35
     - 12 per switch
     - ABBA
   * - ``switch_nlvt_f4_w2l0p15``
     - nfet_01v8_lvt
     - 2 / 0.15
     - 4 per switch
     - ABBA
   * - ``switch_nlvt_f12_w2l0p15``
     - nfet_01v8_lvt
     - 2 / 0.15
     - 12 per switch
     - ABBA
   * - ``tgatelvt_n4p8_w2_ln0p15lp0p35``
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 2 / 0.15, 2 / 0.35
     - 4 n, 8 p, dummies 2 + 2 n and 4 + 4 p
     - XMMY, XXMMMMYY
   * - ``tgatelvt_n8p16_w2_ln0p15lp0p35``
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 2 / 0.15, 2 / 0.35
     - 8 n, 16 p, dummies 4 + 4 n and 8 + 8 p
     - XXMMMMYY, XXXXMMMMMMMMYYYY

.. figure:: img/tgatelvt_n4p8_w2_ln0p15lp0p35.png

   ``tgatelvt_n4p8_w2_ln0p15lp0p35``, nfet row on the left and pfet row in
   its n-well on the right. Rendered by doc/render.py from the built GDS.

3.1 Switch bench
----------------

The switch bench (benches/switch.sp) drives switch A of each pair, and each
transmission gate, with its gate at the on rail, and switch B off with DB at
the same voltage. The on-resistance is a 10 mV step centred on 0.5 V, 0.9 V
and 1.3 V over the current that it drives. The injected charge is the charge
that flows into DA (Z of a gate) while the switch turns off in 100 ps with
every terminal held at 0.9 V, and it is positive into the node. The gate
ramps are behavioural sources, because after a PWL breakpoint ngspice takes
a backward-Euler step and the integrated charge then moves with the time
step.

.. include:: switch_tables.rst

A single-polarity switch has a low on-resistance only over part of the
range. The nfet pairs are low at 0.5 V, and at 0.9 V except at ss, where the
8 um pair reads 5.5 kohm. The pfet pairs are low at 0.9 V and 1.3 V. In the
pump a steering switch carries the current of its leg rather than a small
signal, so its drop is taken from the pump benches. The transmission gates
stay under about 1 kohm over the whole range at every corner.

In ``signoff sim signoff/primitives.toml switch --schematic`` at commit
c4000bc the compensation dummies cancel the transmission gates' charge to
within 0.001 fC at every corner. After extraction, in the run of the table
above, the gates inject -0.96 fC to -1.15 fC (tg8) and -1.52 fC to -1.83 fC
(tg16), so the drawn wiring breaks part of the cancellation. That is within
the 3.5 fC exit share of the fast-lock transmission gate (architecture
section 1.3), whose cell is sized and measured with the slowed FL edges in
the block.

The bench's charge figure is compared with half the channel charge, W L Cox
(Vgs - Vth) / 2, on one nfet_01v8_lvt of 8/4 um with its body on its source
(Cox from the model's oxide thickness, Vth from the operating point). In
tests/test_switch_bench.py the bench reads 1.20 times the hand figure, which
passes the test's 30% bound. The same device with its body at ground reads
1.37 times the hand figure, because its overdrive is only 0.31 V and the
model's charge threshold lies below its Vth. That case fails the bound and
is listed in tests/misses.md.


4. Guard rings
==============

A tap ring is a closed tap annulus around a given hole, 0.41 um wide by
default, with licons along its centre line at a pitch of 0.34 um or more, a
closed li1 ring over them, mcons at 0.36 um or more and a closed met1 ring
0.32 um wide that carries the ring's net. The corners carry no licon,
because li1 over a corner licon would enclose it on its two outer sides
only. The p-tap ring (ptap_ring) has psdm over its tap. The n-tap ring
(ntap_ring) has nsdm, and its n-well fills the whole outline with 0.18 um
beyond the tap, so that PMOS placed in the hole share the well and the ring
ties it.

The deep-n-well ring (dnw_ring) isolates a p-well. From the inside out it is
a p-tap ring on the p-well's own net, a gap of 0.57 um, and an n-well ring
1.43 um wide with an n-tap ring in its middle on the ring's net. The deep
n-well lies under the whole ring, with the n-well ring 0.40 um beyond its
edge and the n-well hole 1.03 um inside it. These are the dimensions of the
planning probe that passed both DRC decks (architecture section 3). Every
n-well over the deep n-well joins the ring's net, so nothing that needs an
n-well on another net may be placed in the hole.

The ring generators take the hole's size, the ring width and the contact
pitch, and a ring placed around a cell leaves 0.51 um between the cell's
bounding box and the hole, so that the ring's implant keeps the 0.38 um
implant spacing to the cell's own tap implant. Each ring cell's name carries
the hole size, and the ring width and pitch where they differ from the
defaults. The ports are given in the following table.

.. list-table::
   :header-rows: 1

   * - Ring
     - Ports
     - Default nets
   * - ptap_ring
     - ring net
     - VSS
   * - ntap_ring
     - ring net
     - VDD
   * - dnw_ring
     - ring net (n-well and deep n-well), isolated p-well net
     - VDD, PW

A ring alone holds no device, so it can't pass LVS on its own. Each kind is
therefore signed off around a device row whose body is the ring's net, as
given in the following table. The row stays a placed cell inside the ring's
cell, and its pins are labelled again in the ring's cell. The row's pins on
the ring's net (its tap strip in met1 and any supply bus in met2) are run to
the ring's metal, because taps that share a well or the substrate are not
one net to LVS. The deep-n-well
case names the isolated p-well PW in the schematic as the body of its
devices and a port, and VDD as the port of the n-well.

.. list-table::
   :header-rows: 1

   * - Cell
     - Row inside
     - Ring
     - Ports
   * - ``row_n_abba_f2_w2l0p5_sab_bvss_ptap``
     - nfet_01v8, ABBA, 2 / 0.5
     - ptap_ring, VSS
     - DA GA S DB GB VSS
   * - ``row_p_abab_f2_w2l0p5_bvdd_ntap``
     - pfet_01v8, ABAB, 2 / 0.5
     - ntap_ring, VDD
     - DA GA SA DB GB SB VDD
   * - ``row_nlvt_ab_f4_w1l0p15_bpw_dnw``
     - nfet_01v8_lvt, AB, 1 / 0.15
     - dnw_ring, VDD and PW
     - DA GA SA DB GB SB PW VDD

.. figure:: img/row_nlvt_ab_f4_w1l0p15_bpw_dnw.png

   ``row_nlvt_ab_f4_w1l0p15_bpw_dnw``: the row in its p-tap ring on PW,
   inside the n-well ring on VDD over the deep n-well. Rendered by
   doc/render.py from the built GDS.

A ring adds 1.05 um per side (ptap), 1.10 um per side (ntap) or 2.92 um per
side (dnw) to the cell it surrounds.

.. include:: ring_tables.rst

The shares hold the switch pairs as well. The 0.51 um clearance is set by the
implant spacing at edges where the cell's outermost layer is a tap implant.
The P array's top, bottom and right edges are n-well, which the n-tap ring's
well joins, so a ring drawn closer on those sides is where the block layout
can take back area.

4.1 Ring rule check
-------------------

The ring rule check reads a GDS and the names of its analog sub-blocks, each
with the ring kind that it is assigned, and finds every placement of each
named cell, the top cell included. A ring is closed when its tap shapes of
one implant merge into one polygon with a hole, and rings are taken from the
whole top cell, so a ring drawn around a placed cell counts. The rule holds
for every MOS gate (poly over diffusion) of a placement, as follows.

* The innermost closed ring around the gate is a p-tap ring for an NMOS gate
  and an n-tap ring for a PMOS gate (one inside n-well). A ring of the right
  kind further out does not make up for a wrong one nearer the gate, and a
  gate that touches a ring fails.
* An NMOS gate over deep n-well has the deep n-well under its whole p-tap
  ring, and the next closed ring around that p-tap ring is an n-tap ring on
  the n-well that covers the whole edge of the deep n-well.
* A cell assigned a deep-n-well ring has deep n-well under every gate, and
  a cell assigned tap rings has none under any gate.

The last rule is needed because a deep-n-well ring whose deep n-well is
deleted still passes DRC and LVS, since its isolated p-well is then tied to
VSS through the substrate. The kinds are ptap, ntap, taps (both tap rings)
and dnw, and the library's cell list gives them: each ringed row takes the
kind of its ring, and the level shifter, the follower and the fast-lock
switch take taps.

The check prints one line for each gate that breaks the rule, with the
placement, the gate's box and what is wrong, one line for each failing
placement with its count, and a last line with the verdict. The faults that
it names are given in the following table.

.. list-table::
   :header-rows: 1

   * - Line ends with
     - Fault
   * - is not inside a closed p-tap ring
     - no closed ring of any kind around the gate
   * - touches a closed p-tap ring
     - the gate touches a ring
   * - has a closed n-tap ring innermost, where a p-tap ring is needed
     - the innermost ring is of the wrong kind
   * - lies over deep n-well that does not cover its whole p-tap ring
     - the deep n-well ends short of the p-tap ring
   * - lies over deep n-well, but no closed n-tap ring surrounds its p-tap ring
     - the n-tap ring is open, has lost its implant on a side, or is missing
   * - lies over deep n-well, but its n-tap ring is not on an n-well over the whole deep n-well edge
     - the n-well ring is open or lies off the deep n-well's edge
   * - has no deep n-well under it, although its cell is assigned a deep-n-well ring
     - the deep n-well is missing
   * - lies over deep n-well, although its cell is assigned tap rings
     - a cell with tap rings sits over deep n-well

The check exits 0 when every gate passes, 1 when a gate breaks the rule and
2 when it can't run (a missing or unreadable GDS, a named cell that is not in
it, a named cell with no gate, an unknown ring kind, a cell left without a
kind that the library does not list, or no cell named).

.. code-block:: text

   python -m fusedcells.checks.ring build/gds/CELL.gds CELL[=KIND] [CELL[=KIND] ...]
   make ring-check

``make ring-check`` runs the check on every built cell that holds its own
rings, and CI runs it before sign-off. The bare primitives (arrays, rows,
switch pairs and transmission gates) have no ring of their own and fail the
check alone. They are checked inside the sub-block that rings them. The
cases in tests/test_ring_check.py draw their layouts at test time from
tests/cases, with a case just past each rule (a slot of one grid step in the
n-tap ring or in the n-well ring, a deep n-well one grid step short of the
p-tap ring against one that ends exactly at its edge).

4.2 Ring rule in sign-off
-------------------------

Each configuration runs the check as the command bench ring, which prints
ring_ok (1 when every gate of every ringed cell of the configuration keeps
the rule, 0 otherwise). The project row ring_rule (min 1) holds it in both
configurations. The bench names its cells, reads their extracted netlist and
refuses to give a figure (exit 2) when the gates that the check finds in a
cell's layout are not as many as the transistors extracted from it, or when
a ringed cell of the configuration is missing from the netlist, so that no
device escapes the rule. The faults that the row must catch are given in the
following table. Each is a patch to a generator, and the views are built
again from it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Configuration
     - Patch
   * - ring_deleted_dnw
     - primitives
     - the deep-n-well ring drawn without its n-tap ring, its p-tap ring,
       n-well and deep n-well kept
   * - ring_deleted
     - fastlock_cp
     - the follower's input pair group drawn without its p-tap ring

The figures below come from CI on a clean clone at commit 5159d7a
(``signoff run signoff/primitives.toml`` and
``signoff run signoff/fastlock_cp.toml``, build/signoff/primitives/report.json
and build/signoff/fastlock_cp/report.json). ring_rule read 1 at tt, ss and ff
in both configurations. The check found 10 gates in each ringed row, 52 in
the level shifter, 36 in the fast-lock switch and 74 in the follower, each
equal to the transistors extracted from that cell. Under ring_deleted_dnw
all 10 gates of the deep-n-well row had no closed n-tap ring around their
p-tap ring, and under ring_deleted the 12 gates of the follower's input pair
were inside no closed ring, so ring_rule read 0 under both faults and both
were caught.

The ring rule's cost was measured by CI on 2 cores at commit 5253739
against commit 893caac, the last before it, on the same machine. The
whole job took 1,649 s against 1,390 s. A ring bench run takes about 3.5 s,
most of it in reading the library, and runs once per corner. The fault
ring_deleted_dnw added 35 s to the primitives stage. The fault ring_deleted
took 38 s, but sign-off gives each fault of a configuration an equal share
of the cores, so the shifter fault beside it ran on one core and the faults
of fastlock_cp took 478 s against 250 s.

5. MiM capacitors
=================

A MiM capacitor (mim) is the kit's sky130_fd_pr__cap_mim_m3_1, a capm plate
over a met3 bottom plate with a via3 array up to a met4 top plate. The
capm plate is w by l um, between 1 um (capm.1) and 30 um a side, which is
the largest that the kit's own device generator draws. The top plate comes
down past the capm to a met3 island 1.4 um from it (capm.11) and from there
through via2 to a met2 bus. The bottom plate has its own via2 row to a
second met2 bus. Both buses run the full width of the cell along its lower
edge, so a parent can extend them sideways. Nothing is drawn below met2,
so a capacitor can be placed over device rows. Its capm must then cover
whole rings, because the kit's rule capm.10 keeps a capm edge from crossing
a well, a diffusion, poly, li1 or met1, and the decks that ``signoff`` runs
do not check that rule.

The cell's name carries the plate (mim_w16l16). A parent that names the
plates after its own nets gets a cell named after them as well
(mim_w29p05l29p3_n1_dmp). The bottom plate carries about 3 fF to 6 fF to the
substrate at these sizes, so it goes on the node that minds it least.

The bench mim measures the plate capacitance from the AC current at 1 MHz
with the bottom plate held, and the bottom plate's own capacitance with
both plates driven together. Their rows are stretch rows. The kit's model
is 2.0 fF/um2 over the plate grown by 0.15 um plus 0.19 fF/um of
perimeter, and the extracted cells read about 5% above it, because Magic
also counts the met4 over the met3 where the capm shields it.

6. Sign-off
===========

``signoff/primitives.toml`` holds the two pump arrays, a plain two-device
mirror without cascodes, the four device rows, the four switch pairs, the
two transmission gates, the three rows in rings and two MiM capacitors.
Each cell passes DRC in
both decks, LVS, extraction with wire resistance and the LEF check, and the
committed netlists and LEF are held equal to the rebuilt ones. The rows
mirror_ratio and mirror_sigma are measured on the extracted arrays, and the
switch rows on the extracted switch pairs and transmission gates. Antenna
rules are not run by ``signoff`` for these cells, and density rules run only
on finished tiles.
