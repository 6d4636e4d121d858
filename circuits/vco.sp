* Ring oscillator, four CML cells

* delay cell
* Every ring, DAC, replica and V-to-I device is ten times the first cut at the same frequency, since the
* first cut's cells alone gave 5 to 6.5 ps of jitter at about 0.4 mW.
.subckt vco_cell inp inn outp outn tail vbp vdd vss
Nin_p outn inp tail vss nmos_lvt l=20n nfin=1920 $ minimum length for gain at the top band
Nin_n outp inn tail vss nmos_lvt l=20n nfin=1920
* Symmetric loads at 160 nm set a swing near 0.3 V at the ring's current density and lower flicker noise.
Nld_pd outn outn vdd vdd pmos_lvt l=160n nfin=1920
Nld_pc outn vbp vdd vdd pmos_lvt l=160n nfin=1920
Nld_nd outp outp vdd vdd pmos_lvt l=160n nfin=1920
Nld_nc outp vbp vdd vdd pmos_lvt l=160n nfin=1920
Cw_tail tail vss {0.15f*wire}
.ends vco_cell

* tail DAC, 5 fixed units plus 2^k units for bit k
* Its devices are 9.25 times the first cut's against the cells' ten, since the fixed wire and buffer loads
* no longer slow the wider ring and the band plan must stay where the first cut put it.
.subckt vco_dac tail bias vtune b0 b1 b2 b3 b4 vss
* fixed units for band 0
Nbase0 tail bias vss vss nmos_lvt l=40n nfin=148 $ unit tail, 40 nm against flicker noise
Nbase1 tail bias vss vss nmos_lvt l=40n nfin=148
Nbase2 tail bias vss vss nmos_lvt l=40n nfin=148
Nbase3 tail bias vss vss nmos_lvt l=40n nfin=148
Nbase4 tail bias vss vss nmos_lvt l=40n nfin=148
* bit 0
Nsw0 tail b0 sw0 vss nmos_lvt l=20n nfin=74 $ scaled with its bit for equal drop
Nb0u0 sw0 bias vss vss nmos_lvt l=40n nfin=148
* bit 1
Nsw1 tail b1 sw1 vss nmos_lvt l=20n nfin=148 $ scaled with its bit for equal drop
Nb1u0 sw1 bias vss vss nmos_lvt l=40n nfin=148
Nb1u1 sw1 bias vss vss nmos_lvt l=40n nfin=148
* bit 2
Nsw2 tail b2 sw2 vss nmos_lvt l=20n nfin=296 $ scaled with its bit for equal drop
Nb2u0 sw2 bias vss vss nmos_lvt l=40n nfin=148
Nb2u1 sw2 bias vss vss nmos_lvt l=40n nfin=148
Nb2u2 sw2 bias vss vss nmos_lvt l=40n nfin=148
Nb2u3 sw2 bias vss vss nmos_lvt l=40n nfin=148
* bit 3
Nsw3 tail b3 sw3 vss nmos_lvt l=20n nfin=592 $ scaled with its bit for equal drop
Nb3u0 sw3 bias vss vss nmos_lvt l=40n nfin=148
Nb3u1 sw3 bias vss vss nmos_lvt l=40n nfin=148
Nb3u2 sw3 bias vss vss nmos_lvt l=40n nfin=148
Nb3u3 sw3 bias vss vss nmos_lvt l=40n nfin=148
Nb3u4 sw3 bias vss vss nmos_lvt l=40n nfin=148
Nb3u5 sw3 bias vss vss nmos_lvt l=40n nfin=148
Nb3u6 sw3 bias vss vss nmos_lvt l=40n nfin=148
Nb3u7 sw3 bias vss vss nmos_lvt l=40n nfin=148
* bit 4
Nsw4 tail b4 sw4 vss nmos_lvt l=20n nfin=1184 $ scaled with its bit for equal drop
Nb4u0 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u1 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u2 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u3 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u4 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u5 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u6 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u7 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u8 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u9 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u10 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u11 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u12 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u13 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u14 sw4 bias vss vss nmos_lvt l=40n nfin=148
Nb4u15 sw4 bias vss vss nmos_lvt l=40n nfin=148
* control current
Ntune tail vtune vss vss nmos_lvt l=40n nfin=888 $ four times the V-to-I diode
Cw_sw0 sw0 vss {0.15f*wire}
Cw_sw1 sw1 vss {0.15f*wire}
Cw_sw2 sw2 vss {0.15f*wire}
Cw_sw3 sw3 vss {0.15f*wire}
Cw_sw4 sw4 vss {0.15f*wire}
.ends vco_dac

* replica DAC at quarter size
.subckt vco_dac_replica tail bias vtune b0 b1 b2 b3 b4 vss
* fixed units for band 0
Nbase0 tail bias vss vss nmos_lvt l=40n nfin=37 $ quarter of the cell's unit
Nbase1 tail bias vss vss nmos_lvt l=40n nfin=37
Nbase2 tail bias vss vss nmos_lvt l=40n nfin=37
Nbase3 tail bias vss vss nmos_lvt l=40n nfin=37
Nbase4 tail bias vss vss nmos_lvt l=40n nfin=37
* bit 0
Nsw0 tail b0 sw0 vss nmos_lvt l=20n nfin=37 $ scaled with its bit for equal drop
Nb0u0 sw0 bias vss vss nmos_lvt l=40n nfin=37
* bit 1
Nsw1 tail b1 sw1 vss nmos_lvt l=20n nfin=74 $ scaled with its bit for equal drop
Nb1u0 sw1 bias vss vss nmos_lvt l=40n nfin=37
Nb1u1 sw1 bias vss vss nmos_lvt l=40n nfin=37
* bit 2
Nsw2 tail b2 sw2 vss nmos_lvt l=20n nfin=148 $ scaled with its bit for equal drop
Nb2u0 sw2 bias vss vss nmos_lvt l=40n nfin=37
Nb2u1 sw2 bias vss vss nmos_lvt l=40n nfin=37
Nb2u2 sw2 bias vss vss nmos_lvt l=40n nfin=37
Nb2u3 sw2 bias vss vss nmos_lvt l=40n nfin=37
* bit 3
Nsw3 tail b3 sw3 vss nmos_lvt l=20n nfin=296 $ scaled with its bit for equal drop
Nb3u0 sw3 bias vss vss nmos_lvt l=40n nfin=37
Nb3u1 sw3 bias vss vss nmos_lvt l=40n nfin=37
Nb3u2 sw3 bias vss vss nmos_lvt l=40n nfin=37
Nb3u3 sw3 bias vss vss nmos_lvt l=40n nfin=37
Nb3u4 sw3 bias vss vss nmos_lvt l=40n nfin=37
Nb3u5 sw3 bias vss vss nmos_lvt l=40n nfin=37
Nb3u6 sw3 bias vss vss nmos_lvt l=40n nfin=37
Nb3u7 sw3 bias vss vss nmos_lvt l=40n nfin=37
* bit 4
Nsw4 tail b4 sw4 vss nmos_lvt l=20n nfin=592 $ scaled with its bit for equal drop
Nb4u0 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u1 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u2 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u3 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u4 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u5 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u6 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u7 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u8 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u9 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u10 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u11 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u12 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u13 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u14 sw4 bias vss vss nmos_lvt l=40n nfin=37
Nb4u15 sw4 bias vss vss nmos_lvt l=40n nfin=37
* control current
Ntune tail vtune vss vss nmos_lvt l=40n nfin=222 $ equal to the V-to-I diode
Cw_sw0 sw0 vss {0.15f*wire}
Cw_sw1 sw1 vss {0.15f*wire}
Cw_sw2 sw2 vss {0.15f*wire}
Cw_sw3 sw3 vss {0.15f*wire}
Cw_sw4 sw4 vss {0.15f*wire}
.ends vco_dac_replica

.subckt vco vctrl b0 b1 b2 b3 b4 ivco outp outn vdd vss

* ring of four cells, crossed at the last stage
Xcell1 outn outp o1p o1n t1 vbp vdd vss vco_cell
Xcell2 o1p o1n o2p o2n t2 vbp vdd vss vco_cell
Xcell3 o2p o2n o3p o3n t3 vbp vdd vss vco_cell
Xcell4 o3p o3n outp outn t4 vbp vdd vss vco_cell
Xdac1 t1 ivco vt b0 b1 b2 b3 b4 vss vco_dac
Xdac2 t2 ivco vt b0 b1 b2 b3 b4 vss vco_dac
Xdac3 t3 ivco vt b0 b1 b2 b3 b4 vss vco_dac
Xdac4 t4 ivco vt b0 b1 b2 b3 b4 vss vco_dac
Cw_o1p o1p vss {1f*wire}
Cw_o1n o1n vss {1f*wire}
Cw_o2p o2p vss {1f*wire}
Cw_o2n o2n vss {1f*wire}
Cw_o3p o3p vss {1f*wire}
Cw_o3n o3n vss {1f*wire}
Cw_outp outp vss {1f*wire}
Cw_outn outn vss {1f*wire}

* replica half cell at quarter size sets the load gate
Nrep_ld1 vbp vbp vdd vdd pmos_lvt l=160n nfin=480
Nrep_ld2 vbp vbp vdd vdd pmos_lvt l=160n nfin=480
Nrep_in vbp vdd rtail vss nmos_lvt l=20n nfin=480
Xdac_rep rtail ivco vt b0 b1 b2 b3 b4 vss vco_dac_replica
Cw_vbp vbp vss {0.15f*wire}
Cw_rtail rtail vss {0.15f*wire}

* control voltage to current, degenerated by the loop filter's resistor type
* Its resistors are a tenth and its devices ten times the first cut's, so its noise at vt falls by sqrt(10)
* at the same Kvco.
* The follower runs at a fixed current set by Rvi_bias, so x tracks vctrl one Vgs lower.
Nvi_in y vctrl x vss nmos_lvt l=20n nfin=640
Rvi_bias vdd y {60k*rscale}
Nvi_fb x y vdd vdd pmos_lvt l=40n nfin=240
Rvi x vss {8.4k*rscale}
Nvi_out vt y vdd vdd pmos_lvt l=40n nfin=240
Nvi_dio vt vt vss vss nmos_lvt l=40n nfin=240
Cw_x x vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
Cw_vt vt vss {0.15f*wire}
.ends vco
