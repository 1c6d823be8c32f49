# Delay line: starved node runs out of swing near one period

With a single starved node in each stage, the node has to supply the whole quarter period of delay. It then slews for about half a period to reach the far rail, so at lock it arrives there just as the next edge comes in, and any slower setting leaves a triangle wave that loses its centre and drops edges. The `line_delay` bench at tt and 800 MHz lost edges at vctrl 0.74 V (band 0) with the starved output driving the next stage directly, and at vctrl 0.9 V (band 8) with a plain inverter after the starved node, while the same settings at 400 MHz ran cleanly.

We split the delay over two starved nodes in series and give each node its own band bank, so each node needs only about an eighth of a period and swings rail to rail with margin. Band 15 at 1.22 V now runs at 800 MHz with a stage delay of 0.34 of a period.
