# Preset search stopped on a band too slow to run

The loop bench's script finds the preset band with the line bench before each run. Its first version asked for band 15 at 0.9 V and 800 MHz to bound the search (`loop` bench at tt). A stage that slow never completes its swing within half a period, so the taps showed no edge and the bench's measures failed, which stopped the whole run.

The search now walks up from band 0, as the logic's search does, and takes the first band whose delay at 0.9 V reaches one period. A line bench whose taps show no edge is read as a delay longer than the period, because that is the only way the line bench loses its edges, and any other failure still stops the run.
