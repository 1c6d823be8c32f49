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
     - ``loop`` rows ``quad_error`` and ``lock_*``; ``bands`` measures the four
       stages between ``t0`` and ``p4``
   * - DR-2
     - A band whose longest delay falls short of the period by less than the
       phase window never sets ``early``, so lock was declared with ``vctrl``
       on its rail (20 ps hold error at 800 MHz).
     - serious
     - ``vctrl_window`` with thresholds inside the band overlap. Lock needs
       ``vctrl`` inside the window, the search steps on ``low``, and the
       thresholds decide ``cal_fail`` at bands 0 and 15.
     - logic bench cases ``beyond_band_reach`` and ``beyond_band_zero_top``;
       ``cold_start`` row of the ``model`` bench
   * - DR-3
     - The multiplexer sat only in the replica's path, adding 40 ps that no
       loop removes, so no reading came out at 10 ps.
     - serious
     - Multiplexer and dummy are common to both comparator inputs.
     - ``monitor`` bench through ``make monitor`` (its rows pending, see
       ``cpu-monitor-run``)
   * - DR-4
     - A loop that tracks each period deviation moves the replica's delay
       with it, and the reading comes out high by up to 12.5%.
     - serious
     - The pump's ``hold`` freezes ``vctrl`` during the measurement.
     - logic bench case ``monitor_sequence`` checks ``hold`` in every window;
       the ``model`` bench runs the sequence on a live jittered loop with and
       without the hold (row ``monitor_hold_model``); the ``pump_hold`` bench
       bounds the held drift over both windows (rows ``pump_hold_drift`` and
       ``pump_hold_drift_hot``)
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
     - ``quad_mismatch`` row, 30 mismatch samples at tt
   * - DR-7
     - Replica and main line differ by eight stage mismatches, so at 7.5 ps
       an offset of 15 ps pushes one count to 1000.
     - serious
     - A 5-bit centring code of about 3 ps a step on the trim load, searched
       until n1 + n2 is within 1000 plus or minus 150.
     - logic bench case ``monitor_sequence`` (centring search); ``replica``
       rows; the mismatch sweep of the monitor (``make monitor-mismatch``) is
       pending
   * - DR-8
     - The monitor budget added a one-sigma sampling term to worst-case
       terms.
     - serious
     - Budget by root sum of squares, with the injected sigma taken from the
       sequence actually injected.
     - ``monitor_accuracy`` through ``make monitor`` (pending, see
       ``cpu-monitor-run``)
   * - DR-9
     - A 13-bit ring counter wraps when the replica is 22 ps fast.
     - serious
     - 14-bit counter with an overflow bit that the driver refuses.
     - ``tests/test_driver.py`` (overflow, counts of 0 and 1000)
   * - DR-10
     - Delta-d written as d2 - d1 gave a negative sigma.
     - serious
     - Delta-d = d1 - d2, from the two ring counts.
     - ``tests/test_driver.py`` (known answers, swapped counts in both
       orders)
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
     - ``logic_power`` row of the ``flow`` bench (0.71 mW, met);
       ``power_total_mw`` goal (pending, the ``pclk`` domain still draws about
       0.28 mW in lock)
   * - DR-13
     - A 100 ns stop of the input left ``locked`` high, wound up the corrector
       and could relock at two periods.
     - serious
     - ``stall`` flag for any pump pulse over 2.5 ns, which clears lock and
       restarts from the preset. The corrector's integrator is held at
       mid-scale while the detector is in reset.
     - ``window_stall`` row of the ``lock_window`` bench; logic bench case
       ``stall_stop_100ns``
   * - DR-14
     - With 12.5 ps of input jitter and a 35 ps window, a phase flag sets on
       2% of logic cycles, so three cycles of flags drop lock often.
     - serious
     - K, M and L are set in the model with 15 ps rms input jitter and the
       window at ff.
     - logic bench case ``input_jitter_15ps`` (10^5 cycles, no loss of lock)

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
     - logic bench case ``monitor_sequence`` (hold from the first centring
       window through both windows); ``pump_hold_drift`` rows (drift over
       both windows at 600 MHz); ``monitor_hold_model`` row (the sequence on a
       live, jittered loop in the model)
   * - R2-2
     - With the clock stopped, ``clk_logic`` stops too, so nothing reads
       ``stall``, ``locked`` stays high and the corrector winds up. When the
       clock returns, a railed threshold can keep ``ck_in`` dead.
     - serious
     - ``clock_dead`` from the ``pclk`` domain clears ``locked`` and holds the
       detector and corrector in reset until the heartbeat returns.
     - logic bench case ``clock_dead_stop``
   * - R2-3
     - With window thresholds a tenth of a span inside each end, adjacent bands
       that just meet the overlap row can leave a few megahertz that no band
       accepts, once threshold offsets are added.
     - serious
     - Measure band coverage and overlap between the window thresholds with
       their worst offsets, and space the bands on that basis.
     - ``bands`` bench, which moves each threshold inward by three sigma of
       its offset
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
     - logic bench case ``drift_through_band_edge``; the window itself still
       has one pair of thresholds (pending)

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
       lock detect (at most 110 cycles). The idle monitor stays on
       transistors.
     - CPU time of each sign-off run and of each ``loop`` run, printed by
       ``.ci/run`` (runs above 4 CPU-minutes are listed as ``cpu-loop-run``);
       ``make convergence``, recorded in ``doc/loop_convergence.md``, where
       the spacings and duty still move by more than the bar (pending)
   * - RV-2
     - The loop removed about 5% of the phase error a cycle, a bandwidth of
       about 6 MHz against 15 to 50 MHz.
     - serious
     - The pump gives about 56 uA, and near lock about 90 uA of charge a ps,
       into two 0.35 pF MIM units, which with the line's measured taps gives
       0.07 to 0.27 of the error a cycle over the corners and frequencies
       (RV-11). The spread is wider than the bandwidth row leaves.
     - ``bandwidth`` row of the ``model`` bench, met at tt and ff and at ss
       below 800 MHz (pending at ss, 800 MHz); ``lock_time`` at every corner
   * - RV-3
     - Band 0 needed about 1.22 V for 857 MHz at ss, above the window's upper
       threshold, so the loop locked outside the window and never declared
       lock.
     - serious
     - Wider starving devices and narrower band switches, so that band 0
       reaches 1,067 MHz at ss and band 15 falls to 364 MHz at ff. The window
       thresholds are a PMOS drop below vdd and an NMOS drop above ground,
       0.57 to 0.60 V and 1.18 to 1.27 V over the corners.
     - ``bands`` rows (``band_low``, ``band_high``, ``band_overlap``) met at
       every corner, measured between the thresholds moved inward by three
       sigma of their offset; ``window_*`` rows of the ``vctrl_window`` bench
   * - RV-4
     - The pump's up and dn currents differed over the control range, which
       gave 15 to 18 ps of static phase error at ff.
     - serious
     - A replica branch and a servo amplifier set the up current equal to dn
       at vctrl, with cascoded arrays. The bench measures the net charge into
       a held vctrl at a converged time step.
     - ``pump_net_charge_*`` rows of the ``charge_pump`` bench (met at 0.9 V
       at every corner and at 0.6 V at ff, pending at 0.6 V at tt and ss and
       at 1.2 V); ``lock_corners`` and ``lock_600``
   * - RV-5
     - The corrector's integrator had finite gain, so 40% and 60% input gave
       about 47% and 53% output duty.
     - serious
     - An integrating amplifier holds the average of ph0 at half of vdd.
     - ``dcc_residual`` rows of the ``dcc`` bench, met at every corner since
       the integrator's tail has four units; ``duty`` row of the ``loop``
       bench
   * - RV-6
     - The receiver gave 37.9% and 57.0% duty at 0.6 and 1.2 V common mode.
     - serious
     - The amplifier sits behind coupling capacitors on a mid-supply bias, so
       its duty does not depend on the common mode.
     - ``rx_duty`` rows of the ``clock_rx`` bench, 48.9 to 53.7% at every
       corner and at both ends of the common-mode and amplitude ranges
   * - RV-7
     - The loop bench clipped its preset and still reported the row, and no
       run went through the logic's own preset.
     - serious
     - The logic applies the preset through the bias wait of every start,
       and the pump's preset is 0.6 of vdd through a switched divider. The
       loop bench trims its preset in the settle interval and fails when the
       start error is more than 2 degrees from the one asked.
     - ``pump_preset`` rows (1.08 to 1.14 V, inside the window at every
       corner); ``model_check`` starts through the logic's preset at each
       corner; ``tests/test_loop_bench.py``
   * - RV-8
     - Lock qualification took eight logic cycles after the last flag, and
       the phase window was 60 to 100 ps wide.
     - serious
     - The window is timed by a resistor and a MIM capacitor (26 to 43 ps over
       the corners). After the release the logic holds the flags clear for
       four logic cycles, so the three clean samples begin at once, also at
       ss, where the loop is still near W 14 clock cycles after the release.
     - ``window_early`` and ``window_late`` rows; logic bench cases
       ``lock_within_40_cycles`` and ``lock_within_40_cycles_slow_settling``
       (36 cycles); ``lock_time`` at every corner
   * - RV-9
     - With 40% input duty and a +30 degree preset the line swallowed the
       short pulses until the corrector was released, and lock took 84
       cycles at tt.
     - serious
     - The corrector settles once for nine logic cycles, about 36 clock
       cycles, with the detector still held, and is then frozen until lock.
       It settles in 8 to 48 ns at every corner with the four-unit integrator
       tail (``dcc`` bench).
     - ``lock_time`` at 40% input duty at every corner; ``dcc_settling`` rows
   * - RV-10
     - The replica is slower than the main line at every centring code, so
       the comparator always sees ``r0`` lead.
     - serious
     - The trim and centring loads sit behind two equal full-swing stages on
       the replica's output, and ``r0`` passes the same stages with the bank
       held mid-code, so the replica's last tap carries exactly the main
       line's load. The centring range covers the offset and three sigma of
       mismatch at every corner.
     - ``replica_low`` and ``replica_high`` rows of the ``replica`` bench at
       every corner; ``monitor`` bench through ``make monitor`` (its rows
       pending, see ``cpu-monitor-run``); ``make monitor-mismatch`` at tt,
       ten seeds, every centring search in its window
       (``doc/monitor_mismatch.md``)

Review of the loop at the corners
---------------------------------

The loop after its corner work was read as a designer would at a review, with
the line's measured answer to a ``vctrl`` step. Each case below has its fix and
the run that covers it, or is marked pending with its item in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-11
     - The loop lags about one cycle more than the detector's own, through
       the line bias and its decoupling, but was sized and modelled as
       first-order, with the pump taken at 100 ps of lead. Near lock the
       small-signal gain was about 0.4 to 0.6 a cycle, with 20 to 30% of
       overshoot.
     - serious
     - The model runs the sampled loop with the line's measured taps and the
       pump's charge per ps at 5 and 20 ps of lead, and gives the overshoot,
       the ring and the bandwidth from it. The loop capacitor is two 0.35 pF
       units, for Icp/C of about 0.12 V/ns, inside the 0.08 to 0.15 V/ns that
       the model asks for at every corner.
     - ``bandwidth`` and ``model_agreement`` rows of the ``model`` and
       ``model_check`` benches; ``tests/test_model.py`` (lagged first-order
       loop, overshoot and ring period)
   * - RV-12
     - The loop gain spreads about 2.4 to 1 with corner, band and period,
       because the pump's current is fixed while the line's delay gain is not.
     - serious
     - A self-biased pump that mirrors the line's starving current was built
       in a copy and measured on the model bench. It widened the spread, so it
       is not in the design. What set the spread was the line's own slope,
       which halves as the starving current rises, so ss at 800 MHz locked
       near the top of the range at 0.07 a cycle. The line bias now has a
       thick-oxide branch that steepens its current above about 0.85 V, and
       the gain spans 0.116 to 0.191, 1.65 to 1, over the nine points.
     - ``bandwidth`` row of the ``model`` bench at every corner;
       ``doc/failures/line-bias-gain-top.md``
   * - RV-13
     - The corrector moved the detector's reference inside the loop's
       bandwidth during acquisition, and at ss the two loops rang together.
     - serious
     - The corrector settles once with the detector held and is frozen, not
       reset, from then until lock. It runs at its own speed again in lock,
       because at one logic cycle in sixteen its frozen control drifted and
       the duty fell below 48%.
     - ``dcc_freeze_hold`` row of the ``dcc`` bench; ``loop`` rows; the
       slower corrector in lock is pending (``review-corrector-in-lock``).
       Most of the step at lock that kept ``lock_corners`` open at ss was the
       loop deck's device bypass, which let the frozen control drift by
       16 mV (``doc/failures/loop-device-bypass.md``). Without it, the
       corrector let go at lock still steps ck_in's rising edge by about
       9 ps and then moves it by about 20 ps over six cycles at ss with 40%
       input, from the ripple point that the freeze holds
   * - RV-14
     - The pump's net charge at the minimum pulse is off by 3 to 5% at the
       ends of the window, and its dummy node lags ``vctrl``.
     - serious
     - About ten steering variants were tried and recorded; none met the
       rows at every corner with real rails, so the pump's switches are
       unchanged.
     - pending: ``pump_net_charge_low`` and ``pump_net_charge_high``
       (``doc/failures/pump-steering-pairs.md``)
   * - RV-15
     - The detector was released with the corrector unsettled, every band
       step and stall reset the corrector, and the search path never ran on
       transistors.
     - serious
     - One settle with the detector held, a freeze across band steps and
       stalls, the corrector sensing the detector's buffered reference, and a
       stall that retries the same band. The ``loop`` bench has a case per
       corner that searches from band 0.
     - ``lock_search`` and ``lock_search_hold`` rows; logic bench case
       ``stall_during_search``
   * - RV-16
     - The added jitter left out the receiver and the corrector.
     - serious
     - The noise bench runs the receiver and corrector at the cycle's bias
       points of the slow corner, each source taken through its own edge's
       slew. Their trips are found on single operating points, because DC
       sweeps stalled under the sign-off run's HSPICE compatibility mode, so
       the ``model`` bench sums every block from the pads to the phases and
       prints each block's share.
     - ``added_jitter`` row at ss (1.81, 1.41 and 1.06 ps at 600, 700 and
       800 MHz, ``signoff sim signoff/quad_dll.toml model --corner ss``);
       ``tests/test_model.py``;
       ``doc/failures/model-front-noise-stall.md``

Review of the drawn line, the flow and the monitor
--------------------------------------------------

The drawn line, the routed logic and the monitor were read once all three
existed. Each case below has its fix and the run that covers it, or is marked
pending with its item in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-17
     - The trim and centring loads sat on plain inverters, whose delay per
       femtofarad follows the process while the line is locked to one period.
       The trim step was 18.4, 30.4 and 10.6 ps at tt, ss and ff where the
       technique asks 20 ps, and the sampling error of a reading at ff was
       well above the plan's.
     - serious
     - The loaded stages and their reference copies are starved from ``vbn``
       and ``vbp`` and carry a copy of the line's band bank, so a load costs
       the same share of the locked period at every corner. The trim mixes a
       switched MIM with a switched starving branch, whose corner trends
       oppose.
     - ``replica`` rows ``replica_trim_step`` (17 to 23 ps) at every corner;
       the model's share of readings beyond 10% and refused
       (``reading_shares``); the crossings are pending
       (``crossing-monitor-front``)
   * - RV-18
     - The binary centring code moved the pair by about twice its step at
       one code near the middle, so the acceptance band fell between two
       codes, and at ss one step was wider than the band.
     - serious
     - A six-bit code of minimum switches with floating sources, the same
       units on both loaded nodes, about 1.5 to 1.8 ps a code against a
       third of the 7.1 ps band at 7.5 ps. The search runs 64-comparison
       windows and accepts n1 + n2 of 54 to 74.
     - ``replica`` rows ``replica_centring_step``,
       ``replica_centring_largest`` and ``replica_centring_smallest``, which
       take every carry, and ``replica_low`` and ``replica_high`` at codes 1
       and 63
   * - RV-19
     - The screen tested n1 and n2 against separate thresholds that assume a
       centred pair, so a 7.5 ps clock 2.9 ps off centre failed.
     - serious
     - The logic screens on n2 - n1 >= D_MIN, and the driver's
       ``thresholds`` gives D_MIN from the ring's delta d and the limit.
     - driver tests (643 at 10 ps and 18.4 ps; (200, 947) and (84, 785)
       pass, (262, 867) fails) and the logic bench's ``screen_off_centre``
       case
   * - RV-20
     - Every sigma point and mismatch die was judged on one jitter draw,
       and the convergence run judged its bar on counts of short windows.
     - serious
     - Each run seeds its jitter from the corner, sigma, mismatch seed and
       repeat. The bench fits each window's decision threshold against the
       injected periods and prints their spacing against the ring's delta d
       (``threshold_against_ring_pct``), and the convergence run judges the
       fitted thresholds.
     - ``monitor`` bench through ``make monitor``; ``make monitor-convergence``
       (pending: ``review-monitor-convergence``); ``make monitor-seeds``
       (pending: ``monitor-seeds``)
   * - RV-21
     - The mismatch run took the lock point and the comparisons from two
       decks, each with its own bias and mismatch draw.
     - serious
     - One deck holds the main line and the replica on one ``line_bias``,
       with ``vctrl`` searched in that deck.
     - ``make monitor-mismatch`` at tt and ff, ten seeds each
       (``doc/monitor_mismatch.md``)
   * - RV-22
     - Each ring period was a six-cycle average, which moved with the
       cycles taken by up to 2.7% of a reading.
     - serious
     - Each ring period is a straight-line fit over at least 40 settled
       cycles, in the monitor bench and in the replica bench.
     - ``replica`` row ``replica_ring_against_path`` (within 2%) at every
       corner; the monitor bench prints the fit over 24 cycles beside the
       whole one
   * - RV-23
     - The monitor's rows ran outside the sign-off configuration, so CI never
       judged them.
     - serious
     - The centring windows are 64 comparisons, the rings run at half the
       comparison step limit, and CI runs the sign-off one job a core and
       prints its CPU and wall minutes. With the monitor's eleven runs in it
       the sign-off run was on course to pass the two hours that CI may take,
       so the bench still runs through ``make monitor``.
     - pending: ``monitor_accuracy``, ``cpu-monitor-run``, ``cpu-ci-run``
   * - RV-24
     - The corrector's control ripples about 30 mV each half period, and its
       release at lock steps ``ck_in`` by about 9 ps at ss.
     - serious
     - Not built. The ripple was traced to the threshold adjuster's kick
       through the control device, which an input filter cannot remove, and
       a second speed ten times slower in lock met the hold error at ss but
       left a duty step at the thaw, so neither is in the design.
     - pending: ``corrector-quiet``, ``review-corrector-in-lock``,
       ``lock_corners``, ``lock_600``, ``lock_search_hold``
       (``doc/failures/clock-dcc-input-filter.md``,
       ``doc/failures/loop-corrector-freeze-duty.md``)
   * - RV-25
     - The ``loop`` bench cannot start at ss, 1.71 V and -40 C.
     - serious
     - The preset finder follows band 0 up the control range when the line
       passes no edge at mid-range, and ``make crossings`` runs the ``loop``
       and ``power`` benches at the slow-cold and fast-hot-low crossings. At
       slow-cold the run still fails: its preset lands above the window's
       high threshold there, and the co-simulation lost its ports after the
       first stop.
     - ``tests/test_loop_bench.py``; ``make crossings``
       (``doc/crossings.md``); pending: ``crossing-loop-ss-cold``,
       ``crossing-bands-ss-cold``, ``crossing-line-low-vctrl``
   * - RV-26
     - The IP with its routed logic draws more than 5 mW at tt.
     - serious
     - Clock gates on the register port's crossings saved about 0.1 mW but
       were taken out again, because merged with the sequencer's change the
       routed logic missed setup at the slow corner. The line bias keeps its current, which sets the pole the loop is held
       against, and a detector whose release chain stopped in lock was taken
       out again. The IP comes to 5.60 mW.
     - pending: ``power_total_mw``
   * - RV-27
     - At ff, 1.71 V and 125 C the ``loop`` and ``power`` decks start from an
       operating point with nodes far beyond the rails.
     - serious
     - The kit's ``res_xhigh_po`` turns to a negative resistance beyond about
       24 V across its body, which allows a second DC solution. The lock
       window's delay and stall nodes carry an ``.ic`` and a ``.nodeset`` at
       the supply. Every deck's starting solutions are checked against the
       rails with 0.3 V of margin: ``spice.run`` fails a script bench's run,
       and each deck bench has an ``op_rails`` row read by a post step. The
       same start had broken the ``model_check`` phase step and the ``loop``
       run at ff and 600 MHz from +30 degrees at the sign-off corner ff.
     - ``op_rails_*`` rows; ``tests/test_op_rails.py`` (a planted node beyond
       the rail fails); ``loop`` at ff, 1.71 V and 125 C locked in 32 cycles
       with 3.32 ps (``make crossings``);
       ``doc/failures/window-resistor-operating-point.md``
   * - RV-28
     - ``make loop`` failed in a fresh clone after meeting every row, because
       the plot found the direct run's and the search run's waveforms.
     - moderate
     - The plot takes the direct run's waveforms, and the target fails only
       on a missed row or a missing plot.
     - ``tests/test_plot_loop.py``; ``make loop`` in a fresh clone
   * - RV-29
     - At ss, 1.71 V and -40 C no clock reached ``ck_in``.
     - serious
     - Low-threshold PMOS in the receiver's pair and tail and in the
       corrector's slowed edge, freeze switch and hold source.
     - ``dcc_every_edge`` in ``benches/crossings.toml``; ``doc/crossings.md``
   * - RV-30
     - At ss, 1.71 V and -40 C the drawn line's bands ended at 567 MHz.
     - serious
     - The window's high threshold is a supply share over a flat NMOS drop,
       and the bias gained a minimum-length unit.
     - ``band_*_ss_cold`` rows in ``benches/crossings.toml``
   * - RV-31
     - The ``phases`` bench took the line's taps, so the output buffers'
       mismatch passed unseen (9.49 degrees at the outputs).
     - serious
     - The bench takes ``ph0`` to ``ph270`` at the detector's lock, and the
       first buffer NMOS is 0.8/0.3 um.
     - ``quad_mismatch``, 4.72 degrees
