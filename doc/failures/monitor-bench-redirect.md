# Comparison in a control-block let

The first cut of `benches/strongarm.sp` formed each decision with `let decision = out_max > supply/2`. ngspice took the `>` as an output redirect, so every decision came out empty (`&decision: no such variable`) while the bisection, which used `>` inside an `if`, still ran. We now write the comparison as `gt` in both places.

Run: `strongarm`, scratch copy in plain ngspice at tt.
