* Two buffers joined by an unloaded net

.subckt buffer in out vdd vss
Np_a mid in vdd vdd pmos_lvt l=20n nfin=2
Nn_a mid in vss vss nmos_lvt l=20n nfin=2
Np_b out mid vdd vdd pmos_lvt l=20n nfin=4
Nn_b out mid vss vss nmos_lvt l=20n nfin=4
Cw_mid mid vss {0.15f*wire}
.ends buffer

.subckt chain in out vdd vss
X1 in link vdd vss buffer
X2 link out vdd vss buffer
.ends chain
