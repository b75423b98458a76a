* deliberate test netlist: a device whose size cannot be read
.subckt garbled a b vss
xunread a b vss vss sg13_hv_nmos w={wunit} l=10u
xnolength a b vss vss sg13_hv_nmos w=1u
.ends garbled
