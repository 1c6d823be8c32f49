# Centring steps of a tenth of a picosecond

The centring bank moved behind the edge stages kept its two NMOS gate capacitors for the low bits. On the full-swing `del_b` node the code 16 to 17 step was 0.15 ps and 16 to 18 was 0.8 ps, against about 3 ps intended, while one minimum MIM moved the edge by about 15 ps (scratch runs at tt, band 3, vctrl 0.852 V). The gate capacitor only loads the node above the NMOS threshold, so a rising edge sees it for a small part of its swing.

Every bit is now made of unit MIMs (1 by 1 um), 1, 2, 4, 8 and 16 of them, and the second inverter is four times the first, so one unit is about 3 to 4 ps. The switches are half a micron wide per unit.
