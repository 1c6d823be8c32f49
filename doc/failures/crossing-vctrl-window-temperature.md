# Control-voltage window thresholds move with temperature

The thresholds are diode drops of low-threshold devices at 10 uA, one PMOS drop below the supply for `high` and one NMOS drop above ground for `low`. Their drops follow temperature, so the crossings that pair cold with slow devices, or hot with fast ones, move them furthest (`make crossings`, vctrl_window bench, schematic):

| Crossing | v_low | v_high |
|---|---|---|
| `ss_cold` | 0.639 V | 0.926 V |
| `ff_hot_low` | 0.521 V | 1.265 V |
| `ss_fast_rc` | 0.570 V | 1.178 V |
| `ff_slow_rc` | 0.596 V | 1.267 V |

The rows allow 0.54 to 0.65 V and 1.15 to 1.28 V. At `ss_cold` the high threshold lies 0.78 V below the supply and misses by 0.22 V, and at `ff_hot_low` the low threshold misses by 19 mV. The low threshold already spans 118 mV over the crossings against the 110 mV that its row allows, so no shift of the drop alone can hold it. The window is meant to follow the pump's compliance, which also shrinks at cold, so the row and that intent differ there. The bands bench at `ss_cold` shows the cost: between the thresholds moved inward by their mismatch (0.68 to 0.90 V) band 0 reaches only 831 MHz against 840, and bands 0 and 1 leave a gap from 688 to 707 MHz (overlap -18.5% against 20%). A threshold with a smaller temperature coefficient (a ratio of the supply, or a drop at a current that rises with temperature) would be needed, and the bands bench would have to be rerun with it.

## Fix of the high threshold

The high threshold is now 4/11 of the way from a strongly inverted low-threshold NMOS diode to vdd. The diode's drop of about 0.9 V hardly moves with temperature, and only 4/11 of the supply's tolerance reaches the threshold. The `vctrl_window` bench gives these thresholds (`signoff sim benches/crossings.toml vctrl_window --corner tt,ss,ff,ss_cold,ff_hot_low,ss_fast_rc,ff_slow_rc --samples 0`, schematic):

| Corner | v_low | v_high |
|---|---|---|
| tt | 0.588 V | 1.238 V |
| ss | 0.571 V | 1.213 V |
| ff | 0.597 V | 1.263 V |
| `ss_cold` | 0.640 V | 1.178 V |
| `ff_hot_low` | 0.524 V | 1.199 V |
| `ss_fast_rc` | 0.571 V | 1.252 V |
| `ff_slow_rc` | 0.597 V | 1.231 V |

The high threshold now meets its row everywhere. The low threshold is unchanged and still misses at `ff_hot_low`. The bands bench at `ss_cold` is covered in `crossing-bands-ss-cold.md`.
