* Ring oscillator, four CML cells

* delay cell
.subckt vco_cell inp inn outp outn tail vbp vdd vss
Nin_p outn inp tail vss nmos_lvt l=20n nfin=192 $ minimum length for gain at the top band
Nin_n outp inn tail vss nmos_lvt l=20n nfin=192
* Symmetric loads at 160 nm set a swing near 0.3 V at the ring's current density and lower flicker noise.
Nld_pd outn outn vdd vdd pmos_lvt l=160n nfin=192
Nld_pc outn vbp vdd vdd pmos_lvt l=160n nfin=192
Nld_nd outp outp vdd vdd pmos_lvt l=160n nfin=192
Nld_nc outp vbp vdd vdd pmos_lvt l=160n nfin=192
.ends vco_cell

* Tail DAC: a fixed current, two binary bits and seven thermometer segments of
* four units, so every carry compares at most four equal units with three.
* A unit is 16 fins at 40 nm, against flicker noise, carrying the bias block's
* V/R unit current of 6.2 uA.
.subckt vco_dac tail bias vtune b0 b1 t1 t2 t3 t4 t5 t6 t7 vss
* fixed current for band 0
Nbase tail bias vss vss nmos_lvt l=40n nfin=72 $ 4.5 units set band 0 near 1.4 GHz at tt
* binary bits, one and two units
Nsw0 tail b0 s0 vss nmos_lvt l=20n nfin=8 $ half the fins of its source, for equal drop
Nu0 s0 bias vss vss nmos_lvt l=40n nfin=16 $ one unit
Nsw1 tail b1 s1 vss nmos_lvt l=20n nfin=16
Nu1 s1 bias vss vss nmos_lvt l=40n nfin=32 $ two units in one device
* seven equal segments of four units, thermometer coded
Nsw2 tail t1 s2 vss nmos_lvt l=20n nfin=32
Nseg1 s2 bias vss vss nmos_lvt l=40n nfin=64 $ four units in one device, mismatch of four
Nsw3 tail t2 s3 vss nmos_lvt l=20n nfin=32
Nseg2 s3 bias vss vss nmos_lvt l=40n nfin=64
Nsw4 tail t3 s4 vss nmos_lvt l=20n nfin=32
Nseg3 s4 bias vss vss nmos_lvt l=40n nfin=64
Nsw5 tail t4 s5 vss nmos_lvt l=20n nfin=32
Nseg4 s5 bias vss vss nmos_lvt l=40n nfin=64
Nsw6 tail t5 s6 vss nmos_lvt l=20n nfin=32
Nseg5 s6 bias vss vss nmos_lvt l=40n nfin=64
Nsw7 tail t6 s7 vss nmos_lvt l=20n nfin=32
Nseg6 s7 bias vss vss nmos_lvt l=40n nfin=64
Nsw8 tail t7 s8 vss nmos_lvt l=20n nfin=32
Nseg7 s8 bias vss vss nmos_lvt l=40n nfin=64
* control current
Ntune tail vtune vss vss nmos_lvt l=40n nfin=84 $ 3.5 times the V-to-I diode, span 1.7 units
Cw_s0 s0 vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
Cw_s4 s4 vss {0.15f*wire}
Cw_s5 s5 vss {0.15f*wire}
Cw_s6 s6 vss {0.15f*wire}
Cw_s7 s7 vss {0.15f*wire}
Cw_s8 s8 vss {0.15f*wire}
.ends vco_dac

* replica DAC at quarter size
.subckt vco_dac_replica tail bias vtune b0 b1 t1 t2 t3 t4 t5 t6 t7 vss
* fixed current for band 0
Nbase tail bias vss vss nmos_lvt l=40n nfin=18 $ every device a quarter of the cell's
* binary bits, one and two units
Nsw0 tail b0 s0 vss nmos_lvt l=20n nfin=2
Nu0 s0 bias vss vss nmos_lvt l=40n nfin=4
Nsw1 tail b1 s1 vss nmos_lvt l=20n nfin=4
Nu1 s1 bias vss vss nmos_lvt l=40n nfin=8
* seven equal segments of four units, thermometer coded
Nsw2 tail t1 s2 vss nmos_lvt l=20n nfin=8
Nseg1 s2 bias vss vss nmos_lvt l=40n nfin=16
Nsw3 tail t2 s3 vss nmos_lvt l=20n nfin=8
Nseg2 s3 bias vss vss nmos_lvt l=40n nfin=16
Nsw4 tail t3 s4 vss nmos_lvt l=20n nfin=8
Nseg3 s4 bias vss vss nmos_lvt l=40n nfin=16
Nsw5 tail t4 s5 vss nmos_lvt l=20n nfin=8
Nseg4 s5 bias vss vss nmos_lvt l=40n nfin=16
Nsw6 tail t5 s6 vss nmos_lvt l=20n nfin=8
Nseg5 s6 bias vss vss nmos_lvt l=40n nfin=16
Nsw7 tail t6 s7 vss nmos_lvt l=20n nfin=8
Nseg6 s7 bias vss vss nmos_lvt l=40n nfin=16
Nsw8 tail t7 s8 vss nmos_lvt l=20n nfin=8
Nseg7 s8 bias vss vss nmos_lvt l=40n nfin=16
* control current
Ntune tail vtune vss vss nmos_lvt l=40n nfin=21
Cw_s0 s0 vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
Cw_s4 s4 vss {0.15f*wire}
Cw_s5 s5 vss {0.15f*wire}
Cw_s6 s6 vss {0.15f*wire}
Cw_s7 s7 vss {0.15f*wire}
Cw_s8 s8 vss {0.15f*wire}
.ends vco_dac_replica

* thermometer decode of b4 b3 b2 into seven segment lines
* Line k is high when the upper three bits count k or more, and line 4 is b4 itself.
* Pass gates and pull devices, not stacked gates, because the op of stacked
* nand and nor gates returns NaN at ss and -40 C.
.subckt vco_therm b2 b3 b4 t1 t2 t3 t5 t6 t7 vdd vss
* select inverters
Ni3_p b3n b3 vdd vdd pmos_lvt l=20n nfin=2
Ni3_n b3n b3 vss vss nmos_lvt l=20n nfin=2
Ni4_p b4n b4 vdd vdd pmos_lvt l=20n nfin=2
Ni4_n b4n b4 vss vss nmos_lvt l=20n nfin=2
* b3 + b2
Nor_n b2 b3n mor vss nmos_lvt l=20n nfin=2
Nor_p b2 b3 mor vdd pmos_lvt l=20n nfin=2
Nor_u mor b3n vdd vdd pmos_lvt l=20n nfin=2
* b3 b2
Nand_n b2 b3 mand vss nmos_lvt l=20n nfin=2
Nand_p b2 b3n mand vdd pmos_lvt l=20n nfin=2
Nand_d mand b3n vss vss nmos_lvt l=20n nfin=2
* t1 t2 t3, b4 or the lower count
Nt1_n mor b4n t1 vss nmos_lvt l=20n nfin=2
Nt1_p mor b4 t1 vdd pmos_lvt l=20n nfin=2
Nt1_u t1 b4n vdd vdd pmos_lvt l=20n nfin=2
Nt2_n b3 b4n t2 vss nmos_lvt l=20n nfin=2
Nt2_p b3 b4 t2 vdd pmos_lvt l=20n nfin=2
Nt2_u t2 b4n vdd vdd pmos_lvt l=20n nfin=2
Nt3_n mand b4n t3 vss nmos_lvt l=20n nfin=2
Nt3_p mand b4 t3 vdd pmos_lvt l=20n nfin=2
Nt3_u t3 b4n vdd vdd pmos_lvt l=20n nfin=2
* t5 t6 t7, b4 and the lower count
Nt5_n mor b4 t5 vss nmos_lvt l=20n nfin=2
Nt5_p mor b4n t5 vdd pmos_lvt l=20n nfin=2
Nt5_d t5 b4n vss vss nmos_lvt l=20n nfin=2
Nt6_n b3 b4 t6 vss nmos_lvt l=20n nfin=2
Nt6_p b3 b4n t6 vdd pmos_lvt l=20n nfin=2
Nt6_d t6 b4n vss vss nmos_lvt l=20n nfin=2
Nt7_n mand b4 t7 vss nmos_lvt l=20n nfin=2
Nt7_p mand b4n t7 vdd pmos_lvt l=20n nfin=2
Nt7_d t7 b4n vss vss nmos_lvt l=20n nfin=2
Cw_b3n b3n vss {0.15f*wire}
Cw_b4n b4n vss {0.15f*wire}
Cw_mor mor vss {0.15f*wire}
Cw_mand mand vss {0.15f*wire}
.ends vco_therm

.subckt vco vctrl b0 b1 b2 b3 b4 ivco outp outn vdd vss

* band decode, shared by the four cells and the replica
Xtherm b2 b3 b4 th1 th2 th3 th5 th6 th7 vdd vss vco_therm
Cw_th1 th1 vss {0.15f*wire}
Cw_th2 th2 vss {0.15f*wire}
Cw_th3 th3 vss {0.15f*wire}
Cw_th5 th5 vss {0.15f*wire}
Cw_th6 th6 vss {0.15f*wire}
Cw_th7 th7 vss {0.15f*wire}

* ring of four cells, crossed at the last stage
Xcell1 outn outp o1p o1n t1 vbp vdd vss vco_cell
Xcell2 o1p o1n o2p o2n t2 vbp vdd vss vco_cell
Xcell3 o2p o2n o3p o3n t3 vbp vdd vss vco_cell
Xcell4 o3p o3n outp outn t4 vbp vdd vss vco_cell
Xdac1 t1 ivco vt b0 b1 th1 th2 th3 b4 th5 th6 th7 vss vco_dac
Xdac2 t2 ivco vt b0 b1 th1 th2 th3 b4 th5 th6 th7 vss vco_dac
Xdac3 t3 ivco vt b0 b1 th1 th2 th3 b4 th5 th6 th7 vss vco_dac
Xdac4 t4 ivco vt b0 b1 th1 th2 th3 b4 th5 th6 th7 vss vco_dac
Cw_t1 t1 vss {0.15f*wire}
Cw_t2 t2 vss {0.15f*wire}
Cw_t3 t3 vss {0.15f*wire}
Cw_t4 t4 vss {0.15f*wire}
Cw_o1p o1p vss {1f*wire}
Cw_o1n o1n vss {1f*wire}
Cw_o2p o2p vss {1f*wire}
Cw_o2n o2n vss {1f*wire}
Cw_o3p o3p vss {1f*wire}
Cw_o3n o3n vss {1f*wire}
Cw_outp outp vss {1f*wire}
Cw_outn outn vss {1f*wire}

* replica half cell at quarter size sets the load gate
Nrep_ld1 vbp vbp vdd vdd pmos_lvt l=160n nfin=48
Nrep_ld2 vbp vbp vdd vdd pmos_lvt l=160n nfin=48
Nrep_in vbp vdd rtail vss nmos_lvt l=20n nfin=48
Xdac_rep rtail ivco vt b0 b1 th1 th2 th3 b4 th5 th6 th7 vss vco_dac_replica
Cw_vbp vbp vss {0.15f*wire}
Cw_rtail rtail vss {0.15f*wire}

* control voltage to current, degenerated by the loop filter's resistor type
* The follower runs at a fixed current set by Rvi_bias, so x tracks vctrl one Vgs lower.
Nvi_in y vctrl x vss nmos_lvt l=20n nfin=64
Rvi_bias vdd y {600k*rscale}
Nvi_fb x y vdd vdd pmos_lvt l=40n nfin=24
Rvi x vss {84k*rscale}
Nvi_out vt y vdd vdd pmos_lvt l=40n nfin=24
Nvi_dio vt vt vss vss nmos_lvt l=40n nfin=24
Cw_x x vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
Cw_vt vt vss {0.15f*wire}
.ends vco
