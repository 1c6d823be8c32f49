# Lone switches lose the pump current at the top of the range

The first pump used a single NMOS switch on each dn path and a single PMOS switch on each up path, with a hold switch in series with each. In a DC sweep of the pump at ss, with vctrl held by a source at 1.3 V, the dn switches dropped almost 0.9 V and the up current fell to 43 uA against 58 uA for dn. Every switch is now a transmission gate driven by the detector's true and complement outputs, and one wide hold gate pair serves both currents on a shared node. The up units also run at half the unit current, two diode units on 10 uA and twelve source units, which keeps them out of triode at vdd = 1.71 V. The DC mismatch is now within +3% and -6% at tt and reaches -13% only at ss with vctrl at 1.3 V.
