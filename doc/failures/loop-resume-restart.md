# Loop run simulated twice when lock never came

The `loop` deck stops at lock detect and resumes for a fixed number of cycles. In its first form it resumed whatever happened, and a `resume` after a transient that had already reached its end starts the whole transient again. In that second pass `d_cosim` reported mismatched input and output counts (12/0 and 11/0), so the logic no longer acted, and the waveforms written came from that pass. Every run that never declared lock (ss at 800 MHz) therefore cost twice its time, about 6.5 CPU-minutes, and its figures came from a loop with no working logic.

The deck now resumes only when the transient stopped before its end, and the bench fails if ngspice reports a mismatched co-simulation.
