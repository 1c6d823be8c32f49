# Loop bandwidth below 15 MHz at every corner

This one is open. The `model` bench at each corner gives the loop gain a = Icp·K_DL/C at the lock point of 600, 700 and 800 MHz, and from it the bandwidth. With the line, pump and windows of this version the bandwidth is 8.7 to 8.9 MHz at tt, 6.0 to 6.8 MHz at ss and 10.2 to 11.6 MHz at ff, against 15 to 50 MHz (`signoff sim signoff/quad_dll.toml model --corner tt`, and the same at ss and ff).

The band search walks up from band 0 and stops at the first band whose delay at the low threshold reaches the period, so every lock point lands in the bottom tenth of the control window, 0.60 to 0.68 V. The line's delay gain there is 840 to 1970 ps/V, and with 51 to 67 uA of pump current on 0.95 to 1.20 pF the loop removes only 0.046 to 0.110 of the phase error a cycle, where 15 MHz at 800 MHz needs about 0.12.

The fix belongs to the pump and the loop capacitor, whose ratio Icp/C must rise about three times, or to the band plan, so that lock sits where the line's gain is higher. The earlier note on the bias pole shows that a smaller capacitor rang against `line_bias` at 600 MHz with the first line, so any change must be checked with the `loop` bench at 600 MHz as well. No attempt has been made on the circuits from the model's side, and the row stays pending. Its worst figure is 6.0 MHz at ss and 800 MHz.
