# Minimum detector pulse too long

The first reset path was a NOR of the two set nodes, two delay inverters, one more inverter and a three-input NAND with the release term. The pfd bench at tt gave a minimum pulse of about 300 ps, because every stage drove several gates with weak devices. Removing the delay inverters alone still left 190 ps. The loop is now closed by one OAI gate, rst = not((set_up_n or set_dn_n) and ok), with the release term computed off the loop, and the set nodes have wider pull-ups. The minimum pulse is 133 ps at tt, 99 ps at ff and 176 ps at ss.
