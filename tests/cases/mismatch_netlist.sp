* Four placed cells and a block beside them, for the mismatch bench's netlist tests
.subckt cell inp inn outp outn tail vdd vss
Nin_p outn inp tail vss nmos_lvt l=20n nfin=4 $ pair
Nin_n outp inn tail vss nmos_lvt l=20n nfin=4
+ $ continued
Cw_tail tail vss {0.15f*wire}
.ends cell

.subckt ring vctrl outp outn vdd vss
Xc1 outn outp o1p o1n t1 vdd vss cell
Xc2 o1p o1n o2p o2n t2 vdd vss cell
Xc3 o2p o2n o3p o3n t3 vdd vss cell
Xc4 o3p o3n outp outn t4 vdd vss cell
Ntail_a t1 vctrl vss vss nmos_lvt l=40n nfin=8
Ntail_b t2 vctrl vss vss nmos_lvt l=40n nfin=8
.ends ring

.subckt other a vdd vss
Np a a vdd vdd pmos_lvt l=20n nfin=1
.ends other
