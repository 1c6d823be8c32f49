# Series MIM capacitors left a node with no DC path

The first band bank made its smallest bit from two 1 um MIM squares in series, because 1 um is the smallest MIM width and a single square is about 2 fF. The node between the two capacitors has no DC path, and the first closed-loop deck (scratch copy of the `loop` bench at tt) stopped at the operating point with a singular matrix at that node in `delay_stage`. The line bench had converged only by luck of gmin stepping. The centring code in `mon_front` had the same construction and failed the same way once the monitor was added.

The band bank now uses single capacitors of 2, 4, 8 and 16 fF with switches scaled to match, which doubles the band step. The two low bits of the centring code are NMOS gate capacitors. No MIM capacitor is now placed in series with another.
