# Phase-domain model

The model in `quad_dll/model.py` follows the loop one input cycle at a time. Every cycle the line launches the reference edge through the four stages, and the detector compares that feedback edge with the next reference edge. The phase error is the line's delay less the period, e = D(band, vctrl) − T, with e > 0 when the feedback edge is late. The pump then moves the control voltage by

    Δvctrl = (Icp_up · t_up − Icp_dn · t_dn) / C

where both detector outputs pulse for at least the minimum pulse t_min and the leading one for |e| longer. A higher vctrl shortens the line, so a late feedback edge raises vctrl. The detector is modelled as a tri-state machine on the edges themselves, so a missing edge, a stale edge after the release or a pulse long enough to set `stall` behaves as it does on transistors.

## Loop gain and bandwidth

Near lock the loop is first order. One cycle removes the share

    a = Icp · K_DL / C

of the phase error, where K_DL = |dD/dvctrl| is the delay gain of the four stages at the lock point and Icp the mean of the up and dn currents. After the input is delayed by a step Δ, the detector sees −Δ in that cycle and a·Δ·(1 − a)^(k−1) in the k-th cycle after it. The closed loop from a change of the period to the line's delay is H(z) = a·z⁻¹ / (1 − (1 − a)·z⁻¹), and the bandwidth that the rows use is the −3 dB frequency of H, close to a·f/2π. The transfer from the input's phase to the output's phase is z⁻¹ + a·(1 − z⁻¹)/(z − 1 + a). It is flat to well past the bandwidth and peaks by 2a/(2 − a) at half the clock frequency.

A pump whose up and dn currents differ holds the loop at a static phase error, because in lock the up pulse must carry as much charge as the dn pulse:

    e_static = t_min · (Icp_dn / Icp_up − 1)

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
| loop_cap_pf | `model_pump.sp` | a held pump with 10 uA for 2 ns |
| pulse_min_ps, release_ps | `model_pump.sp` | width of the lagging output, and the detector's reset release after a reference edge |
| noise densities | `model_noise.sp` | `.noise` of starved nodes, buffer nodes and the pump, each held at mid-supply by a noiseless 1 kΩ sense resistor, at each lock point (slow corner only) |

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

| Source | Path to the output |
|---|---|
| line stages and their bias | 1 − H, the loop corrects the line's delay |
| dummy stage | input to output, as input jitter |
| output buffer | direct |
| reference buffer | H, the loop follows it |
| pump charge in each minimum pulse | H, divided by Icp |

The receiver and the duty-cycle corrector are not in the estimate yet.

## Monitor counts

`Monitor` compares each period with the replica's delay, d = D + offset + (centre − 16)·step + (trim − ½)·Δtrim, and gives "r0 leads" when the period is shorter. In ring mode the replica runs twice a period with the multiplexer, dummy and ring inverter. The reading is σ = Δd/(Φ⁻¹(p1) − Φ⁻¹(p2)) with Δd = (2¹⁶·T/8)(1/N1 − 1/N2). For σ = 10 ps, Δd = 20 ps and a 4 ns ring at 800 MHz, one count of n1 moves the reading by about 0.2% and one ring count by about 1.9%.

## Monitor sequence

`monitor_sequence` runs the monitor's measurement on the plant at its lock point, with Gaussian period jitter on the input and the loop live from the start. The sequence is the logic's own: the pump hold (or none), centring windows of 100 comparisons in each trim state, searched from the middle code by steps of 8, 4, 2 and 1 until n1 + n2 lies between 85 and 115, and then one window of 1,000 comparisons in each trim state. Every window opens after a clear cycle and is read three logic cycles after it closes, and the loop keeps running through those gaps. The bench reads the window lengths, waits and bounds from `rtl/monitor_control.sv`.

The replica's delay follows vctrl as the main line's does. At the lock point it sits at T − 10 ps (trim 0) and T + 10 ps (trim 1), moved by its offset and the centring code. Each comparison sets the period just ended against the replica's delay for the edge that began it, so with a live loop the replica carries the correction that the loop made for the periods before. The reading is σ = (d1 − d2)/(Φ⁻¹(n1/1000) − Φ⁻¹(n2/1000)), and its error is taken against the rms of the periods that the two windows actually compared.

With the pump held, the line's delay is frozen and the reading is off only by the binomial spread, about 3.4% rms at 10 ps. With the loop live, the comparison sees the phase error e = D − T, whose spread is σ·√(2/(2 − a)), so the reading comes out high by that factor (5 to 10% for a of 0.2 to 0.34). The bench prints both errors at each frequency (`monitor_hold_error_pct`, `monitor_live_error_pct`) and the expected rise (`monitor_tracking_pct`), with seed 7. Only the held reading has a row (`monitor_hold_model`, within 10%).

These are from `signoff sim signoff/quad_dll.toml model` at each corner (model, parameters from the schematic's block decks), at 600, 700 and 800 MHz:

| Corner | Loop gain a | Held reading | Live reading | √(2/(2 − a)) − 1 |
|---|---|---|---|---|
| tt | 0.279, 0.223, 0.196 | +0.42, -0.50, +0.53% | +5.63, +5.61, +4.51% | 7.8, 6.1, 5.3% |
| ss | 0.207, 0.170, 0.134 | -1.20, -0.41, +0.70% | +4.55, +4.22, +1.07% | 5.6, 4.5, 3.5% |
| ff | 0.328, 0.290, 0.227 | -0.41, -0.61, -0.65% | +7.67, +5.82, +5.86% | 9.4, 8.2, 6.2% |

Both readings at one frequency use the same injected sequence (about 10.06 ps rms), so they share their binomial draw. The live readings lie 0.3 to 2.4 points below the prediction, inside the spread of one draw.

## Check against the transistors

The `model_check` bench measures the same parameters at 800 MHz, then runs `benches/phase_step.sp`: the whole IP on transistors with the idle monitor, the logic in Icarus started directly at the band that the line alone gives, and no initial condition on vctrl, so vctrl starts from the preset that the logic applies through its bias wait. Once the logic has declared lock and 8 more cycles have passed, a copy of the source delayed by 30 degrees is switched in while both copies sit at the same level. The bench takes the phase error of each of the next 24 cycles less its mean over the five before the step, and prints the largest difference from the model's step response as a share of the step (`step_error_pct`), leaving out the step's own cycle.

The reference edges reach the detector through the receiver and the duty-cycle corrector, which the model does not hold, and the corrector spreads the source's step over several cycles. The bench therefore also drives the model with the reference periods that the detector actually saw and prints that comparison as `step_error_tracked_pct`. Only `step_error_pct` is judged.

## Results

These figures are from the model, with every parameter taken from the schematic's block decks at the same corner, in the `model` and `model_check` runs of the sign-off run that `.ci/run` made on this version. The step comparison is from `signoff sim signoff/quad_dll.toml model_check` at each corner, the whole IP on transistors. At tt the bench printed only `step_error_pct`, and the figure on the reference edges was taken from the same run's waveforms with the bench's present code. Where three values are given, they are for 600, 700 and 800 MHz.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock band | 4, 2, 1 | 2, 1, 0 | 6, 4, 3 | |
| Loop gain a | 0.281, 0.231, 0.202 | 0.213, 0.175, 0.138 | 0.339, 0.305, 0.239 | |
| Bandwidth | 31.7, 29.4, 28.8 MHz | 23.0, 21.5, 18.9 MHz | 40.1, 40.9, 34.9 MHz | 15 to 50 MHz |
| Static phase error | -5.0, -6.7, -6.7 ps | -12.2 ps | -5.4 ps | |
| Cold start to lock | 0.93, 0.49, 0.28 us | 0.54, 0.30, 0.13 us | 1.31, 0.82, 0.58 us | 20 us |
| Added random jitter (estimate) | not run | 1.57, 1.37, 1.36 ps | not run | 2 ps at ss |
| W, early and late | 46, 46 ps | 88, 94 ps | 46, 46 ps | |
| Chosen K, M, L | 3, 3, 11 | 3, 3, 3 | 3, 3, 11 | |
| Step against the model, 800 MHz | 21.5% (16.8% on the reference edges) | 38.9% (25.0% on the reference edges) | 18.2% (7.7% on the reference edges) | 20% |

In an earlier ss run of the `model` bench, on the same line and bias, the line stages gave about 1.0 ps of the added jitter and their bias about 0.7 ps, the dummy stage 0.5 to 0.6 ps, and the buffers and the pump less than 0.2 ps each. The plots `doc/plots/phase_noise.png` (800 MHz) and `doc/plots/jitter_transfer.png` come from the model record of the ss `model` run of the sign-off run (`build/venv/bin/python benches/model.py plot FOLDER doc/plots`, with FOLDER that run's folder).

With 15 ps rms of input jitter and W = 46 ps (the W that the model's own flag deck measures at ff; the lock_window bench gives 26 ps there), a logic sample carries a phase flag 2.4% of the time, so L = 11 is the shortest run that jitter alone gives less than once in ten years. The logic's L of 20 meets that, but with the smaller W of the lock_window bench the choice should be made again.
