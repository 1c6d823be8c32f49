# Comparison in a control-block let

The first cut of `benches/cosim_smoke.sp` built the band code with `let band_code = (b3_lock > 0.9)*8 + ...` in its `.control` block. ngspice read the `>` as an output redirect, wrote a stray file named `0.9)*8` in the working folder and then reported `&band_code: no such variable`. We now write the comparison as `gt`, which ngspice evaluates as an operator.

Run: `cosim_smoke`, plain ngspice from the project root (logic only, no corner).
