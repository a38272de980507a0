..
   level_shifter.rst : datasheet of the 0.9 V to 1.8 V level shifter

=========================================
fusedcells level shifter (0.9 V to 1.8 V)
=========================================

1. Design
=========

The level shifter takes UP, DN or FL from the 0.9 V logic domain (VDDL) to
the 1.8 V domain (VDD) of the pump's switch gates. It is a differential
cascode voltage switch. An inverter on VDDL makes INB from IN, and IN and
INB drive an nfet_01v8_lvt pair whose drains X and Y are held by weak
cross-coupled pfet_01v8 loads. Node Y follows IN. Both outputs are taken
from Y alone through an inverter chain, Y to Y1 to Y2, with OUT driven from
Y1 and OUTB from Y2. A pulse too short to flip the latch therefore moves
neither output, and both switches of a pair never conduct together. OUTB
switches one inverter later than OUT.

The VDDL inverter's pfet_01v8_lvt sits in its own n-well tied to VDDL,
because an n-well on VDD would put its body 0.8 V above its source and cut
its drive at ss and -40 C. The input pair is low-threshold so that it wins
against the loads with VDDL at 0.8 V at ss and -40 C. One generator with
one size serves all three shifters of the pump.

The devices are given in the following table. Each row of the layout is a
device row of the library, so every device is drawn as two-finger units.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Fingers x W/L (um)
     - Gate, drain, source
   * - VDDL inverter pfet
     - pfet_01v8_lvt
     - 4 x 2 / 0.35
     - IN, INB, VDDL
   * - VDDL inverter nfet
     - nfet_01v8_lvt
     - 4 x 0.5 / 0.15
     - IN, INB, VSS
   * - Input pair, each
     - nfet_01v8_lvt
     - 2 x 4 / 0.15
     - IN, X, VSS and INB, Y, VSS
   * - Loads, each
     - pfet_01v8
     - 2 x 0.42 / 0.15
     - Y, X, VDD and X, Y, VDD
   * - First and second inverter, each
     - nfet_01v8 and pfet_01v8
     - 2 x 1 / 0.15 and 2 x 2 / 0.15
     - Y to Y1, Y1 to Y2
   * - Output drivers, each
     - nfet_01v8 and pfet_01v8
     - 4 x 1 / 0.15 and 4 x 2 / 0.15
     - Y1 to OUT, Y2 to OUTB

The input pair has about 10 times the W/L of a load, so it wins with
VDDL at 0.8 V at ss and -40 C. The loads still pull the latch node up, and
that pull-up against the wiring of X and Y sets the rising delay and the
shortest pulse. Three findings from runs of the extracted cell during
design set the sizes. Narrow lvt fingers lose drive (at ss, -40 C and
0.8 V an nfet_01v8_lvt finger of 1 um gives about 13 uA/um and one of 4 um
about 23 uA/um), so the pair and the VDDL pfet use wide fingers. The wiring
of X, Y and the chain nets adds 10 fF to 18 fF each, so the chain is twice
the size that the schematic alone would need. Loads of L 0.25 um gave about
the same delay as L 0.15 um but a shortest pulse of 1.23 ns against
0.87 ns, so the loads are short and narrow rather than long. Those runs
were exploratory and are not kept.

2. Ports
========

The ports are given in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IN
     - input
     - logic input on VDDL
   * - OUT
     - output
     - follows IN, on VDD
   * - OUTB
     - output
     - complement of OUT, one inverter later
   * - VDD
     - supply
     - 1.8 V, the latch, the output chain and their n-well
   * - VDDL
     - supply
     - 0.9 V, the input inverter's pfet and its own n-well
   * - VSS
     - ground
     - every nfet and the p-tap ring

3. Layout
=========

The cell stacks three guard rings. The VDDL inverter's pfet is at the bottom
in an n-tap ring to VDDL, every nfet is in the middle in one p-tap ring to
VSS, and the latch loads and the output chain's pfets are at the top in an
n-tap ring to VDD. The two n-wells are thus kept apart by the nfet ring, far
more than the 1.27 um well spacing. Inside each ring the rows' supply buses
and tap strips run to the ring's metal. The internal nets run right out of
the rings on met2 to one met1 trunk per net, and IN, OUT and OUTB are pinned
on their trunks. ``make ring-check`` passes on the cell.

.. figure:: img/level_shifter.png

   ``level_shifter``: VDDL ring at the bottom, nfet ring in the middle, VDD
   ring at the top, and the trunks on the right. Rendered by doc/render.py
   from the built GDS.

4. Measured figures
===================

The shifter rows run the shifter bench (benches/shifter.sp) on the
extracted cell, never on the whole block. The input is a VDDL-level source
with 50 ps edges at 40 MHz, and each output drives the gates that it drives
in the pump, modelled as one 16 um and one 48 um UP switch pair (OUT on GA,
OUTB on GB). The delay is the worst of both edges and both outputs, from IN
at VDDL/2 to the output at VDD/2. The shortest pulse is found by bisection
to 20 ps, and a pulse takes the outputs rail to rail when OUT passes 90% of
VDD and OUTB 10%, and both return. The project rows shifter_reset_pulse and
shifter_reset_pulse_mc hold the 1.5 ns PFD reset pulse through at every
corner and on the 40 samples of the yield row's conditions.

The bench prints the figures in the following table. A delay or skew of
1000 ns stands for an output that does not cross.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - delay_ns
     - worst delay of both input edges and both outputs in the last of
       three cycles at 40 MHz
   * - pass
     - 1 where delay_ns is 3 or less
   * - skew_ns
     - OUTB crossing less OUT crossing, at the input edge where it is
       larger in size
   * - min_pulse_ns
     - shortest input pulse, VDDL/2 to VDDL/2, that takes both outputs rail
       to rail, 0.25 where a 250 ps pulse does and 1000 where a 3 ns pulse
       does not
   * - reset_pulse_ok
     - 1 where a 1.5 ns pulse with 50 ps edges takes both outputs rail to
       rail
   * - reset_slow_ok
     - the same with single-pole edges of 0.5 ns, 10% to 90%, and the
       width still taken at VDDL/2
   * - cin_ff
     - charge into IN from the start of its rising edge to the start of its
       falling edge in the last cycle, over VDDL
   * - static_na
     - VDD plus VDDL supply current, the worse of IN low and IN high
   * - works
     - 1 where both outputs sit at their rails in the 2 ns that end 0.5 ns
       before each input edge of the three cycles, and at the end of the
       third

.. include:: level_shifter_tables.rst

The yield row holds with every sample passing at both temperatures. The
shortest pulse at ss with VDDL at 0.8 V is well under the 1.5 ns reset
width, so the reset pulse reaches the switch gates on every sample.

The static current misses its stretch target of 100 nA at 100 C, a row
that gates nothing. An operating-point run of the schematic at ff and
100 C with IN high put 2.4 uA on VDDL and 0.97 uA on VDD. With every lvt
device swapped for its standard-threshold kind the VDDL current fell to
5 nA and the VDD current stayed at 0.95 uA, so the VDDL share is the
leakage of the VDDL inverter's lvt pfet and the VDD share that of the
standard devices of the latch and the output chain. That run is not kept.
A smaller or longer VDDL pfet would cut the larger share at the cost of the
falling delay, which the binding yield row needs more.

The fault shifter_std_vt (tests/faults/shifter_std_vt.patch) draws the input
pair in nfet_01v8. The fault run rebuilds the views and must fail
shifter_yield, and in the run above it did, with no sample passing at
-40 C.

Input drive
-----------

The input pair needs IN close to VDDL at ss and -40 C, so the edge rate of
the driver counts as well as the pulse width. The bench therefore repeats
the reset pulse with both edges shaped by one pole whose 10% to 90% time is
0.5 ns, the width still 1.5 ns at VDDL/2. The rows shifter_reset_slow, at
every corner at -40 C and 100 C, and shifter_reset_slow_mc, on the 40
samples of the yield row's conditions, hold that this pulse takes both
outputs rail to rail. UP_L, DN_L and FL_L must therefore be driven with
edges of 0.5 ns or faster, 10% to 90%. A single pole is used rather than a
linear ramp because its slow tail near VDDL is what a real driver gives
and what the input pair is sensitive to. In scratch runs at ss, -40 C and
VDDL 0.8 V a linear ramp passed up to 0.9 ns and one pole up to 0.7 ns.

The slowest single-pole edge that passes was found by runs of the bench in
50 ps steps (``signoff sim signoff/fastlock_cp.toml shifter`` with
``--at slow_edge=0.5n,0.55n,...,0.8n``, nominal devices, and with 40
samples at ss for 0.55 ns and 0.6 ns, at commit a74a455). The bench takes
edges up to 0.82 ns, since the pulse must reach VDDL within 2%. The results
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Condition
     - Slowest edge that passes (ns)
   * - tt
     - -40 C, 27 C and 100 C
     - 0.8, the longest run
   * - ss
     - 100 C, VDDL 0.81 V and 0.8 V
     - 0.8, the longest run
   * - ss
     - -40 C, VDDL 0.81 V
     - 0.75
   * - ss
     - -40 C, VDDL 0.8 V
     - 0.7
   * - ss
     - -40 C, VDDL 0.8 V, 40 samples
     - 0.55, with one sample lost at 0.6 ns
   * - ff
     - -40 C and 100 C
     - 0.8, the longest run

The stated 0.5 ns keeps 50 ps below the slowest edge that every sample
passes. Slower edges lose the reset pulse at ss and -40 C.

The 1.5 ns is the width at the pin. A driver whose rise is slower than its
fall narrows the PFD's pulse before it reaches IN. In runs with IN driven
from an inverter on VDDL of pfet_01v8_lvt 4/0.35 um and nfet_01v8_lvt
2.6/0.15 um (the widths of an inv_4) whose own input was low for 1.5 ns, at
ss, -40 C and VDDL 0.81 V with the extracted cell and the bench's loads, IN
rose in 0.86 ns and fell in 0.53 ns, the pulse was 1.32 ns wide at VDDL/2,
and neither output moved. That drive fails. An inverter of an inv_6's
widths (0.59 ns rise, 1.33 ns at the pin) failed as well, and those of an
inv_8's (0.45 ns, 1.36 ns) and an inv_12's (0.32 ns, 1.39 ns) passed. The
results were the same at VDDL 0.8 V, and at ss and 100 C all four drives
passed. These runs were made with scratch decks and are not kept.

The stretch row shifter_input_capacitance prints the input capacitance
cin_ff. It lies between 37 fF (ss, -40 C) and
50 fF (ff, 100 C), and between 36 fF and 43 fF over the 40 samples at
VDDL 0.8 V in the sweep above. The gate area on IN (the VDDL inverter's
pfet of 2.8 um2 and nfet of 0.3 um2, and one input transistor of 1.2 um2)
gives 36 fF at 8.3 fF/um2, before overlap and wiring. A scratch run at ss,
-40 C and VDDL 0.8 V with a 5 ps time step read 1.1% more than the bench's
100 ps step.
