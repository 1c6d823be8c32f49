# Line delay read long before the bias settled

The first `model_line` deck measured each point on the first edges after three clock periods. At tt, band 0 and 0.892 V with a 700 MHz input it read 1705 ps, while the `line_delay` bench, which waits six periods, gave 1495 ps at the same point. At 600 MHz and 0.756 V it read 2042 ps after three periods, 2038 ps after four and 1918 ps after six. The model's delay gain came out at 22,000 ps/V at 600 MHz from those points, and the loop gain at 1.46, which no first-order loop can have.

The transient starts from the operating point with the line idle. Once the stages switch they draw their current in pulses, and `vbn` and `vbp`, with their decoupling and the gates of both lines on them, take several periods to settle to the switching average. The lower the control voltage, the smaller the bias current and the longer this takes.

The deck now waits six periods before it measures, as the `line_delay` bench does, and the model averages points closer than 10 mV, because two points measured with different input frequencies 1 mV apart put a kink into the fitted curve. With the line of this version the tt lock points give 1631, 1411 and 1237 ps/V at 600, 700 and 800 MHz (`signoff sim signoff/quad_dll.toml model --corner tt`).
