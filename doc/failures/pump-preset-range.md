# Preset above the window and too slow to land

The preset divider gave about 0.72 vdd, which is 1.36 V at ff and lies above the window and the control range. The logic holds preset for four logic cycles, about 20 ns at 800 MHz, and every band must start inside the window near its top.

The divider is now about 0.6 vdd, three resistor units over two so that the ratio follows the units rather than their sheet resistance. The first version kept a PMOS pass switch between the tap and vctrl. In a scratch transient at tt, vctrl rose from 0.5 V to only 0.63 V in 11 ns, because the pass switch had the tap's 0.96 V as its only gate drive and the PMOS threshold is close to 1 V.

The divider now connects to vctrl directly, with a PMOS header and an NMOS footer that both see the full supply as gate drive while preset is asserted. When preset is low both are off and the resistors only add their capacitance to vctrl. In the `charge_pump` bench (schematic), vctrl ends the 20 ns preset at these voltages from 0.5 V and from 1.3 V:

| Corner | Preset | Difference between the two starts |
|---|---|---|
| tt | 1.105 V | 0.12 mV |
| ss | 1.078 V | 0.56 mV |
| ff | 1.142 V | 0.11 mV |

The tap sits slightly above 0.6 vdd because the footer drops more than the header. At ff it is 58 mV below the window's planned high threshold of 1.2 V.

## With two loop capacitors

Doubling the loop capacitor to two 0.35 pF units doubled the preset's time constant, and the sign-off run found the presets from 0.5 V and from 1.3 V still 23.1 mV apart after 20 ns at ss, against 10 mV (`pump_preset_settled`). The divider now has twice the units and switches, six over four, so its level is unchanged and its resistance halved. The spread is 4.6, 9.1 and 1.2 mV at tt, ss and ff, with the preset at 1.06 to 1.14 V (`signoff sim signoff/quad_dll.toml charge_pump --corner tt,ss,ff`).
