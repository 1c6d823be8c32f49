# Smaller loop capacitor rings against the line bias

The first loop's gain per cycle was about 0.05 at tt, so it settled slowly and a loop run had to be long. We tried a loop capacitor of 0.5 pF (one of the four 16 um MIM squares) in scratch copies of the `loop` deck at tt, 800 MHz, which raises the gain to about 0.2. The loop rang instead of settling. After a -30 degree preset the phase error swung from -140 to +52 ps and back with a period of about 28 cycles, and it was still moving by 25 ps 60 cycles after lock detect.

The control voltage reaches the stages through `vbp`, a diode-connected node in `line_bias` that also carries the gates of every starving PMOS in the main line and the replica, about 1.5 pF in all. At 25 uA its time constant was about 5 ns, a pole near 35 MHz, close to the 25 MHz loop bandwidth that the smaller capacitor gives. The delay therefore lagged the control voltage by several cycles and the loop overshot.

Every branch of `line_bias` is now four equal units, so its curve from `vctrl` to `vbn` and `vbp` is unchanged and both nodes are four times faster. Widening each device by four instead moved the curve, because the narrow control devices do not scale with width in this PDK. The bias costs about 0.5 mW more.

With the faster bias the 0.5 pF capacitor settled at 800 MHz (`loop`, tt, all four points: 4.9 to 7.5 ps of phase error over the last 20 cycles), but at 600 MHz, where the line's delay gain is higher, the loop held a limit cycle of about 20 ps with a period of 10 cycles (`loop`, tt, 600 MHz, -30 degrees). With 1 pF both 600 MHz points settled within about 12 cycles of the release and then held a steady error. The capacitor is therefore 1 pF, a gain of about 0.1 a cycle at 800 MHz, which is below the 0.2 to 0.3 that a bandwidth of 15 to 50 MHz needs. The loop bandwidth stays an open item until the loop delay behind that limit cycle is found.
