* CML to CMOS buffer

.subckt cml2cmos inp inn ibuf out vdd vss
* input pair, nmos for a common mode near 0.53 V
Nm1 outn inp tail vss nmos_lvt l=20n nfin=8 $ full switching at 0.3 V swing
Nm2 outp inn tail vss nmos_lvt l=20n nfin=8 $ full switching at 0.3 V swing
Nmt tail ibuf vss vss nmos_lvt l=40n nfin=24 $ six times the 25 uA reference
R1 vdd outn {2k*rscale}
R2 vdd outp {2k*rscale}

* AC coupling into self-biased inverters, so the slicing point sits at
* each inverter's own threshold at every corner. While an inverter rests at a
* rail, its feedback resistor pulls the input back to that threshold. With
* 10 fF and 50 k the input kept a third of its swing, and below 1.5 GHz the
* edges came from that drift rather than from the ring. 10 fF and 500 k held
* the swing but left the vco deck's operating point unsolvable at ff.
C1 outp ina {50f*cscale} $ in series with the inverter's input, little load on the pair
C2 outn inb {50f*cscale}
R3 ina sa {100k*rscale} $ 5 ns with C1, a small drift in a half period at 0.95 GHz
R4 inb sb {100k*rscale}
Npa sa ina vdd vdd pmos_lvt l=20n nfin=2 $ gain stage, modest crowbar current
Nna sa ina vss vss nmos_lvt l=20n nfin=2 $ gain stage, modest crowbar current
Npb sb inb vdd vdd pmos_lvt l=20n nfin=2 $ twin keeps the pair loads equal
Nnb sb inb vss vss nmos_lvt l=20n nfin=2 $ twin keeps the pair loads equal

* output chain
Np2 s2 sa vdd vdd pmos_lvt l=20n nfin=2 $ fanout about 2
Nn2 s2 sa vss vss nmos_lvt l=20n nfin=2 $ fanout about 2
Npd sd sb vdd vdd pmos_lvt l=20n nfin=2 $ dummy, equal load on sb
Nnd sd sb vss vss nmos_lvt l=20n nfin=2 $ dummy, equal load on sb
Np3 s3 s2 vdd vdd pmos_lvt l=20n nfin=4 $ fanout about 2
Nn3 s3 s2 vss vss nmos_lvt l=20n nfin=4 $ fanout about 2
Np4 out s3 vdd vdd pmos_lvt l=20n nfin=8 $ divider clock or prescaler plus 2 fF pin
Nn4 out s3 vss vss nmos_lvt l=20n nfin=8 $ divider clock or prescaler plus 2 fF pin

Cw_tail tail vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_ina ina vss {0.15f*wire}
Cw_inb inb vss {0.15f*wire}
Cw_sa sa vss {0.15f*wire}
Cw_sb sb vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_sd sd vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
.ends cml2cmos
