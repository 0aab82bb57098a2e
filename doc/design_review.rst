Design review table
===================

This table gives each finding of the design review (DR1 to DR11, GR1 to GR5,
RB1 to RB5 and BR1 to BR5) and the first case of the second review of the plan (R2-1),
with its fix and the test or run of this project that covers it. The project
skeleton, the unit cell ``sca_unit`` with its ``leakage`` bench, the hand
model with its fit, tolerance rule and array study, the operating-point
runner with its convergence test, the array primitives with the guard ring
check, the comparator's pair primitives with the dummy check and the pfet
matching run, the twin arrays, the gate-bias cell ``sca_bias`` with its
kick bench, the settling bench with the evaluation times, and the
comparator ``sca_comparator`` with its offset bench are built today, so many
findings name a part that is not built yet. Severities are those that the design review gives.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - High
     - ngspice adds gmin across every drain and source junction. In a stacked
       array at ss, -40 C, about 350 junctions at gmin = 1e-18 S carry some
       700 times the device current, so gmin sets the cold operating points.
     - gmin is set per corner from the summed junction current. A convergence
       test tightens it tenfold at the coldest corner and starts from a second
       point.
     - Partly handled. ``python3 -m scapuf.tolerance`` sets gmin per
       temperature from the hand model's load current and the junction count
       on the outputs, and writes ``benches/tolerances.spice``, which every
       deck includes. ``benches/convergence/run`` holds the outputs within
       0.04 mV at tt, tt_low, ss_hot and ff_hot, but with grounded gates no
       cold operating point converges (GR1), a listed miss in
       ``tests/test_convergence.py``. The simulation cost and operating
       points reports give the figures.
   * - DR2
     - High
     - One ``puf`` run costs 40 to 76 s rather than 15 s, so the sign-off runs
       take 100 to 185 min on 2 cores. At the tight gmin of exploration one
       run exceeds the 30-minute limit of sign-off.
     - The 64 challenges are solved by continuation. The cost of one
       operating point is measured per corner before the budget is kept, and
       the budget has a 2-core column.
     - Measured, not yet met. The simulation cost report gives 0.23 to 0.47
       s per point at the warm corners at gmin 1e-18 and projects 3.1 hours
       on 8 cores for the sign-off runs at that gmin, 91 % of it at the cold
       corners, whose points all fall back. The timing that each CI run
       prints will follow the benches.
   * - DR3
     - High
     - At the rising edge of ``clk`` the input pair takes its channel charge
       from the floating array outputs. A small capacitance imbalance between
       ``outa`` and ``outb`` then shifts every instance by about 18 mV, and
       the inter-class distance falls to about 43 % where a bench with held
       inputs reports about 49 %.
     - Vos, offset and decision are measured with floating inputs on the
       extracted array-output capacitance, set by ``.ic`` without ``uic``.
       The two input routes are matched, and the datasheet gives a maximum
       ``clk`` high time.
     - Partly covered. The ``offset`` bench floats both inputs of the
       extracted comparator on the extracted arrays' output capacitance,
       82.36 fF, from ``.ic`` without ``uic``. The input routes are mirror
       images, with 8.43 fF of wiring each, and a test holds every mirrored
       coupling of the comparator within 0.1 fF. The row
       ``offset_systematic`` holds its offset without mismatch within 0.5 mV
       (-0.05 to +0.25 mV in the signoff run of the comparator's change). The
       decision bench, the ``puf`` bench's Vos search and the datasheet's
       maximum ``clk`` high time are not built yet.
   * - DR4
     - High
     - At ss, -40 C a 64-finger load left the outputs near 1 mV, far below the
       comparator's offset, so about half the bits flip. Junction leakage
       without mismatch is 70 % of a minimum device's current there, and a
       device netlisted without drain and source areas gets a default
       junction that swamps the array.
     - Every netlist gives drawn junction areas, and the hand model carries a
       junction term. The load is sized at the slow and cold corners first,
       and the median \|dV\| budget holds at every corner together with the
       flip-rate target of DR11.
     - Partly covered. The small-array cases with drawn junctions hold the
       hand model within 3.5 mV of ngspice (``tests/test_hand_model.py``),
       and the array study report gives the outputs and the median \|dV\|
       for loads of 16 to 2048 fingers at every locked corner. No load meets
       the median \|dV\| budget at any corner. The drawn load ``sca_load``
       shares every source region between two fingers, so its 64 fingers put
       3.76 um2 of junction on the output, and its schematic and extraction
       carry those areas (``tests/test_load.py``). The ``puf`` rows will
       cover the rest.
   * - DR5
     - Medium
     - With 64 load fingers the load mismatch gives a fixed dV term of 22 mV
       sigma against a challenge-dependent spread of 29 mV. Most responses of
       an instance then equal its majority bit, and most instances fall
       outside 40 to 60 % uniformity.
     - The fixed offset of load and comparator is held under 0.3 times the
       challenge-dependent spread, which needs hundreds to about 1,400
       fingers. The ``puf`` bench prints that spread and each instance's mean
       dV.
     - Partly covered. The array study report gives the fixed offset and the
       challenge-dependent spread for every load size. The arrays' own fixed
       part keeps their ratio at 1.0 or more at tt for every load, so the 0.3
       budget is not met by the load alone. The prints of the ``puf`` bench
       will cover the rest.
   * - DR6
     - Medium
     - With about 60 mV of threshold sigma for a minimum device, an input pair
       of 100 times the minimum area gives 8.2 to 8.8 mV of offset before the
       latch adds its share. The limit is 7 mV.
     - The input pair is sized at about 400 times the minimum area, from the
       pfet's own matching measured on a lone pair at two areas.
     - Handled for the input pair alone. The pfet matching study gives a
       Pelgrom coefficient of 8.03 mV um, about 21 mV for a minimum device,
       so the 60 mV premise was the nfet's. The input pair ``sca_ccpair`` has
       8 um2 a device, 127 times the minimum area, and the sign-off row
       ``pair_offset_sigma`` holds it to 3.5 mV (2.92 mV at worst in the
       sign-off run of the comparator primitives). The comparator's
       ``offset`` bench reads 3.21 to 3.37 mV against the limit of 7 mV, and
       the row ``offset_pelgrom`` holds it within 30 % of the pair's Pelgrom
       prediction at tt_low (3.25 against 2.84 mV, signoff run of the
       comparator's change). The fault ``comparator_input_min`` reads 18.6
       to 19.6 mV and fails the locked row.
   * - DR7
     - Medium
     - If ``resp`` has the wrong sense, the transistor-level bits are inverted
       both at the condition and at the reference. Every Hamming distance is
       unchanged, so CI passes while the datasheet and the Verilog give the
       opposite sense to silicon.
     - A goal holds at zero the count of disagreements with \|dV - Vos\|
       above 1 mV, and a directed case holds the sense. A planted sense swap
       must fail.
     - Not built yet. The ``puf`` goal and the sense case of the tile issue
       will cover it.
   * - DR8
     - Medium
     - The all-ones challenge turns every footer off and lifts the outputs to
       about 0.25 to 0.5 V, where the PMOS pair has the least overdrive.
       Random challenges almost never include it, so the printed range and
       the decision bench stop near 0.3 V.
     - The ``puf`` bench evaluates directed extreme challenges for the range,
       and the decision list covers that range widened by three sigma of
       mismatch.
     - Not built yet. The range print of the ``puf`` bench and the coverage
       test of the decision list will cover it.
   * - DR9
     - Medium
     - A stack of k segments tends to r/k as Vds falls, with r at least 23 %
       at L = 0.18 um. Eight segments then give about 2.9 % at ff, 85 C
       against the limit of 2 %, and many cells sit at a few millivolts.
     - The ``leakage`` bench sweeps Vds from 1 mV to 0.5 V and prints r/k as
       ``rk_pct``. With drawn junctions the inner nodes of the stack drain
       channel current, so the hand check is a ladder of k segments with a
       junction at each inner node, and r/k is its junction-free limit.
     - The ``leakage`` bench on the extracted cell, with the rows
       ``leakage_hand_top`` and ``leakage_hand_bot`` of our configuration,
       which hold the ladder within 20 % of the bench at 1 mV. At ff, 85 C it
       agrees within 1 % at both ports.
   * - DR10
     - Medium
     - The static energy per bit is about VDD times I_leak / I_array times
       C_out times 0.17 V. With the tile's other devices at about 1,000 array
       currents and 200 to 700 fF on the output, that is 60 to 210 pJ, above
       the 50 pJ limit.
     - One evaluation runs from the challenge change to the latched response,
       settling included.
     - Not built yet. The energy bench will cover it. The comparator's part
       is measured: one decision and its reset take 781.5 fJ at tt (row
       ``comparator_energy``, signoff run of the comparator's change).
   * - DR11
     - Medium
     - With fixed seeds, an instance that passes with 95 % probability meets
       38 of 40 only 68 % of the time.
     - The row's figure is a per-instance 0/1 with statistic mean, as locked.
       The design target is a mean flip rate of at most 4 %, about 98 % per
       instance.
     - Not built yet. The ``lowv_yield`` row of the ``puf`` bench will cover
       it.
   * - R2-1
     - Not stated
     - The inner junctions of an off stack draw current from ``top`` that
       never reaches ``bot``. Measured at ``bot`` or checked against r/k, the
       switch looks far better than it is, and more segments do not reduce
       the current at ``top``.
     - The bench's figure ``off_ratio_pct`` is the larger of the currents at
       ``top`` and ``bot`` beyond a lone stochastic device with its own drawn
       junctions. In the sign-off run the six-segment switch gives 7.3 % at
       ``top`` and 0.72 % at ``bot`` at ff, 85 C, so the ``switch_leakage``
       row stays on the pending list as unmet.
     - The ``leakage`` bench with ``off_ratio_pct``, ``worst_top`` and
       ``worst_bot``, and our row ``switch_bot_leakage``, which holds the
       ``bot`` port to 2 %. The switch sizing report records the analysis and
       the attempts.
   * - GR1
     - High
     - At ss, -40 C the switch and footer gates stay at 0 V in both modes, so
       the inner nodes of every off stack carry about 4e-21 A. With grounded
       gates every operating point fell back to ngspice's transient operating
       point, and with ``vg`` at 0.3 V some did.
     - A cold operating point is found another way and judged by the same
       convergence test: the end of a transient from a warm start, accepted
       only when ``|dV/dt|`` times the remaining settling time is under 0.1 mV,
       or Newton from a ``.nodeset`` at the hand model's solution. The rival
       may use a single-segment switch and footer. Rows that no method
       measures are listed as unmeasured.
     - Not met. ``benches/solve -transient`` gives the transient method with
       its settling check (``tests/test_solve.py``), and
       ``benches/convergence/corners`` tried it, Newton from the hand model's
       solution, and both at abstol 1e-16 A, in both modes. With grounded
       gates nothing converged or settled at ss_cold, ff_cold or lowv, nor
       in 100,000 s at ss_cold. The rival holds at ff_cold and lowv by the
       transient method, and at ff_cold with a single-segment switch and
       footer also by Newton, but at ss_cold by no method. The operating
       points report lists the rows left unmeasured.
   * - GR2
     - High
     - The locked switch row already fails on the clean cell (7.26 %), so a
       patch that cuts L cannot make a passing item fail.
     - The fault targets our own row that holds the ``bot`` port to 2 %.
     - The ``switch_l_min`` entry of the faults check, on our row
       ``switch_bot_leakage`` (0.72 % on the clean cell).
   * - GR3
     - High
     - 240 ``puf`` runs at about 40 s are 80 minutes on 2 cores before the
       other benches, and the cost per point grows steeply with the load.
     - The cost per point is measured against the load's finger count before
       the count is fixed. Each challenge starts from a ``.nodeset`` where
       that is cheaper, arrays A and B are solved apart where that is
       cheaper, and CI runs a short form of the benches that fits 60 minutes
       on 2 cores.
     - Measured, not yet met. The simulation cost report gives the cost
       against 64 to 512 fingers, in one deck and in two, with and without a
       warm start, and the short form. The benches that it sizes are not
       built yet.
   * - GR4
     - High
     - A 1 % current error moves an output by about 0.26 mV at 27 C, while
       the convergence test allows 0.1 mV, so a rule of 1 % accepts a gmin
       that the test rejects.
     - The rule is derived from the test: the summed gmin current on
       ``outa`` and ``outb`` stays below 0.1 mV / (n Ut) of their current.
       A point that falls back is solved again from a ``.nodeset``, and the
       run fails only if that falls back too.
     - ``scapuf/tolerance.py`` with its cases just either side of the bound
       (``tests/test_tolerance.py``), ``benches/solve`` with its fallback
       cases (``tests/test_solve.py``), and the convergence test at tt with
       the chosen load in both gate modes.
   * - GR5
     - Medium
     - The plan's ladder formula gave 15.7 % at ``top``, twice the bench's
       7.26 %.
     - The hand check adds the change in the top region's junction, which
       leaves 7.3 %.
     - The ``leakage_hand_top`` row, which holds the ladder within 20 % of
       the bench (0.75 % in the last run).
   * - RB1
     - High
     - K single fingers fix the sum of K lognormal currents, so at ss, -40 C
       a median array device carries 0.15 of the reference per finger at
       K = 16, and the worst of 40 instances 0.02.
     - The replica is 16 stacks of four, a replica of an array column, and
       the design current is set for the median device at ss, -40 C with
       the kit's mismatch on every device, replica included.
     - ``tests/test_replica.py``, whose hand check holds the mean shift of
       ``vg`` within 20 % of an ngspice Monte Carlo of 300 replicas at
       ss, -40 C, and the bias replica table (16 stacks: worst of 40 at 0.56
       of the ideal current in ngspice, 0.57 in the hand model). The rival's
       population in the array study report runs the extracted cell at
       every locked corner.
   * - RB2
     - High
     - With 8 challenges per instance, at most 10 % of bits allows no flip,
       so an instance with a 3 % flip rate fails with probability about 22 %.
     - The load stays at 64 fingers, and no per-instance percentage is judged
       on fewer than 16 challenges.
     - Not built yet. The PUF benches carry the test that fails a row judged
       on fewer than 16 challenges.
   * - RB3
     - Medium
     - Twice the rival's 60 us, rounded up the 1, 2, 5 series, is 200 us,
       against a budget of 100 us, and the grounded mode's 0.26 s gives 1 s.
     - The budget carries the rule's values, 200 us and 1 s, restated from
       the extracted settling bench, and the rival's energy budget of 10 pJ
       includes the reference current.
     - The ``settling`` bench on the extracted arrays, ``sca_bias`` and the
       input pair. Its worst settling, 333.8 us in the rival at ss_cold on 4
       mismatch samples and 692.9 ms with grounded gates at tt, set the
       evaluation times of 1 ms and 2 s in
       ``benches/evaluation_times.txt``, twice the plan's budget. The rows
       ``settling_rival`` (every corner) and ``settling_grounded`` (tt,
       tt_low, ss_hot, ff_hot) hold the worst settling below half of them.
       The grounded figure is without mismatch over the bench's transitions,
       and the README's Settling and evaluation times says how far it holds.
       The all-ones challenge, with every footer off, is left out and
       printed by a stretch row. The energy budget is not measured yet.
   * - RB4
     - Medium
     - The loads' gate overlap couples the comparator's kick onto ``vg``,
       and the reference current must restore it after the falling edge.
     - The bias cell is sized so that ``vg`` recovers within a tenth of the
       rival's evaluation time.
     - The ``kick`` bench on the extracted arrays and ``sca_bias``, whose
       rows ``kick_recovery`` (9 to 19 us after the falling edge) and
       ``kick_hand_step`` (the step within 7.5 to 11.8 % of the hand
       figure) hold at every locked corner. While the clock is high, ``vg``
       follows the outputs back from the kick for 34 to 41 us, which the
       stretch row ``kick_rise_recovery`` prints; the tile's settling run
       with clock pulses at the maximum high time covers that case.
   * - RB5
     - Medium
     - With grounded gates at -40 C the outputs move 1 mV or less in a
       whole evaluation run, while a switch toggle injects 14 to 33 mV, so
       the response follows the injection history.
     - The ss_cold and ff_cold intra-class rows and the low-voltage yield are
       expected misses in the grounded mode, with the evaluation-time
       transient as their best figure, and the PUF benches count instances
       whose responses do not depend on the challenge.
     - The settling bench's evaluation-time transient from power-up at
       ss_cold, ff_cold and lowv, with 4 instances of 8 challenges: mean
       flips against the 27 C reference of 65.6, 31.3 and 71.9 %, the first
       recorded attempt. Its test of each output's motion misses: the hand
       figure is 49 to 69 % above the motion, since the outputs also fall
       between the edges, a listed miss in the stretch row
       ``settling_cold_motion``. The PUF benches are not built yet.
   * - BR1
     - Medium
     - The tests took 17.8 min on 2 cores in one pytest process, and a session
       fixture runs once in each worker, so two workers reach 10 min only if
       the shared fixtures stay small.
     - The tests run in one pytest-xdist worker a usable core. The tests of a
       costly module fixture keep to one worker, and a test's own parallel
       ngspice runs keep to its worker's share of the cores.
     - ``tests/test_workers.py`` (worker count on one core and on more, the
       share, a grouped fixture that runs once under two workers, two
       extractions at once). The 2-core CI run of the cost repair took 7.9
       min for the tests, against 11.7 min on the same machine before.
   * - BR2
     - High
     - Set-up is 8.9 of the array bench's 35 CPU-minutes, and settling, kick
       and matching alone need about 20 min on 2 cores, so the listed shrinks
       cannot bring today's benches to 20 min.
     - The points get cheaper as well as the set-up, and the line is 18 min.
     - ``benches/solve`` sends each point straight to gmin stepping, which cut
       a point at the warm corners to 23 to 56 % of its CPU time (simulation
       cost report). The 2-core CI run of the cost repair took 13.8 min for the
       sign-off benches, against 21.2 min on the same machine before.
   * - BR3
     - High
     - 240 ``puf`` runs of set-up and reference points alone are 31
       CPU-minutes, and ``puf_pair`` 7 more, before the condition's points,
       the rival, the transistor-level decisions, the cold transients, the
       input-pair fault and the tile's layout checks.
     - The split names the fault runs and each block's checks, and a cost
       repair comes before the next bench when the measured sum passes 60
       min.
     - Not met yet. The README's projection at today's costs puts the tile's
       points and cold transients alone at about 62 min on 2 cores against
       the 20 of the split. The ``puf`` issue covers it with its measured
       minutes.
   * - BR4
     - High
     - On 16 challenges the 10 % test allows one flip, so at a 4 % flip rate
       an instance passes with 0.867 and 38 of 40 with 0.09, against 0.986
       and 0.98 on 64.
     - The low-voltage condition runs all 64 challenges in CI.
     - Not built yet. The ``puf`` issue covers it with its 10 % test on 64
       and 16 challenges.
   * - BR5
     - Low
     - The rows of the Budgets table after the split's paragraph showed as
       text.
     - The paragraph follows the table, and the evaluation times carry the
       settling bench's 1 ms and 2 s.
     - Reading the architecture's Budgets section.
