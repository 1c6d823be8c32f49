# Receiver duty offset behind its coupling capacitors

Coupling the receiver's inputs through 0.2 pF capacitors onto a mid-supply bias made its duty independent of the input common mode. The `clock_rx` bench reads the same duty at 0.6 and 1.2 V at every corner, where the direct-coupled receiver gave 55.6% and 92.5% at 0.4 V peak-to-peak (tt).

A duty offset of its own is still left with a 50% input, because the amplifier's rise and fall still differ. The bias point sets it. With in_p about 25 mV below in_n, which keeps the output low when the clock stops, the bench gives 49.4% at tt, 50.8% at ss and 49.3% at ff with 0.4 V peak-to-peak, and 50.7%, 53.7% and 48.9% with 1.2 V. A bias a little above mid-supply traded the offset at ss against the one at ff (0.95 V at tt gave 47.9% at ff), so we kept the simpler divider. The corrector takes the rest out, and the `dcc` bench runs with the receiver in front of it.

Note that the coupling needs a few time constants (about 10 ns) after the clock starts, because the capacitors charge to the first input level. The benches therefore measure the receiver from the 40th input cycle and release the corrector after 30 ns.

With equal inputs the first version had no defined output without a clock. In a scratch run of the `loop` bench at tt (800 MHz, 40% input, -30 degrees) its operating point also left the lock window's cross-coupled gates at their balance point, where they drew 6.6 mA, and the loop never declared lock (17.0 mW). With in_p 25 mV low the operating point is the ordinary one, and the same run locks in 48 cycles with 50.0% duty on every output and 5.22 mW in all. Note that the lock window can still settle at that balance point whenever the operating point happens to land there.
