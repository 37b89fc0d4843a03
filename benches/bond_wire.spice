* BOND WIRE
* One wire of the package from a board net to a pad.
.subckt bond_wire board chip
rwire board wire 0.2
lwire wire chip 1n
.ends
