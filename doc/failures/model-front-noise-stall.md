# Receiver and corrector noise decks stall under the sign-off run's settings at ss

The added-jitter estimate sums every block from the pads to the phases. The receiver and corrector take their trip points from DC sweeps of copies of each stage and then run `.noise` there. At ss (1.71 V, 125 C, high resistance) the sweeps stalled in gmin stepping under `signoff sim`: the `model` bench ran for more than 20 minutes on its front deck without an answer, and the kit's resistor models reported expressions out of range (`out of range for ^` in the corrector's input resistor). The same deck run by ngspice with its default start-up settings finished in under a minute with no gmin stepping at all, so the difference lies in the simulator settings that the sign-off run gives every deck, not in the circuit.

Moving the receiver and corrector's own loop into a deck of its own (`benches/model_front_cycle.sp`), so that the DC sweeps no longer carry it, did not cure the stall. The loop deck finished, and the sweeps of the noise deck still took gmin stepping at every point.

The front decks now run only in the `model_front` bench, which no row reads. The `model` bench sums the line, bias, pump and buffers, as before the review, and the item stays open as `review-added-jitter-front` in `signoff/pending`. Run outside the sign-off settings on the corrector before its freeze, the whole sum came to 1.48 to 1.71 ps at ss.
