* Two-cell ring with a DAC in each cell and a replica DAC

.subckt vco_dac tail bias b0 vss
Nbase0 tail bias vss vss nmos_lvt l=40n nfin=16 $ fixed unit
Nsw0 tail b0 sw0 vss nmos_lvt l=20n nfin=8
Nb0u0 sw0 bias vss vss nmos_lvt l=40n nfin=16
Cw_sw0 sw0 vss {0.15f*wire}
.ends vco_dac

.subckt vco_dac_replica tail bias b0 vss
Nbase0 tail bias vss vss nmos_lvt l=40n nfin=4
Nb0u0 tail bias vss vss nmos_lvt
+ l=40n nfin=4
.ends vco_dac_replica

.subckt vco vctrl b0 ivco outp outn vdd vss
Xcell1 outn outp o1p o1n t1 vdd vss vco_cell
Xcell2 o1p o1n outp outn t2 vdd vss vco_cell
Xdac1 t1 ivco b0 vss vco_dac
Xdac2 t2 ivco b0 vss vco_dac
Xdac_rep rtail ivco b0 vss vco_dac_replica
Nrep_in vbp vdd rtail vss nmos_lvt l=20n nfin=48
.ends vco
