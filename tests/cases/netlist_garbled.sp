* Subcircuit that is never closed

.subckt buffer in out vdd vss
Np_a mid in vdd vdd pmos_lvt l=20n nfin=2
Nn_a mid in vss vss nmos_lvt l=20n nfin=2
Cw_mid mid vss {0.15f*wire}
