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
     - Not yet (build step 3): min_pulse_ns at ss, -40 C and 100 C on the
       extracted block, a reset-width pulse case at every corner, and a
       pump sweep of charge per cycle against UP/DN skew.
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
     - Not yet (build steps 4 and 7): the settle bench on the extracted
       block at every corner, an analyzer case with a 23 ppm step after the
       exit, and charge per pulse against I times t at CPOUT 0.65 V and
       1.15 V. Findings R5.1 to R5.3 below add to this one.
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
       that meet mirror_sigma. Not yet (build step 5): the area row on the
       block layout.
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
       gap of one contact pitch fails), ``make ring-check`` on the ringed
       cells in CI, and LVS of the body nets of a row in each kind of
       ring, the isolated p-well included. Not yet (build steps 3 and 5):
       the shifters in their rings, the clean block through the ring check
       and the shifter yield row on the extracted layout.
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
     - In part: both mirror arrays are drawn with low-voltage cascode
       references. The mirror_drain bench prints the reference mirror drain
       less the output mirror drains with the outputs at 0.9 V, on the
       schematic, and the mirror bench prints the ratio error at 0.9 V
       after extraction. Not yet (build step 4): pump_up, pump_dn and
       mismatch at ff on the pump schematic.
   * - DR9
     - Divider edges placed only to the time step move the settling ratio
       from 0.517 to 0.683 with the maximum step, and a hard step of the
       divide ratio stops the run.
     - high
     - A PULSE reference, an event-driven d_osc divider fed with f_vco/N, a
       200 ps maximum step and a divide ratio that ramps over 2 ns.
     - Not yet (build step 7): the settle deck with an ideal pump against
       the scipy ratio within 0.02 and both settling times within 0.1 us.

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
       mismatch samples, against the same limit.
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
     - Not yet (build step 4): the follower offset and the net charge per
       cycle on the schematic, over mismatch.
