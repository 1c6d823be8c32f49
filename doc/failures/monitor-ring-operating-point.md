# Ring bench without an operating point

The first `monitor_ring` deck held `mode_ring` high from time zero. A closed ring has no stable DC solution, so gmin and source stepping both failed and the transient operating point ran for more than ten minutes without finishing (scratch copy of `monitor_ring`, tt). The deck now starts with both mode inputs low, where the multiplexer holds the replica input low, and raises `mode_ring` at 2 ns. The operating point then converges at once and the ring starts from the idle state, as it does in use.
