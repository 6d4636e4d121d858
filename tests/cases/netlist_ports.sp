* Call with a node missing

.subckt buffer in out vdd vss
Np_a out in vdd vdd pmos_lvt l=20n nfin=2
Nn_a out in vss vss nmos_lvt l=20n nfin=2
.ends buffer

.subckt chain in out vdd vss
X1 in mid vdd buffer
X2 mid out vdd vss buffer
Cw_mid mid vss {0.15f*wire}
.ends chain
