Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below comes with the case that showed
it, its fix and the run that covers it. A finding whose run does not exist yet
is marked pending, and its row or part is in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With the detector referenced to ``ck_in``, the loop held five stages
       (dummy included) at one period, so the spacings came out 144, 72, 72
       and 72 degrees and the replica was one stage short.
     - serious
     - The reference is ``t0``, the dummy stage's output, through a buffer and
       load equal to those of ``p4``. The replica has its own dummy, and the
       comparator's reference is its output ``r0``.
     - ``loop`` rows ``quad_error`` and ``lock_*`` (built); ``bands`` (pending)
   * - DR-2
     - A band whose longest delay falls short of the period by less than the
       phase window never sets ``early``, so lock was declared with ``vctrl``
       on its rail (20 ps hold error at 800 MHz).
     - serious
     - ``vctrl_window`` with thresholds inside the band overlap. Lock needs
       ``vctrl`` inside the window, the search steps on ``low``, and the
       thresholds decide ``cal_fail`` at bands 0 and 15.
     - ``vctrl_window`` built and in the lock condition of the first-cut
       logic; logic bench case at a band edge and model cold start (pending)
   * - DR-3
     - The multiplexer sat only in the replica's path, adding 40 ps that no
       loop removes, so no reading came out at 10 ps.
     - serious
     - Multiplexer and dummy are common to both comparator inputs.
     - ``monitor`` bench (pending)
   * - DR-4
     - A loop that tracks each period deviation moves the replica's delay
       with it, and the reading comes out high by up to 12.5%.
     - serious
     - The pump's ``hold`` freezes ``vctrl`` during the measurement.
     - pump ``hold`` built; model run and logic bench check (pending)
   * - DR-5
     - At 600 MHz a 30 degree preset is 139 ps, and a release 150 ps after
       the reference at ff catches the stale feedback edge, so the loop heads
       for two periods.
     - serious
     - The release flip-flop acts at least 200 ps after the reference at ff and
       below 70% of the shortest band-start delay at each corner.
     - ``pfd`` bench prints the release delay at each corner; ``lock_600`` at
       minus and plus 30 degrees
   * - DR-6
     - A stage sigma of 2% fails the mismatch quadrature limit on most seed
       sets.
     - serious
     - Stage sigma budget of 1.3%, from starving devices of about 2.4 times
       the area.
     - ``quad_mismatch`` row (pending)
   * - DR-7
     - Replica and main line differ by eight stage mismatches, so at 7.5 ps
       an offset of 15 ps pushes one count to 1000.
     - serious
     - A 5-bit centring code of about 3 ps a step on the trim load, searched
       until n1 + n2 is within 1000 plus or minus 150.
     - centring code built in ``mon_front``; mismatch sweep and logic
       centring case (pending)
   * - DR-8
     - The monitor budget added a one-sigma sampling term to worst-case
       terms.
     - serious
     - Budget by root sum of squares, with the injected sigma taken from the
       sequence actually injected.
     - ``monitor_accuracy`` (pending)
   * - DR-9
     - A 13-bit ring counter wraps when the replica is 22 ps fast.
     - serious
     - 14-bit counter with an overflow bit that the driver refuses.
     - driver tests (pending)
   * - DR-10
     - Delta-d written as d2 - d1 gave a negative sigma.
     - serious
     - Delta-d = d1 - d2, from the two ring counts.
     - driver known-answer test in both orders (pending)
   * - DR-11
     - 36 transistor runs at full device counts overran CI on two cores.
     - serious
     - 200-cycle loop runs and a delay-pair monitor bench whose script reads
       the decisions.
     - CPU time printed by ``.ci/run``
   * - DR-12
     - 86 ungated flip-flops at 200 MHz took the IP to 5.1 mW.
     - serious
     - Clock gates on the sections that are idle in lock.
     - ``logic_power`` row and ``power_total_mw`` goal (pending)
   * - DR-13
     - A 100 ns stop of the input left ``locked`` high, wound up the corrector
       and could relock at two periods.
     - serious
     - ``stall`` flag for any pump pulse over 2.5 ns, which clears lock and
       restarts from the preset. The corrector's integrator is held at
       mid-scale while the detector is in reset.
     - ``lock_window`` bench (``stall_ns``), first-cut logic restarts on
       ``stall``; logic bench case of a stopped clock (pending)
   * - DR-14
     - With 12.5 ps of input jitter and a 35 ps window, a phase flag sets on
       2% of logic cycles, so three cycles of flags drop lock often.
     - serious
     - K, M and L are set in the model with 15 ps rms input jitter and the
       window at ff.
     - logic bench case with input jitter (pending)

Second review
-------------

A second reading of the plan found five more cases. Where the part exists, the
shortest run that shows the case was made. The others are rules for parts not
built yet, and each has its own line in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Holding the pump separately for the d1 and d2 windows freezes two
       different samples of the loop's wander (about 4.3 ps rms at 40 MHz
       bandwidth and 10 ps of input jitter) into the two delays, so the
       reading is off by about 30% rms.
     - serious
     - Assert ``hold`` once before the centring search and keep it until both
       windows end, and bound the droop of ``vctrl`` between them.
     - pending: monitor control in the logic and a model run with a live,
       jittered loop
   * - R2-2
     - With the clock stopped, ``clk_logic`` stops too, so nothing reads
       ``stall``, ``locked`` stays high and the corrector winds up. When the
       clock returns, a railed threshold can keep ``ck_in`` dead.
     - serious
     - ``clock_dead`` from the ``pclk`` domain clears ``locked`` and holds the
       detector and corrector in reset until the heartbeat returns.
     - pending: ``clock_dead`` and a stop-and-restart case in the logic bench
   * - R2-3
     - With window thresholds a tenth of a span inside each end, adjacent bands
       that just meet the overlap row can leave a few megahertz that no band
       accepts, once threshold offsets are added.
     - serious
     - Measure band coverage and overlap between the window thresholds with
       their worst offsets, and space the bands on that basis.
     - pending: ``bands`` bench. The first-cut line has bands of about three
       to one in frequency, far wider than the case needs.
   * - R2-4
     - A TSPC event counter keeps its count on floating nodes, so at fast
       process and 125 C an upper bit can flip during a 1.7 us window or the
       read after it.
     - serious
     - ``event_counter`` is built of static master-slave flip-flops.
     - project row ``counter_hold_hot``: 700 counts still read after a 2 us
       hold at ff and 125 C
   * - R2-5
     - Lock is dropped at the same ``vctrl`` threshold that grants it, so a
       small supply or temperature drift after lock drops a working link and
       restarts the search.
     - moderate
     - Grant lock inside the present thresholds, but once locked report
       ``low`` and ``high`` only near the ends of the control range.
     - pending: hysteresis in the logic or the window comparator and a slow
       drift case in the logic bench

Review of the first loop
------------------------

The first closed loop on transistors was read block by block, with its
sign-off results, its failure notes and a profile of one run. Each case below
has its fix and the run that covers it, or is marked pending with its item in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - One ``loop`` run took about 27 CPU-minutes, so the 18 closed-loop runs
       of a sign-off run needed 562 CPU-minutes and CI could not land on a
       two-core machine.
     - serious
     - KLU for transients, ``trtol`` restored with ``set xtrtol=7``, a limit
       of 50 steps a cycle, a 3 ns reset, and a run that stops 24 cycles after
       lock detect (at most 92 cycles). The idle monitor stays on
       transistors.
     - CPU time of each sign-off run and of each ``loop`` run, printed by
       ``.ci/run`` (ff runs still above 4 CPU-minutes); ``make convergence``,
       recorded in ``doc/loop_convergence.md``, where spacings and duty still
       move by more than the bar (pending)
   * - RV-2
     - The loop removes only about 5% of the phase error each cycle, so its
       bandwidth is about 6 MHz against 15 to 50 MHz.
     - serious
     - A gain per cycle of 0.2 to 0.3 at every corner and band. A smaller loop
       capacitor alone rang against the pole of ``vbp`` in ``line_bias``, so
       the bias is now four units a branch. At a gain of 0.2 the loop still
       held a limit cycle at 600 MHz, so the capacitor is 1 pF for now, a gain
       of about 0.1 at 800 MHz.
     - pending: ``bandwidth`` row and the model
   * - RV-3
     - Band 0 needs about 1.22 V for 857 MHz at ss, above the window's upper
       threshold, so the loop locks outside the window and never declares
       lock.
     - serious
     - Bands planned so that 840 MHz sits inside the window at ss and 570 MHz
       at ff, with thresholds set from the control range that the pump and
       line hold.
     - pending: ``bands`` bench and ``lock_corners`` at ss
   * - RV-4
     - The pump's up and dn currents differ over the control range, which
       gives 15 to 18 ps of static phase error at ff.
     - serious
     - Up and dn matched across the window at every corner, for example by a
       servo of one current on the other.
     - pending: a pump row of the project's own, ``lock_corners`` and
       ``lock_600``
   * - RV-5
     - The corrector's integrator has finite gain, so 40% and 60% input give
       about 47% and 53% output duty.
     - serious
     - Cascoded or regulated sources, or an integrating amplifier of high
       gain.
     - pending: ``duty`` row and a corrector row of the project's own
   * - RV-6
     - The receiver gives 37.9% and 57.0% duty at 0.6 and 1.2 V common mode.
     - serious
     - Receiver duty error held inside the corrector's range at the ends of
       its common-mode range, or a receiver independent of common mode.
     - pending: receiver rows of the project's own
   * - RV-7
     - The loop bench clipped its preset and still reported the row, and no
       run went through the logic's own preset.
     - serious
     - The bench fails when its start error is more than 2 degrees from the
       one asked, and one case per corner starts through the logic's preset.
     - pending: ``loop`` bench check and preset case
   * - RV-8
     - Lock qualification takes eight logic cycles after the last flag and
       the phase window is 60 to 100 ps wide.
     - serious
     - A window of about 35 ps and a qualification that fits 40 cycles with
       the settling.
     - pending: ``lock_time`` at every corner and the logic bench lock case
   * - RV-9
     - With 40% input duty and a +30 degree preset the line swallows the
       short pulses until the corrector is released, and lock takes 84
       cycles at tt.
     - serious
     - The corrector settles, or the line passes a 40% pulse, before the
       detector is released. The logic runs the corrector for two logic
       cycles with the detector still held.
     - ``lock_time``: 36 cycles at tt and ff at both input duties; ss
       pending with the band set
   * - RV-10
     - The replica is slower than the main line at every centring code, so
       the comparator always sees ``r0`` lead.
     - serious
     - A matching fixed load on the main line's last tap, or the trim network
       behind a buffer shared in kind, with a centring range over the offset
       and mismatch.
     - pending: ``monitor`` rows and the mismatch sweep
