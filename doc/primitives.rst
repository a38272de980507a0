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

The first device of an array is its reference. It is a low-voltage cascode
reference: its drain is the mirror gate net, so the reference mirror device
sees the same drain voltage as the outputs. Mirror gates are joined by a poly
bar below each row and cascode gates by a poly bridge over each drain, and
every unit has its own gate contacts. The schematic holds one instance per
finger with mult and m of 1, so Monte Carlo on the schematic draws the same
random set per finger as on the extracted netlist.

The two pump arrays are given in the following table.

.. list-table::
   :header-rows: 1

   * - Array
     - Device
     - Finger W/L (um)
     - Cascode L (um)
     - Units
     - Rows
     - Ports
   * - N
     - nfet_01v8
     - 4 / 4
     - 0.5
     - REF 1, FEED 5, DN 5, DNSU 15
     - 3
     - REF CAS CASSU FEED DN DNSU B
   * - P
     - pfet_01v8
     - 8 / 2.4
     - 0.5
     - REF 4, UP 4, UPSU 12
     - 2
     - REF CAS CASSU UP UPSU B

The N reference takes 10 uA and the P reference 50 uA, so a unit carries
10 uA in the N array and 12.5 uA in the P array. The speed-up devices DNSU
and UPSU have their own cascode gate net CASSU, which the pump switches to
the rail to turn the speed-up leg off. The body net B is also the source of
every unit, and the array's tap stripes tie it. The ports are met1 trunks on
the left side of the array.

The unit sizes follow from the mirror_sigma row. The N array's single-unit
reference carries its whole spread into every output's ratio, so the spread
of one unit sets that row. At equal area a longer gate lowers the spread,
because the device runs at a lower transconductance efficiency, and both
units are therefore longer and larger than the plan's unit of about 25 um2
at L of 0.8 um. The sizes were chosen from schematic runs of the mirror bench
at several unit sizes. The runs of other sizes were exploratory and are not
kept. At the chosen sizes, ``signoff sim signoff/primitives.toml mirror
--schematic`` at commit 0d92731 gave a sigma of 0.87% for the worst of both
arrays, 0.72% for the N array alone and 0.66% for the P array alone.

1.1 Measured figures
--------------------

.. include:: primitives_tables.rst

The systematic ratio error after extraction is 0.15% to 0.21%, all in the
same sense, and comes from the wiring. The reference drain is compared with
the output drains by the mirror_drain bench with every output at 0.9 V. In
``signoff sim signoff/primitives.toml mirror_drain --schematic`` at commit
0d92731 the N reference mirror drain sat 0.94 mV to 1.00 mV below the output
mirror drains over the three corners, and the P reference mirror drain 1.6 mV
to 3.5 mV below. The same comparison can't be made after extraction, because
the inner nodes of the N array are not named in the extracted netlist that
``signoff`` simulates (netgen matched that array with 15 symmetries). The
mirror bench prints instead the ratio error with every output at 0.9 V. In
``signoff sim signoff/primitives.toml mirror --samples 0`` at commit 0d92731
it was 0.27% to 0.28% for the N outputs and -0.02% to 0.15% for the P
outputs.

Note that the P reference node, which the N array's FEED output drives in the
pump, sits at 0.42 V at ss in the same run. The FEED output's mirror and
cascode must fit under that voltage, which the pump benches will check.

1.2 Area budget
---------------

The plan's block budget of 8,000 um2 gives the P array with its ring
1,700 um2 and the N array in its deep-n-well ring 2,300 um2. The drawn P
array already takes 1,768 um2 without its ring, and the N array 2,153 um2.
The rings are not drawn yet. An estimate of about 3 um per side for the
deep-n-well ring and 1.5 um per side for the n-tap ring, taken from the ring
dimensions of the planning probes, puts the arrays with rings near 2,940 um2
and 2,080 um2, about 1,000 um2 over their share. The 8,000 um2 budget
therefore does not close with these units, and the block would come to about
9,000 um2, still under the area row of 10,000 um2. The gate density is 0.43
in the N array and 0.52 in the P array, against the plan's 0.45. The area row
on the block layout is the binding check.

2. Device rows
==============

A device row interdigitates two or more named devices in the order that a
pattern gives, one letter per unit. Each unit has an even number of fingers
that alternate source and drain and begin and end on a source. Neighbouring
units share a source region where their sources are the same net, and the
diffusion is broken otherwise. Each end of the row has a dummy finger whose
gate and far side are tied to the neighbouring source. The fingers on both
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

3. Sign-off
===========

``signoff/primitives.toml`` holds the two pump arrays, a plain two-device
mirror without cascodes and the four device rows. Each cell passes DRC in
both decks, LVS, extraction with wire resistance and the LEF check, and the
committed netlists and LEF are held equal to the rebuilt ones. The rows
mirror_ratio and mirror_sigma are measured on the extracted arrays. Antenna
rules are not run by ``signoff`` for these cells, and density rules run only
on finished tiles.
