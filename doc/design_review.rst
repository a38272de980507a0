..
   design_review.rst : faults found in the plan and what covers them

=============================
Design review of the plan
=============================

1. Findings
===========

The plan of the fast-lock charge pump was read for faults in ordinary
operation, in limits and mode changes, and in budgets. Each finding below
gives the failing case, its severity, the fix taken into the design and the
test or run that covers it. A finding whose test is not in place yet says at
which build step it will be added, and stays on signoff/pending until then.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - At ss, 100 C and VDDL 0.81 V a level shifter with 1.25 ns of delay
       passes no pulse shorter than about 1 ns, so a 200 ps PFD reset
       pulse gives a dead zone and fast lock never settles. With the two
       switch-gate polarities taken from both sides of the latch, a short
       pulse turns on both DN switches at once.
     - high
     - The bench PFD reset delay is 1.5 ns, which is also a requirement on
       the later PFD. Both gate polarities come from one regenerated node
       through an inverter chain. The shifter bench prints min_pulse_ns.
     - In part: the level shifter takes both outputs from one latch node
       (tests/test_level_shifter.py), and the shifter bench prints
       min_pulse_ns and reset_pulse_ok on the extracted shifter cell. The
       project rows shifter_reset_pulse and shifter_reset_pulse_mc hold a
       1.5 ns pulse through at every corner and on 40 samples at ss,
       VDDL 0.8 V, -40 C and 100 C, and shifter_reset_slow and
       shifter_reset_slow_mc hold it with the 0.5 ns input edges of the
       block datasheet, section 2. Not yet (build steps 4 and 5): a pump
       sweep of charge per cycle against UP/DN skew, and the shifter's delay
       in the extracted block against the cell's figure.
   * - DR2
     - The VCO sits 100 MHz from the analyzer centre at the step, which is
       the sampling rate, so a VCO stuck at 3.9 GHz reads as settled. The
       last stretch inside the window before exit was also taken as the
       settling time of a record that later left the window.
     - high
     - Settling is the last entry after which the error stays inside the
       window to the end of the usable record. The record is extended
       backwards by the filter span. The VCO frequency from the control
       voltage is passed beside I and Q and must agree within a tenth of
       the window.
     - Not yet (build step 6): analyzer cases with constant 3.9 GHz and
       4.1 GHz records, a record that walks away to 4.1 GHz, and a record
       that enters and leaves the window.
   * - DR3
     - DMP held at mid-rail loses about 36 fC per cycle at ss, and the
       uncompensated transmission gate puts about 105 ppm on the VCO at
       turn-off, so the exit throws the loop out of the 10 ppm window.
     - high
     - Settling is counted through the exit. DMP follows CPOUT through a
       unity-gain follower, the transmission gate is charge compensated
       and FL edges are slowed. Records run at least 10 us past the exit.
     - In part. The follower and the compensated fast-lock switch are
       signed off as cells of the block with their rows (follower_offset,
       follower_offset_mc, follower_offset_wide, follower_excursion,
       follower_phase_margin, flswitch_ron and flswitch_q_exit). Not yet
       (build steps 4 and 7): the settle bench on the extracted block at
       every corner, an analyzer case with a 23 ppm step after the exit,
       and charge per pulse against I times t at CPOUT 0.65 V and 1.15 V.
       Findings R5.1 to R5.3 below add to this one.
   * - DR4
     - The planned runs take about 81 minutes on 2 cores, over the
       60 minute CI budget.
     - high
     - Mismatch rows take the worst of one DC sweep inside the bench,
       settle records are kept short, and CI prints the time of each stage.
     - In place: CI prints each stage's time. Not yet (build step 5): the
       cost per time point of the extracted block and
       ``taskset -c 0,1 make test`` timed against 45 minutes.
   * - DR5
     - 40 um2 units need about 6,500 um2 for the arrays alone, so the block
       takes about 10,300 um2 against 10,000 um2.
     - high
     - Smaller units, mirror L of 0.8 um or more, and a budget of
       8,000 um2 confirmed from the first drawn arrays.
     - In part: the drawn arrays are measured in the primitives datasheet,
       which finds that the 8,000 um2 budget does not close with the units
       that meet mirror_sigma. The arrays the block uses take 2,546 um2 (N)
       and 1,781 um2 (P) (DR23). Not yet (build step
       5): the area row on the block layout.
   * - DR6
     - Every n-well over the deep n-well joins its net, so a VDDL inverter
       placed there has its body 0.8 V above its source and loses two
       thirds of its drive at ss and -40 C. The first ring rule also
       failed the shifters' PMOS and gave some sub-blocks no ring.
     - medium
     - The deep-n-well ring holds only the N array and the DN switch pair.
       The shifters get p-tap and n-tap rings with the VDDL PMOS in their
       own n-well. The ring rule is stated per gate.
     - In part: the ring rule check and its cases in
       tests/test_ring_check.py (PMOS in an n-tap ring passes, PMOS in a
       p-tap ring fails, NMOS in a deep-n-well ring passes, a ring with a
       gap of one contact pitch fails, and the deep-n-well cases of DR19
       and DR24), the row ring_rule in both configurations, and LVS of the
       body nets of a row in each kind of ring, the isolated p-well
       included. The level shifter sits in its three rings with the VDDL
       pfet in its own n-well, passes the ring rule and LVS with VDDL as
       its own net, and shifter_yield runs on the extracted shifter cell.
       Not yet (build step 5): the clean block through the ring check.
   * - DR7
     - A comb that sums instead of averaging reads 40 times the frequency,
       and time stamps without the comb's half-sample term bias both
       settling times by 0.2 us.
     - medium
     - The comb averages, each frequency sample is stamped at the middle of
       its two phase samples, and the analyzer's own error on the linear
       loop is reported.
     - Not yet (build step 6): the synthetic exponential case within 50 ns,
       a 1 MHz offset that reads 1.00 MHz, and the scipy comparison.
   * - DR8
     - Diode-connected references sit at 0.55 V to 1.17 V of drain voltage
       against about 0.2 V at the outputs, which puts UP at 43.8 uA and the
       mismatch at 5.2% at ff.
     - high
     - Each reference is a low-voltage cascode reference whose gate ties to
       the top of its own cascode, and the feed is cascoded like the
       outputs.
     - In part: the N reference is a low-voltage cascode reference, and
       the P reference is servoed with its drain at CPOUT through a copy
       of the UP switch (DR26). The mirror_drain bench prints the reference
       mirror drain less the output mirror drains with the outputs at
       0.9 V, on the schematic, and the mirror bench prints the ratio error
       at 0.9 V after extraction. The pump rows run in CI on the block's
       schematic. At ff, in ``signoff run signoff/fastlock_cp.toml`` at
       commit d1230ff, UP is 49.97 uA, DN 50.00 uA and the worst mismatch
       -0.07% on nominal devices, and the mismatch over 20 samples lies
       from -2.46% to 1.36%. Not yet (build step 5): these rows on the
       extracted block.
   * - DR9
     - Divider edges placed only to the time step move the settling ratio
       from 0.517 to 0.683 with the maximum step, and a hard step of the
       divide ratio stops the run.
     - high
     - A PULSE reference, an event-driven d_osc divider fed with f_vco/N, a
       200 ps maximum step and a divide ratio that ramps over 2 ns. Planning
       runs then found that d_osc samples its control input rather than
       integrating it, so the transistor-level settle deck and its divider
       are replaced by the fix of DR13.
     - Not yet (build step 6): the test named under DR13, in which the
       model with an ideal pump must match scipy within 0.05 us.

2. Second review
================

A second reading of the plan and the specification found the three cases
below. Each was checked by calculation against the plan, since none of the
parts it concerns is built yet. All three hold for the plan as written, so
each rule is carried into the part it concerns and kept on signoff/pending
under finding DR3 until that part is built.

The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Rule carried into the design
     - Test or run
   * - R5.1
     - The settle bench runs nominal devices only. A sample with 0% normal
       mismatch and a 4% fast-lock mismatch passes every current row, yet
       its static phase offset moves by 1.5 ns times 4%, or 60 ps, at the
       exit. At about 1.7 ppm per ps that is near 100 ppm, and the return
       to 10 ppm takes about 1.1 us, which puts the ratio near 0.67.
     - The settling ratio of 0.65 must also hold on mismatch samples, among
       them those with the largest difference between mismatch_fl and
       mismatch near 1.15 V. The difference between the two is budgeted
       when the normal and speed-up legs are sized.
     - Not yet (build step 7): a project row of the settle bench on
       mismatch samples, against the same limit. The pump schematic puts
       the largest mode difference at 1.15 V on samples 18 and 5, up to
       -1.08% at ff (``signoff run signoff/fastlock_cp.toml`` at commit
       5a6acf0).
   * - R5.2
     - FL_L has no timing against the PFD pulses. A timer that drops FL_L
       just after a reference edge switches the speed-up cascodes while
       both UP and DN are steered to CPOUT, and a 0.5 ns skew between the
       N and P legs puts 75 fC on the filter against a 10 fC budget.
     - FL_L changes only in a window in mid-cycle, clear of the UP and DN
       pulses after the shifter delay and the slowed FL edges, so that
       both speed-up legs are steered to DMP when they turn off. The later
       fast-lock timer must keep to this window.
     - Not yet (build step 7): the settle bench with the exit at both ends
       of the window.
   * - R5.3
     - Charge sharing between DMP and CPOUT scales with their difference.
       The plan's 20 mV follower limit loses about 2 fC per cycle, and the
       balancing phase offset changes fourfold when the pump current drops
       at exit, which is about 50 ppm at the VCO and about 1 us outside the
       window.
     - The follower holds DMP within 4 mV of CPOUT at the settled voltage,
       random offset included, and the net charge per cycle is budgeted at
       0.4 fC. Both are checked on the pump schematic before layout.
     - In part. follower_offset holds DMP - CPOUT within 4 mV from 0.6 V
       to 1.2 V at every corner on the extracted follower, and
       follower_offset_mc on 20 samples at tt, ss and ff. Not yet (build
       step 4): the net charge per cycle on the pump schematic.

3. Review of the plan change after the first arrays
===================================================

A reading of the plan as changed after the first arrays were drawn gave
DR10 to DR12 below, and planning runs gave DR13. The locked pending list
has rows for DR1 to DR9 only, so a finding from DR10 on that is not yet
covered stays open through the pending rows of the specification rows and
parts that its test names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR10
     - With the drawn arrays, one 32 um UP switch shared by both legs drops
       about 0.087 V at 200 uA and ss, against 0.06 V in the headroom
       table. The UP cascode leaves saturation and the fast-lock mismatch
       at 1.3 V is -4.5% on nominal devices. With a spread of 0.42% to
       0.55%, a sample then stays within 5% with a probability of only
       0.82 to 0.88. The plan kept the fast-lock mismatch as a stretch
       row, although the specification's mismatch row names no mode.
     - high
     - Each speed-up leg has its own switch pair (the plan, section 1.3),
       so the normal switch carries 50 uA and the speed-up switch 150 uA.
       The pump is sized for 3.5% or less at ss on nominal devices in both
       modes. The fast-lock mismatch is a binding row, and the mismatch and
       ratio Monte Carlo rows run at all three corners.
     - In part. With separate speed-up switch pairs and P fingers of
       1.6 um, ``signoff run signoff/fastlock_cp.toml`` at commit 5a6acf0
       reads a worst mismatch at ss of -2.18% in both modes on nominal
       devices, and -4.35% (normal) and -3.71% (fast lock) over 20
       samples, on the schematic in CI. In an exploratory operating point
       (not kept) the N FEED cascode had 0.18 V of drain voltage at ss
       against 0.10 V for saturation. Not yet (build step 5): mismatch_fl
       and mismatch_fl_mc on the extracted block.
   * - DR11
     - With shared switch pairs the two source nodes carry 16 P and 20 N
       cascode drains, and with the switches and the wiring they reach
       about 250 fF, against the 100 fF assumed. The 4 mV limit then gives
       1.0 fC per cycle and moves the static offset from 5 ps to 20 ps at
       exit, about 22 ppm after the analyzer. Holding 0.4 fC through the
       follower alone needs 1.6 mV and brings the block near 11,300 um2.
       An exit injection of 10 fC gives about 15 ppm, not 10 ppm.
     - medium
     - The speed-up switch pairs stay steered to DMP while FL is low, so
       the normal-mode nodes carry about 60 fF and each leg's node
       capacitance scales with its current. The follower limit is checked
       again against the extracted node capacitance. The exit charge
       budget is 7 fC, of which 3.5 fC is for the transmission gate.
     - In part. flswitch_q_exit holds the fast-lock switch's exit charge
       to 3.5 fC or less at every corner on the extracted cell. Not yet
       (build steps 4 and 5): the charge bench (q_cycle_fc in both modes
       and q_exit_fc) on the schematic and on the extracted block.
   * - DR12
     - Exits at both ends of the FL_L window make 9 settle runs. Settle on
       the 20 mismatch samples of R5.1 would take 46 to 74 minutes on
       2 cores at the schematic's cost of about 10 s per simulated
       microsecond, before the higher cost of the extracted block.
     - medium
     - The pump bench prints mode_diff_pct on every sample, and settle runs
       only on the two samples of the locked 20 where it is largest. The
       run budget (the plan, section 5.5) counts the follower, flswitch,
       charge and pump Monte Carlo runs.
     - In place: CI prints each stage's time, and the 63 pump runs on the
       schematic are in CI (DR20 and DR21 below). Not yet (build steps 5
       and 7): ``taskset -c 0,1 make test`` timed against 45 minutes once
       the block is extracted and again with the settle runs in place.
   * - DR13
     - Planning runs of a transistor-level loop with the two pump arrays
       and real switches cost 26 CPU s per simulated microsecond from
       schematic netlists, 40 s with C-only and 500 s with R+C extraction.
       The full block has about three times the devices, so eleven records
       of 15 us take about 37 hours with R+C and 3 hours with C only on
       2 cores. The d_osc divider of DR9 samples its control input once
       per half period, so it drifted 76 ps on a 1 MHz ramp at a 10 ps
       step, and in the loop it gave edge errors of -60 ps to +170 ps and
       up to 120 ppm of false frequency error at any time step.
     - high
     - The settle bench has two levels (the plan, section 4.2). Short R+C
       runs of the extracted block, about 450 ns per corner, measure the
       pump's currents over CPOUT, its net charge per cycle at lock in each
       mode and its exit and entry kicks. A cycle-by-cycle loop model in
       Python uses them, with an exact divider edge from the integrated
       phase and an exact update of the ideal filter. A transistor-level
       loop with the schematic pump at tt, whose divider edge is shown to
       be within 5 ps on a frequency ramp, runs outside CI as the second
       simulation. The model must agree with it within 0.1 us on both
       settling times and 2 ppm on the glitch. d_osc is not used.
     - Not yet (build steps 5 and 6): the cost per nanosecond of the
       extracted block at its first extraction,
       ``taskset -c 0,1 make test`` against 45 minutes, the model with an
       ideal pump against scipy within 0.05 us, and the second simulation
       with its run in the settling study.

4. Review of the two-level settle bench
=======================================

The settle bench that followed DR13 was checked against a separate
cycle-by-cycle loop model, which gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR14
     - The model passed the swept DC currents through the 1.5 ns overlap
       and also added the measured lock charge, which already holds the
       overlap and the mismatch. With +1% fast-lock mismatch, -6 fC of
       sharing and injection and a clean normal mode, the loop has -3 fC
       per cycle, a 24 ppm glitch and a ratio of 0.654, while the model
       saw 0 fC, 4 ppm and 0.509 and passed the row.
     - high
     - Each cycle adds only the residual, Q_lock less (I_UP - I_DN)(1.5 ns)
       at 1.15 V (the plan, section 4.2).
     - Not yet (build step 6): a test that the model returns the measured
       Q_lock in each mode at zero phase error.
   * - DR15
     - At the expected 1 to 1.5 CPU s per simulated nanosecond of the
       extracted block, the 92 shifter transients of 100 ns would take 77
       to 115 minutes on 2 cores, and the shifter fault up to 80 minutes
       more. If a DC point costs about as much as a time point, the pump
       sweeps add 50 to 75 minutes.
     - high
     - The shifter rows run on the extracted shifter cell with the
       extracted load it drives, and a project row ties the delay of one
       shifter in the whole block at ss to the cell's figure. The pump
       sweep uses 20 mV steps, and runs with the same bench, corner and
       sample are shared between rows. Every kind of extracted-block run
       is timed at the first extraction, and CI is budgeted from those
       figures (the plan, section 5.5).
     - In place: CI prints each stage's time. Not yet (build step 5):
       ``taskset -c 0,1 make test`` timed against 45 minutes.
   * - DR16
     - With the exit 160 cycles after the step, a 5 fC kick gives a
       9.9 ppm glitch and a ratio of 0.507, and a 7 fC kick gives
       12.1 ppm and 0.669. If the two ends of the FL_L window inject 5 fC
       and 7 fC, the row passes or fails with the end that a single
       record used.
     - medium
     - Each corner has two fast-lock records, one for each end of the
       window with its measured kick, and the worse one counts (the plan,
       section 4.2).
     - Not yet (build steps 6 and 7): a model test with unequal kicks at
       the two ends, in both orders, that must report the worse, and the
       settle bench printing both records.
   * - DR17
     - mode_diff_pct took the larger of its signed values at 0.65 V and
       1.15 V. A sample with +2.0% and +0.3% then outranked one with
       +0.2% and -1.8%, although the exit happens at 1.15 V, where the
       second moves the offset by 27 ps (about 40 ppm).
     - medium
     - mode_diff_pct is the difference at 1.15 V, and samples are ranked
       by its magnitude (the plan, section 5.2).
     - In part: the pump bench prints mode_diff_pct at 1.15 V with its
       sign, and its tests on a stand-in read it in both signs. Samples 18
       and 5 of the locked 20 rank highest at tt, ss and ff
       (``signoff run signoff/fastlock_cp.toml`` at commit 5a6acf0). Not
       yet (build step 7): a ranking test with unequal samples of both
       signs, in both orders.
   * - DR18
     - Taking the divider phase as the integrated VCO phase over the
       present N steps it by theta (N1/N2 - 1) when N changes. At the
       acceptance step from 97.5 to 97.525 that is -0.0103 cycle, and
       settling read 1.935 us against 3.177 us with an exact divider. At
       the full step the jump is a whole cycle.
     - medium
     - The divider phase advances by the integral of f_vco/N(t) from the
       last edge (the plan, section 4.2).
     - Not yet (build step 6): the model with an ideal pump against scipy
       within 0.05 us at the small step, and a ratio step at a constant
       VCO frequency whose divider edges must move by no phase.

5. Review of the ring rule
==========================

Defects planted in copies of the deep-n-well row, which the project's own
cases had not drawn, gave DR19, and a reading of its fix gave DR24.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR19
     - The ring rule accepted any closed p-tap ring around an NMOS gate, so
       the inner ring of a deep-n-well ring counted alone. On the
       deep-n-well row a copy whose n-tap ring was cut by a slot or had
       lost its implant on one side, whose deep n-well was deleted, or
       whose two tap rings had swapped implants still passed. The N array
       is assigned such a ring.
     - high
     - The innermost closed ring around a gate must be of its kind. An
       NMOS gate over deep n-well also needs the deep n-well under its
       whole p-tap ring and, as the next ring out, a closed n-tap ring on
       the n-well over the deep n-well's edge (the plan, section 3.1).
     - In place: cases in tests/test_ring_check.py drawn from
       tests/cases/ring_deep.py and tests/cases/ring_nest.py, each just
       past its rule (a slot of one grid step in the n-tap ring and in the
       n-well ring, an n-tap ring without implant on one side, swapped
       implants, a wrong ring inside a right one in both orders of
       nesting, a deep n-well one grid step short of the p-tap ring). The
       row ring_rule of both configurations, and its faults
       ring_deleted_dnw (primitives) and ring_deleted (fastlock_cp).
   * - DR24
     - With the deep n-well deleted and both tap rings kept, no gate lies
       over deep n-well and the p-tap ring is innermost, so the rule of
       DR19 passes the N array. DRC stays clean and LVS matches, because
       the isolated p-well is then tied to VSS through the substrate.
     - medium
     - The check takes each cell's ring kind from the library's cell
       list, and a gate of a cell assigned a deep-n-well ring with no deep
       n-well under it fails (the plan, section 3.1).
     - In place: the case with the deep n-well removed fails as a
       deep-n-well cell and passes as a cell of tap rings, and the clean
       ring fails as a cell of tap rings (tests/test_ring_check.py).

6. Review of the run budget
===========================

The plan's own review of its run budget gave DR20 and DR21. Both are taken
here for the pump and follower benches. The area part of DR20 is taken up
with the block layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR20
     - The parts as drawn exceed the area row. One run of the pump bench
       cost 42 s to 49 s on the schematic, a .dc sweep of the block fell
       back to gmin stepping at every point, and a run on the rc-extracted
       block was estimated at about 200 s with KLU, so the 63 pump runs
       would take 1.6 to 4 hours on 2 cores.
     - high
     - The block is drawn from a floorplan with shared rings, and the pump
       bench becomes a sweep that converges from its neighbour (the plan,
       sections 1.7 and 5.5). No row loses a sample or a corner.
     - In part: the cause of the failed sweeps is found (ngspice's
       HSPICE mode solves each .dc point from its junction guess, and
       Newton does not converge from there in the follower and bias
       loops), and the pump bench is a backward-Euler staircase read at
       its waveform's corners (datasheet, section 5). One run on the
       schematic at tt takes 9.6 s to 11.1 s nominal and 6.7 s to 8.2 s a
       sample, and the 63 pump runs are in CI on the schematic. Not yet
       (build step 5): the area row on the block layout, and the pump
       rows on the extracted block.
   * - DR21
     - Counted whole at 40 s a pump run and 1.0 s to 1.5 s per extracted
       nanosecond, the sign-off came to 61 to 74 minutes on 2 cores.
     - high
     - Every item is counted against 5,400 CPU s, with a pump run target
       of 15 s on the extracted block. The follower rows' DC sweeps get the
       pump's cure, and a Monte Carlo pump run may leave out the follower
       sweep.
     - In part: a Monte Carlo run leaves out the follower state, and the
       follower's offset sweep is the same staircase, which cut its 63
       runs from 228 s to 75 s on six cores. Reading the block's netlist
       fell from 9 s to 2 s once the netlists carried bare numbers. On an
       rc stand-in of the block a run takes 28 s to 32 s with the follower
       extracted with capacitance only and 44 s to 46 s with wire
       resistance, two to three times the target, after three recorded
       attempts (datasheet, section 5). ``.ci/run`` on a clean clone took
       2,041 s on 2 cores at commit ec0cee7, with quoted netlists, and
       1,612 s at commit f38b04a, of which fastlock_cp took 1,274 s (its
       spec rows 843 s and its faults 430 s). With the start-up and
       recovery benches it took 2,079 s at commit ee69565 (taskset -c 0,1,
       an empty HOME), of which fastlock_cp took 1,656 s (spec rows
       1,197 s, faults 458 s). Not yet (build step 5): every
       kind of run timed on the extracted block and the budget redone from
       those times.

7. Review of the arrays and their headroom
==========================================

The plan's review of the floorplan gave DR23, and the pump rows on the
schematic gave DR26, a thin margin at ss.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR23
     - The latch-up rule keeps each ring's interior thin, so the switch
       pairs sit at an array's end at full ring height. Growing the P
       array with its one- and two-unit bias outputs until the worst output
       met the 1% spread row would take about 2.2 times its gate area, and
       the block would come to about 10,450 um2. A work copy with bias
       units inside a P array of 6.4/1.6 um units read mirror_sigma 1.48%.
     - high
     - The bias outputs are separate units on the arrays' gate and cascode
       lines, in a stripe beside the bottom row outside the common-centroid
       placement, so the arrays hold only the reference and the pump legs.
       The floorplan is drawn first as outline boxes (the plan, section
       1.7).
     - In part: both arrays are signed off in ``signoff run
       signoff/primitives.toml`` at commit ee3b629 with mirror_ratio 0.15%
       to 0.23% and mirror_sigma 0.71% after extraction, and take
       2,546 um2 (N) and 1,781 um2 (P) (primitives datasheet, section 1).
       The P array lost its bias stripe with the P bias line of DR27. Not
       yet (build step 5): the floorplan table in the block datasheet and
       the area row on the block layout.
   * - DR26
     - At ss with CPOUT at 1.3 V only 0.3 V remains for the UP mirror,
       cascode and switch, the cascode leaves saturation and UP falls about
       2%. The nominal mismatch read -2.18%, and a draw of 60 samples at
       ss (``signoff sim`` at commit 7f2d748) a mean of -2.19% and a worst
       of -4.35%, the limit 2.4 spreads from the mean before extraction. Sizing
       the P units for the headroom (W/L near 10) raises their spread, and
       units that met both came to about 1,600 um2 more than the arrays
       drawn.
     - high
     - The P reference is not diode-connected. Its drain runs through a
       copy of the UP switch to a replica node that FEED drains, and a
       servo holds that node at CPOUT by moving the P gate line, so UP and
       DN see the same conditions at every CPOUT.
     - In place on the schematic: in ``signoff run
       signoff/fastlock_cp.toml`` at commit d1230ff the nominal mismatch
       lies within 0.3% in both modes at tt, ss and ff, and the worst of
       the locked samples is -2.94% at ss. A 60-sample draw at ss reads a
       mean of -0.22% and a spread of 1.11% (datasheet, section 5). The
       servo bench's settling rows, the servo's phase margin of 45 degrees
       or more at every corner (tests/test_servo_loop.py, 59 to 80 degrees
       at commit 954acb2) and the bias currents against the drawn ratios
       (tests/test_bias_currents.py). With the servo's clamps of DR27 and
       DR30 the nominal mismatch lies within 0.62% in both modes, largest
       at ss and 1.3 V, and the worst of the locked samples is -2.39% (the
       same run at commit ee3b629). Not yet (build step 5): the same rows
       on the extracted block.

8. Review of the P gate servo
=============================

A review of the P gate servo worked the block through power-up, both rails
and the mode changes on the schematic of commit b230674. It gave DR27,
DR30 and DR35, which are taken here, DR28, whose row the pump as drawn
fails, and DR29 and DR31 to DR34, which concern the speed-up legs, the
settle deck and the run budget. DR28, DR29 and DR31 to DR34 stay on
signoff/pending until the settle deck is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR27
     - With the supplies and IREF ramped from zero, the loop filter
       discharged and UP_L held, the servo's N input pair carries nothing
       with CPOUT near 0 V, FEED holds RPL near 0 V and PG rides up with
       VDD. UP and the bias outputs on PG carry nothing, and CPOUT sits at
       6 mV to 7 mV at the end of the start-up bench's 15 us run at tt, ss
       and ff.
     - high
     - A P input pair beside the N pair, so the servo has current at any
       CPOUT, and CPOUT held above VLO on its side of the P pair. The N
       cascode diode and the follower's bias come from a P bias line fed
       from the N gate line without a cascode, not from PG (datasheet,
       section 5).
     - In place on the schematic: the startup bench with the rows
       startup_up and startup_dn, 2.1 us to 2.6 us and 0 us at tt, ss and
       ff, and its read-out on a stand-in (tests/test_startup_bench.py).
       Not yet (build step 5): the same rows on the extracted block.
   * - DR28
     - The static phase offset at lock moves at fast-lock exit.
     - high
     - Every switch pair is driven with matched edges.
     - Not yet: the settle deck's lock runs are not built, and the pump as
       drawn fails offset_shift by far more than 5 ps at ss and ff.
   * - DR30
     - With CPOUT held at VDD, RPL can't follow above about 1.5 V at ss,
       and the servo drives PG toward ground. When CPOUT comes back at
       0.8 V/us, UP takes 1.6 us to 1.9 us from CPOUT crossing 1.3 V to
       come within 5% at tt, ss and ff.
     - medium
     - CPOUT held below VHI, about 0.13 V below VDD, on the N pair's side
       by its cascode's gate.
     - In place on the schematic: the recovery bench with the rows
       recovery_top and recovery_low, at most 0.39 us and 0.10 us, and its
       read-out on a stand-in (tests/test_recovery_bench.py). Not yet
       (build step 5): the same rows on the extracted block.
   * - DR35
     - A lower clamp at 0.55 V, inside the range, holds RPL at 0.55 V while
       DMP follows CPOUT to 0.5 V, and the 64 kohm resistor then raises UP
       by 1.6% at 0.5 V.
     - low
     - The clamps lie outside the range, VLO about 0.12 V and VHI about
       0.13 V below VDD at tt, and the pump bench prints RPL less DMP at 0.5 V,
       0.9 V and 1.3 V.
     - In place on the schematic: the pump bench's replica points, and the
       nominal mismatch within 0.62% in both modes at every corner in CI
       (datasheet, section 5). Not yet (build step 5): the same on the
       extracted block.
