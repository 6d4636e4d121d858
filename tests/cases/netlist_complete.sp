* Loaded buffer and a cell that calls it

.subckt buffer in out vdd vss
Np_a mid in vdd vdd pmos_lvt l=20n nfin=2 $ input stage
Nn_a mid in vss vss nmos_lvt l=20n nfin=2
Np_b out mid vdd vdd pmos_lvt l=20n nfin=4
Nn_b out mid vss vss nmos_lvt l=20n nfin=4
Cw_mid mid vss {0.15f*wire}
Cw_in in vss {0.6f*wire}
.ends buffer

.subckt chain in out vdd vss
X1 in a vdd vss buffer
X2 a
+ b vdd vss buffer
X3 vss vdd b c INVx1_ASAP7_75t_L
Rout c d {1k*rscale}
X4 d out vdd vss buffer
Cw_a vss a {0.6f*wire}
Cw_b b 0 {1f*wire}
Cw_c c vss {2f*wire}
.ends chain
