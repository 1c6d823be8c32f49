# Alternate clock edges moved by the logic divider

In lock the loop's phase error alternated by 3 to 5 ps from one cycle to the next at every corner, and the reference period alternated with it, by 2.5 to 3 ps between even and odd cycles (loop runs of the sign-off run). A delay-locked loop compares each edge with the one a period before, so every change of the input period appears in its error.

The divider that makes the logic clock hung directly on ck_in. Its first toggle stage puts the clock on four gates whose other terminals sit at different levels in its two states, so ck_in's driver saw a load that changed every cycle. The divider now takes ck_in through two small inverters of its own. The alternation fell to 0.02 ps, and the hold error at tt, 800 MHz, 40% input and -30 degrees from 7.4 to 3.0 ps, and at tt, 600 MHz, +30 degrees from 9.9 to 4.5 ps (`signoff sim signoff/quad_dll.toml loop --corner tt`, extracted line), for about 0.02 mW.
