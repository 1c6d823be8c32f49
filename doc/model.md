# Phase-domain model

The model in `quad_dll/model.py` follows the loop one input cycle at a time. Every cycle the line launches the reference edge through the four stages, and the detector compares that feedback edge with the next reference edge. The phase error is the line's delay less the period, e = D(band, vctrl) − T, with e > 0 when the feedback edge is late. The pump then moves the control voltage by

    Δvctrl = (Icp_up · t_up − Icp_dn · t_dn) / C

where both detector outputs pulse for at least the minimum pulse t_min and the leading one for |e| longer. A higher vctrl shortens the line, so a late feedback edge raises vctrl. The detector is modelled as a tri-state machine on the edges themselves, so a missing edge, a stale edge after the release or a pulse long enough to set `stall` behaves as it does on transistors.

## Loop gain and bandwidth

The line does not answer a step of vctrl at once. Its bias nodes (`vbn`, `vbp`, with their decoupling and the gates of both lines) settle over a few cycles, so the edge launched at the step takes only part of the delay change and the next few edges take the rest. We measure that answer at each lock point as taps h_k, the share of the final delay change on the k-th edge launched from the step on (at tt, 800 MHz, about 0.15, 0.36, 0.22, 0.13, 0.06, 0.05). The phase error then follows the sampled loop

    e[n+1] = e[n] − a · Σ h_k · e[n−k]

where a = Icp · K_DL / C is the share of the error that one cycle's charge removes once the line has settled, K_DL = |dD/dvctrl| is the delay gain of the four stages at the lock point and Icp the pump's charge per ps of lead near lock. With h = [1] the loop is first order and never overshoots for a < 1. With one cycle of lag, h = [0, 1], the characteristic polynomial z² − z + a has complex roots above a = 1/4, and at a = 1/2 the error after a release overshoots by 25% and rings every 8 cycles. The measured taps lie between the two.

The detector and pump give more charge per ps of lead near lock (5 to 20 ps) than at 100 ps, because the detector widens a small lead and the pump's current settles inside a short pulse. The model therefore takes Icp for the small-signal gain from the pump deck at 5 and 20 ps of lead (the difference between a lead and a lag of the same size, so that the charge of the minimum pulses cancels), and keeps the currents at 100 ps for large errors. At tt the pump gives about 96 to 106 uA a ps near lock against about 60 uA at 100 ps.

The closed loop from a change of the period to the line's delay is

    H(z) = a·G(z) / (z − 1 + a·G(z)),   G(z) = Σ h_k · z^−k

and the bandwidth is the −3 dB frequency of H, the first offset past any peaking where |H| falls to 1/√2. A lagged loop peaks, so its bandwidth at a given a lies above the first-order figure a·f/2π. The overshoot is the largest excursion past zero after a release from a phase error, as a share of that error, and the ring period comes from the slowest complex pair of roots. The transfer from the input's phase to the output's phase is z⁻¹ + H(z)·(1 − z⁻¹).

A pump whose up and dn currents differ holds the loop at a static phase error, because in lock the up pulse must carry as much charge as the dn pulse:

    e_static = t_min · (Icp_dn / Icp_up − 1)

In the cycle-by-cycle plant, the line's delay for each launched edge is the tap-weighted sum of the settled delays at the last launches, and the pump gives the small-signal charge per ps up to 20 ps of lead and the current at 100 ps beyond.

## Sizing the loop

The model bench finds, at each lock point, the range of a that keeps the overshoot at or below 5% and the bandwidth between 15 and 50 MHz, and turns it into a range of Icp/C (V/ns) through K_DL. The range that holds at every frequency of the corner is printed beside today's Icp/C near lock.

## Parameters

The `model` bench measures every parameter at its corner with small decks of its own, on the schematic, and prints each as `name = value`.

| Parameter | Deck | How it is found |
|---|---|---|
| v_low, v_high | `model_vctrl.sp` | `vctrl_window` on a 1 us ramp up and down, mean of the two trip points |
| preset_v, preset_tau_ns | `model_vctrl.sp` | the pump's preset from 0.5 V with its top-level loads, level after 400 ns and the time to 63% |
| w_early_ps, w_late_ps (W) | `model_flags.sp` | detector and `lock_window` with a lead growing by 6 ps a cycle, first cycle that sets the flag |
| line delay table | `model_line.sp` | four-stage delay from `t0` to `p4` with every tap loaded, six periods after the start: band 0 at the high threshold, mid-window and a quarter up, every band at the low threshold up to the first that holds 600 MHz, each lock band at the high threshold, and 30 mV either side of each lock point at its own frequency |
| buffer_ps | `model_line.sp` | delay of the output buffer on `p4` |
| icp_up_ua, icp_dn_ua | `model_pump.sp` | detector-driven pulses at 800 MHz with 100 ps of lead either way, the charge of both sets solved for both currents, at the lock points of the lowest and highest frequency, or at one point between them when they lie within 50 mV |
| icp_lead_ua | `model_pump.sp` | the same pump and detector with 5 and 20 ps of lead, the difference between the up and dn sets over twice the lead, averaged |
| line taps h_k | `model_line_step.sp` | the line with its tap loads, the idle replica and the wires on the bias nodes, at each lock point, vctrl stepped by 40 mV at a buffered reference edge after ten periods, delay of each edge launched at `t0` from two before the step to sixteen after |
| loop_cap_pf | `model_pump.sp` | a held pump with 10 uA for 2 ns |
| pulse_min_ps, release_ps | `model_pump.sp` | width of the lagging output, and the detector's reset release after a reference edge |
| noise densities | `model_noise.sp`, `model_noise_front.sp` | `.noise` of starved nodes, buffer nodes and the pump, each held at mid-supply by a noiseless 1 kΩ sense resistor, at each lock point, and of each receiver and corrector stage at its trip (slow corner only) |
| slews of the receiver and corrector | `model_front_cycle.sp` | the receiver and corrector in their own loop through an output buffer at 800 MHz, 0.4 V peak-to-peak differential with 50 ps edges, the last ten cycles of 120 ns (slow corner only) |

The line model fits ln D against vctrl with a monotone cubic for every band measured at three or more points. A band measured at one or two points takes the shape of the nearest fitted band through its own points, and a band not measured is interpolated from its neighbours. Points closer than 10 mV are averaged first.

The sequencer's waits and counts (BIAS_WAIT, PRESET_WAIT, SETTLE_WAIT, LOCK_CYCLES, K, L) are read from `rtl/dll_sequencer.sv`, so the cold start runs with the counts that the logic has.

## Lock window and counts

With Gaussian period jitter σ on the input, the loop tracks part of each deviation, and the phase error at the detector has σ_e = σ·√(2/(2 − a)). A logic sample covers four clock cycles, so it holds a phase flag with the chance p that any of them passes W (the static error included). The model then chooses:

- L, the smallest run of flagged samples that jitter alone gives less than once in ten years at the fastest logic clock (210 MHz),
- M, the largest run of clean samples for lock, up to three, whose mean wait under jitter stays within one sample of the wait without it,
- K, the smallest run of `low` samples that a band locked three sigma of vctrl inside the window shows with a chance below 10⁻⁶ in 200 samples.

The bench makes this choice with 15 ps rms and the W of its own corner, and prints it. The figure that sets the logic is the one at ff, where W is smallest.

## Cold start

The cold start runs the plant with 15 ps rms of input jitter under a sequencer that copies the logic's states: bias wait, band 0 and preset, corrector settling, release, then lock after M clean samples or a band step after K samples of `low`. The time is counted from reset to `locked`, with vctrl discharged at the start.

## Added jitter

The added random jitter is an estimate from `.noise` at the slow corner, because ngspice's devices are silent in a transient. Each starved node of a stage is charged by its starving current for about an eighth of the period, so a white current noise S adds (S/2)·t/I² of variance to every edge, and slow noise moves the delay by t·ΔI/I. Two samples of each node give the device share from their difference, and the rest is the bias share, which is common to all stages and so is added in amplitude. Each source is then shaped by its path through the loop and integrated from 10 kHz to 400 MHz, or to half the clock frequency where that is lower.

The receiver and the duty-cycle corrector sit between the pads and every phase, and a DLL passes its input's edge jitter straight to the outputs, so their noise is added jitter in full. Each of their stages is taken at its trip with its input driven by a noiseless source, and its output noise over its small-signal gain is turned into timing through the slew of the edge that drives it in operation. The slews come from a transient of the receiver and corrector in their own loop through an output buffer, at 800 MHz and 0.4 V peak-to-peak differential with 50 ps source edges, which gives the slowest input edge of the specification's range. The slower of the rising and falling edges is taken.

| Stage | Noise | Turned into timing by |
|---|---|---|
| receiver amplifier | at `amp`, amplifier at its trip (a noiseless current into `in_p` sets it), input from the pads | the differential input's slew |
| receiver output inverter | at the output, `amp` driven at the inverter's trip | the slew of `amp` |
| corrector threshold adjuster | at `skew`, `slow` driven at the adjuster's trip, `vctl` at its value over the cycle | the slew of the slowed edge |
| corrector sharpening inverter | at `sharp`, `skew` driven at its trip | the slew of `skew` |
| slowed edge | current noise of the node held at mid-supply, as for a line stage, for its ramp time to the adjuster's trip | its current, the noisier direction |
| corrector integrator | input-referred noise at `ph0`, with `vctl` held at its cycle value | a duty error, T/(2·vdd) a volt, half of it on each edge, passed below the corrector loop's bandwidth |

Each stage's trip is found on single operating points, by halving its input's range 16 times and interpolating between the last two points. A DC sweep would be the obvious way, but under the sign-off run's HSPICE compatibility mode every sweep point costs 60 to 85 Newton iterations, and the deck never finished at ss (failure note "Receiver and corrector noise deck stalled in its DC sweeps under the sign-off run's settings at ss"). The bench stops if the corrector's control in its own loop still moves by more than 2 mV between the last ten cycles and the ten before (`dcc_vctl_drift_mv`).

A stage's noise above half the clock frequency folds into the band as a flat floor. The corrector's loop is taken as a single pole, with the time constant at which its control makes 63% of its change after the release in the same transient. Above that bandwidth the integrator's input-referred noise rises as its gain falls, and passing it unfiltered would count 3.8 ps at ss that never reaches an edge.

| Block | Source | Path to the output |
|---|---|---|
| receiver, corrector | each stage above | input to output, as input jitter |
| line | line stages | 1 − H, the loop corrects the line's delay |
| line | dummy stage | input to output, as input jitter |
| bias | the stages' bias | 1 − H |
| buffers | output buffer | direct |
| buffers | reference buffer | H, the loop follows it |
| pump | charge in each minimum pulse | H, divided by the small-signal Icp |

The model bench prints each source's share as `jitter_<source>_ps`, each block's share as `added_jitter_<block>_ps` and their rms sum, every block from the pads to the phases, as `added_jitter_ps`, at each lock frequency of the slow corner. The bench fails if a block has no source in the sum. These are estimates from noise analyses at fixed bias points, not from a noisy transient, which ngspice cannot run.

## Monitor counts

`Monitor` compares each period with the replica's delay, d = D + offset + (centre − 16)·step + (trim − ½)·Δtrim, and gives "r0 leads" when the period is shorter. In ring mode the replica runs twice a period with the multiplexer, dummy and ring inverter. The reading is σ = Δd/(Φ⁻¹(p1) − Φ⁻¹(p2)) with Δd = (2¹⁶·T/8)(1/N1 − 1/N2). For σ = 10 ps, Δd = 20 ps and a 4 ns ring at 800 MHz, one count of n1 moves the reading by about 0.2% and one ring count by about 1.9%.

## Monitor sequence

`monitor_sequence` runs the monitor's measurement on the plant at its lock point, with Gaussian period jitter on the input and the loop live from the start. The sequence is the logic's own: the pump hold (or none), centring windows of 100 comparisons in each trim state, searched from the middle code by steps of 8, 4, 2 and 1 until n1 + n2 lies between 85 and 115, and then one window of 1,000 comparisons in each trim state. Every window opens after a clear cycle and is read three logic cycles after it closes, and the loop keeps running through those gaps. The bench reads the window lengths, waits and bounds from `rtl/monitor_control.sv`.

The replica's delay follows vctrl as the main line's does. At the lock point it sits at T − 10 ps (trim 0) and T + 10 ps (trim 1), moved by its offset and the centring code. Each comparison sets the period just ended against the replica's delay for the edge that began it, so with a live loop the replica carries the correction that the loop made for the periods before. The reading is σ = (d1 − d2)/(Φ⁻¹(n1/1000) − Φ⁻¹(n2/1000)), and its error is taken against the rms of the periods that the two windows actually compared.

With the pump held, the line's delay is frozen and the reading is off only by the binomial spread, about 3.4% rms at 10 ps. With the loop live, the comparison sees the phase error e = D − T, whose spread is σ·√(2/(2 − a)), so the reading comes out high by that factor (5 to 10% for a of 0.2 to 0.34). The bench prints both errors at each frequency (`monitor_hold_error_pct`, `monitor_live_error_pct`) and the expected rise (`monitor_tracking_pct`), with seed 7. Only the held reading has a row (`monitor_hold_model`, within 10%).

These are from the sign-off run of this version at each corner (model, parameters from block decks on the extracted line and the other blocks' schematics), at 600, 700 and 800 MHz:

| Corner | Loop gain a | Held reading | Live reading | Expected rise |
|---|---|---|---|---|
| tt | 0.191, 0.151, 0.185 | -1.31, -0.82, -0.80% | +5.15, +4.28, +4.07% | 5.1, 4.0, 5.0% |
| ss | 0.154, 0.143, 0.116 | +0.92, +0.14, -1.47% | +1.28, +3.08, +4.44% | 4.1, 3.8, 3.0% |
| ff | 0.169, 0.154, 0.140 | -1.71, -0.77, -0.24% | +3.19, +4.07, +4.30% | 4.5, 4.1, 3.7% |

Both readings at one frequency use the same injected sequence (about 10.06 ps rms), so they share their binomial draw. The live readings lie 0.3 to 2.4 points below the prediction, inside the spread of one draw.

## Check against the transistors

The `model_check` bench measures the same parameters at 800 MHz, then runs `benches/phase_step.sp`: the whole IP on transistors with the idle monitor and the logic in Icarus, started directly at the lock band with vctrl held at the model's lock point until the detector's release. The hold is the `loop` bench's preset switch, and it saves the hundred or so cycles that vctrl otherwise takes to come down from its operating point and the ringing that this long start leaves behind. Once the logic has declared lock and 8 more cycles have passed, a copy of the source delayed by 30 degrees is switched in while both copies sit at the same level. The bench takes the phase error of each of the next 24 cycles less its mean over the five before the step, and prints the largest difference from the model's response as a share of the step (`step_error_pct`), leaving out the step's own cycle.

The reference edges reach the detector through the receiver and the duty-cycle corrector, and the corrector spreads the source's step over several cycles and answers the line's own duty change. The bench therefore also runs `benches/model_front_step.sp`, the receiver, corrector and line with vctrl held at the lock point (the loop open), and measures two things there: the phase error after the same source step, and the error after a 20 mV step of vctrl at a buffered reference edge, which gives the line's taps with the corrector sensing `ph0` (`coupled_taps`). The model is then the plant with the pump near lock and those taps, driven by the open-loop error as its disturbance, so `model_check` does not run the line-alone step deck.

## Results

These figures are from the model in the sign-off run of this version (`signoff run signoff/quad_dll.toml`, benches `model` and `model_check`), with every parameter measured by block decks at the same corner on the extracted line and the other blocks' schematics. The step comparison runs the whole IP on transistors. In this version its deck runs without device bypass and with the divider behind its input buffer, and the step figure went from 8.1 to 2.5% at tt, from 7.9 to 9.7% at ss and from 7.3 to 3.0% at ff. Where three values are given, they are for 600, 700 and 800 MHz, and a is the small-signal gain near lock.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock band | 1, 0, 0 | 0, 0, 0 | 3, 1, 0 | |
| Line taps at 800 MHz | 0.15, 0.36, 0.22, 0.13, 0.06, 0.05, 0.02, 0.02 | 0.13, 0.36, 0.23, 0.13, 0.07, 0.04, 0.02, 0.03 | 0.17, 0.40, 0.20, 0.14, 0.05, 0.02, 0.01, 0.01 | |
| Pump near lock, at the lowest and highest lock point | 107 and 99 uA | 96 and 82 uA | 76 and 85 uA | |
| Loop gain a | 0.191, 0.151, 0.185 | 0.154, 0.143, 0.116 | 0.169, 0.154, 0.140 | |
| Overshoot after a release | 1.29, 0.07, 2.38% | 0.30, 0.08, 0% | 0, 0, 0% | |
| Bandwidth | 29.2, 25.6, 39.1 MHz | 22.9, 24.3, 20.9 MHz | 23.5, 25.3, 25.7 MHz | 15 to 50 MHz |
| Icp/C near lock, and the range for 5% and 15 to 50 MHz at every frequency | 0.130, 0.092 to 0.149 V/ns | 0.096, 0.083 to 0.150 V/ns | 0.125, 0.083 to 0.188 V/ns | |
| Static phase error | -2.7, -2.6, -2.3 ps | -9.2, -4.7, -0.8 ps | -3.3, -3.2, -2.8 ps | |
| Cold start to lock | 0.39, 0.15, 0.13 us | 0.17, 0.15, 0.11 us | 0.83, 0.34, 0.13 us | 20 us |
| Added random jitter (estimate, pads to phases) | not run | 1.91, 1.51, 1.16 ps | not run | 2 ps at ss |
| Step against the model, 800 MHz | 2.5% | 9.7% | 3.0% | 20% |

One Icp/C, 0.096 to 0.130 V/ns across the corners, now lies inside the range that every corner asks for, because the line bias holds the gain spread to 1.65 to 1 (`doc/failures/line-bias-gain-top.md`).

The added jitter in the table comes from `signoff sim signoff/quad_dll.toml model --corner ss` on this version (model, parameters from block decks on the extracted line and the other blocks' schematics, 3.4 CPU-minutes for the whole bench). The sign-off run before it left the receiver and corrector out and read 1.68, 1.26 and 0.87 ps. The blocks shared it out as follows.

| Block at ss | 600 MHz | 700 MHz | 800 MHz |
|---|---|---|---|
| line stages and dummy | 1.30 ps | 0.96 ps | 0.65 ps |
| their bias | 1.00 ps | 0.74 ps | 0.46 ps |
| corrector | 0.91 ps | 0.83 ps | 0.77 ps |
| pump | 0.29 ps | 0.30 ps | 0.28 ps |
| buffers | 0.19 ps | 0.19 ps | 0.19 ps |
| receiver | 0.11 ps | 0.11 ps | 0.11 ps |
| rms sum | 1.91 ps | 1.51 ps | 1.16 ps |

The line and its bias set the sum at 600 MHz, where the line's starving current is lowest. The corrector's share was 0.68 ps at 600 MHz before the receiver and the corrector took their low-threshold devices. Which of those changes raised it was not separated, and the sum at 600 MHz is now within 0.09 ps of the limit. The corrector's share is taken with the slews of its own loop at 800 MHz at every frequency, so it changes little, and the receiver's is small because the benches' 50 ps source edges are steep. The plots `doc/plots/phase_noise.png` (800 MHz, by block) and `doc/plots/jitter_transfer.png` come from the same record (`build/venv/bin/python benches/model.py plot FOLDER doc/plots`).

With 15 ps rms of input jitter and W = 46 ps (the W that the model's own flag deck measures at ff; the lock_window bench gives 26 ps there), a logic sample carries a phase flag 3.7% of the time, so L = 12 is the shortest run that jitter alone gives less than once in ten years. The logic's L of 20 meets that, but with the smaller W of the lock_window bench the choice should be made again.

## Run cost

The model benches share the CI budget with the transistor benches, so their decks are kept as short as their figures allow. In the sign-off run of this version, with four runs at a time on eight cores, the `model` bench took 5.5 to 7.0 CPU-minutes a corner, most of it in the pump deck (six transients of 9.6 ns at a 10 ps step at tt) and the line step deck. `model_check` took 11.5 to 12.3, of which the phase step took 4.5 to 6.5 and the front deck about 3.4.

Two cuts change no figure beyond the bounds that a run may move by.

1. The line step deck runs one transient for each lock point. It pauses half a period before the ten settling periods end, takes the next buffered reference edge as one period after the last, and sets the ramp of vctrl there while the run is paused. The deck used to find that edge in a transient of its own, which repeated the first ten periods of the second.
2. `model_check` no longer runs the line step deck. Its model of the phase step takes the line's taps from the front deck, with the corrector sensing `ph0`, so the line-alone taps only fed a printed comparison (`step_error_line_taps_pct`). The deck also ran its one lock point twice, because a list of one value is repeated for ngspice.

The table compares the sign-off run with runs of `signoff sim signoff/quad_dll.toml model --corner tt -j 1` after the cuts, and the same for `model_check` and for ss and ff (the model with its parameters from block decks on the extracted line and the other blocks' schematics, and the whole IP on transistors for the step). Every figure not listed is unchanged to its printed digits: loop gain, cold start, held monitor reading, added jitter at ss within 0.001 ps, and `step_error_pct` and `coupled_overshoot_pct` at every corner (8.11, 7.93 and 7.30%; 3.25, 0.17 and 0.29%).

| Figure at 600, 700, 800 MHz | tt | ss | ff | Bound |
|---|---|---|---|---|
| Bandwidth, sign-off run (MHz) | 29.196, 25.588, 39.072 | 22.826, 24.367, 20.925 | 23.434, 25.037, 25.802 | |
| Bandwidth after the cuts (MHz) | 29.163, 25.550, 39.105 | 22.861, 24.319, 20.909 | 23.517, 25.285, 25.730 | 0.5 MHz |
| Overshoot, sign-off run (%) | 1.35, 0.09, 2.33 | 0.30, 0.09, 0 | 0, 0, 0 | |
| Overshoot after the cuts (%) | 1.29, 0.07, 2.38 | 0.30, 0.08, 0 | 0, 0, 0 | 0.3 points |

The bandwidth and overshoot move only through the taps, by up to 0.009 a tap, because the ramp now starts at the predicted edge on a slightly different time grid.

CPU time depends on the load of the machine, so the cuts were also measured against the previous decks run beside them. With two runs at a time on a shared machine, `model` at tt took 2.66 CPU-minutes before and 2.54 after, its line step deck 58 s before and 44 s after, and `model_check` at tt 5.69 before and 5.15 after. The other runs after the cuts took 3.07 (`model`, ss), 3.51 (`model`, ff), 5.60 (`model_check`, ss) and 6.12 (`model_check`, ff) CPU-minutes. Scaled by the sign-off run's own share per deck, the cuts save about 0.5 CPU-minutes a corner of `model` and 1.4 to 1.8 of `model_check`, so both stay above their share of about 3.5 and 7. The planted loop capacitor fault still fails the bandwidth row after the cuts (69.2 MHz at 800 MHz and 52.8 MHz at 600 MHz at tt).

At ss the bench also runs the three noise decks. The receiver and corrector's cycle and noise decks take about 8 and 18 CPU-seconds there, and no other corner runs them.

The pump deck, the front deck and the phase step are as they were, because every shorter form that was tried moved a figure (`doc/failures/model-run-cost.md`).
