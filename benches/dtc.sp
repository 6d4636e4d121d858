* DTC sign-off bench

* Generated from benches/dtc.sp.in by "python3 scripts/dtc_bench.py deck benches/dtc.sp.in benches/dtc.sp".
* The fixed codes give the range and every fine code on tap 0, and the chain's nodes the taps.
* The sequence of N = 9.6 follows with the gain code of 2.4 GHz.
.param phase=1 gcode=500
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
.param code0={phase == 1 ? 0 : min(1023, floor(0.4*gcode))}
.param code1={phase == 1 ? 1023 : min(1023, floor(0.8*gcode))}
.param code2={phase == 1 ? 31 : min(1023, floor(0.2*gcode))}
.param code3={phase == 1 ? 1 : min(1023, floor(0.6*gcode))}
.param code4={phase == 1 ? 2 : min(1023, floor(1.0*gcode))}
.param code5={phase == 1 ? 4 : min(1023, floor(0.4*gcode))}
.param code6={phase == 1 ? 8 : min(1023, floor(0.8*gcode))}
.param code7={phase == 1 ? 16 : min(1023, floor(0.2*gcode))}
.param code8={phase == 1 ? 15 : min(1023, floor(0.6*gcode))}
.param code9={phase == 1 ? 0 : min(1023, floor(1.0*gcode))}
.param code10={phase == 1 ? 0 : min(1023, floor(0.4*gcode))}

* Supplies
Vdd vdd 0 {vdd}
Vdtc vdd_dtc 0 {vdd}

* Reference through a source resistor and a driver pair
Vref ref_src 0 pulse(0 {vdd} 0.291n 18p 18p 1.982n 4.0n)
Rref ref_src ref_r {300*rscale}
Np_ref1 ref_b ref_r vdd vdd pmos_lvt l=20n nfin=2
Nn_ref1 ref_b ref_r 0 0 nmos_lvt l=20n nfin=2
Np_ref2 in ref_b vdd vdd pmos_lvt l=20n nfin=4
Nn_ref2 in ref_b 0 0 nmos_lvt l=20n nfin=4
Cw_ref_b ref_b 0 {0.15f*wire}
Cw_in in 0 {1f*wire}

* Code bits, loaded on the falling reference edge through inverter pairs
Vc0 c0_src 0 pwl(0 {vdd*bit(code0, 1)} 2.300n {vdd*bit(code0, 1)} 2.320n {vdd*bit(code1, 1)} 6.300n {vdd*bit(code1, 1)} 6.320n {vdd*bit(code2, 1)} 10.300n {vdd*bit(code2, 1)} 10.320n {vdd*bit(code3, 1)} 14.300n {vdd*bit(code3, 1)} 14.320n {vdd*bit(code4, 1)} 18.300n {vdd*bit(code4, 1)} 18.320n {vdd*bit(code5, 1)} 22.300n {vdd*bit(code5, 1)} 22.320n {vdd*bit(code6, 1)} 26.300n {vdd*bit(code6, 1)} 26.320n {vdd*bit(code7, 1)} 30.300n {vdd*bit(code7, 1)} 30.320n {vdd*bit(code8, 1)} 34.300n {vdd*bit(code8, 1)} 34.320n {vdd*bit(code9, 1)} 38.300n {vdd*bit(code9, 1)} 38.320n {vdd*bit(code10, 1)})
Rc0 c0_src c0_r {300*rscale}
Np_c0a c0_b c0_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c0a c0_b c0_r 0 0 nmos_lvt l=20n nfin=2
Np_c0b c0 c0_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c0b c0 c0_b 0 0 nmos_lvt l=20n nfin=2
Cw_c0_b c0_b 0 {0.15f*wire}
Cw_c0 c0 0 {0.6f*wire}
Vc1 c1_src 0 pwl(0 {vdd*bit(code0, 2)} 2.300n {vdd*bit(code0, 2)} 2.320n {vdd*bit(code1, 2)} 6.300n {vdd*bit(code1, 2)} 6.320n {vdd*bit(code2, 2)} 10.300n {vdd*bit(code2, 2)} 10.320n {vdd*bit(code3, 2)} 14.300n {vdd*bit(code3, 2)} 14.320n {vdd*bit(code4, 2)} 18.300n {vdd*bit(code4, 2)} 18.320n {vdd*bit(code5, 2)} 22.300n {vdd*bit(code5, 2)} 22.320n {vdd*bit(code6, 2)} 26.300n {vdd*bit(code6, 2)} 26.320n {vdd*bit(code7, 2)} 30.300n {vdd*bit(code7, 2)} 30.320n {vdd*bit(code8, 2)} 34.300n {vdd*bit(code8, 2)} 34.320n {vdd*bit(code9, 2)} 38.300n {vdd*bit(code9, 2)} 38.320n {vdd*bit(code10, 2)})
Rc1 c1_src c1_r {300*rscale}
Np_c1a c1_b c1_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c1a c1_b c1_r 0 0 nmos_lvt l=20n nfin=2
Np_c1b c1 c1_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c1b c1 c1_b 0 0 nmos_lvt l=20n nfin=2
Cw_c1_b c1_b 0 {0.15f*wire}
Cw_c1 c1 0 {0.6f*wire}
Vc2 c2_src 0 pwl(0 {vdd*bit(code0, 4)} 2.300n {vdd*bit(code0, 4)} 2.320n {vdd*bit(code1, 4)} 6.300n {vdd*bit(code1, 4)} 6.320n {vdd*bit(code2, 4)} 10.300n {vdd*bit(code2, 4)} 10.320n {vdd*bit(code3, 4)} 14.300n {vdd*bit(code3, 4)} 14.320n {vdd*bit(code4, 4)} 18.300n {vdd*bit(code4, 4)} 18.320n {vdd*bit(code5, 4)} 22.300n {vdd*bit(code5, 4)} 22.320n {vdd*bit(code6, 4)} 26.300n {vdd*bit(code6, 4)} 26.320n {vdd*bit(code7, 4)} 30.300n {vdd*bit(code7, 4)} 30.320n {vdd*bit(code8, 4)} 34.300n {vdd*bit(code8, 4)} 34.320n {vdd*bit(code9, 4)} 38.300n {vdd*bit(code9, 4)} 38.320n {vdd*bit(code10, 4)})
Rc2 c2_src c2_r {300*rscale}
Np_c2a c2_b c2_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c2a c2_b c2_r 0 0 nmos_lvt l=20n nfin=2
Np_c2b c2 c2_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c2b c2 c2_b 0 0 nmos_lvt l=20n nfin=2
Cw_c2_b c2_b 0 {0.15f*wire}
Cw_c2 c2 0 {0.6f*wire}
Vc3 c3_src 0 pwl(0 {vdd*bit(code0, 8)} 2.300n {vdd*bit(code0, 8)} 2.320n {vdd*bit(code1, 8)} 6.300n {vdd*bit(code1, 8)} 6.320n {vdd*bit(code2, 8)} 10.300n {vdd*bit(code2, 8)} 10.320n {vdd*bit(code3, 8)} 14.300n {vdd*bit(code3, 8)} 14.320n {vdd*bit(code4, 8)} 18.300n {vdd*bit(code4, 8)} 18.320n {vdd*bit(code5, 8)} 22.300n {vdd*bit(code5, 8)} 22.320n {vdd*bit(code6, 8)} 26.300n {vdd*bit(code6, 8)} 26.320n {vdd*bit(code7, 8)} 30.300n {vdd*bit(code7, 8)} 30.320n {vdd*bit(code8, 8)} 34.300n {vdd*bit(code8, 8)} 34.320n {vdd*bit(code9, 8)} 38.300n {vdd*bit(code9, 8)} 38.320n {vdd*bit(code10, 8)})
Rc3 c3_src c3_r {300*rscale}
Np_c3a c3_b c3_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c3a c3_b c3_r 0 0 nmos_lvt l=20n nfin=2
Np_c3b c3 c3_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c3b c3 c3_b 0 0 nmos_lvt l=20n nfin=2
Cw_c3_b c3_b 0 {0.15f*wire}
Cw_c3 c3 0 {0.6f*wire}
Vc4 c4_src 0 pwl(0 {vdd*bit(code0, 16)} 2.300n {vdd*bit(code0, 16)} 2.320n {vdd*bit(code1, 16)} 6.300n {vdd*bit(code1, 16)} 6.320n {vdd*bit(code2, 16)} 10.300n {vdd*bit(code2, 16)} 10.320n {vdd*bit(code3, 16)} 14.300n {vdd*bit(code3, 16)} 14.320n {vdd*bit(code4, 16)} 18.300n {vdd*bit(code4, 16)} 18.320n {vdd*bit(code5, 16)} 22.300n {vdd*bit(code5, 16)} 22.320n {vdd*bit(code6, 16)} 26.300n {vdd*bit(code6, 16)} 26.320n {vdd*bit(code7, 16)} 30.300n {vdd*bit(code7, 16)} 30.320n {vdd*bit(code8, 16)} 34.300n {vdd*bit(code8, 16)} 34.320n {vdd*bit(code9, 16)} 38.300n {vdd*bit(code9, 16)} 38.320n {vdd*bit(code10, 16)})
Rc4 c4_src c4_r {300*rscale}
Np_c4a c4_b c4_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c4a c4_b c4_r 0 0 nmos_lvt l=20n nfin=2
Np_c4b c4 c4_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c4b c4 c4_b 0 0 nmos_lvt l=20n nfin=2
Cw_c4_b c4_b 0 {0.15f*wire}
Cw_c4 c4 0 {0.6f*wire}
Vc5 c5_src 0 pwl(0 {vdd*bit(code0, 32)} 2.300n {vdd*bit(code0, 32)} 2.320n {vdd*bit(code1, 32)} 6.300n {vdd*bit(code1, 32)} 6.320n {vdd*bit(code2, 32)} 10.300n {vdd*bit(code2, 32)} 10.320n {vdd*bit(code3, 32)} 14.300n {vdd*bit(code3, 32)} 14.320n {vdd*bit(code4, 32)} 18.300n {vdd*bit(code4, 32)} 18.320n {vdd*bit(code5, 32)} 22.300n {vdd*bit(code5, 32)} 22.320n {vdd*bit(code6, 32)} 26.300n {vdd*bit(code6, 32)} 26.320n {vdd*bit(code7, 32)} 30.300n {vdd*bit(code7, 32)} 30.320n {vdd*bit(code8, 32)} 34.300n {vdd*bit(code8, 32)} 34.320n {vdd*bit(code9, 32)} 38.300n {vdd*bit(code9, 32)} 38.320n {vdd*bit(code10, 32)})
Rc5 c5_src c5_r {300*rscale}
Np_c5a c5_b c5_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c5a c5_b c5_r 0 0 nmos_lvt l=20n nfin=2
Np_c5b c5 c5_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c5b c5 c5_b 0 0 nmos_lvt l=20n nfin=2
Cw_c5_b c5_b 0 {0.15f*wire}
Cw_c5 c5 0 {0.6f*wire}
Vc6 c6_src 0 pwl(0 {vdd*bit(code0, 64)} 2.300n {vdd*bit(code0, 64)} 2.320n {vdd*bit(code1, 64)} 6.300n {vdd*bit(code1, 64)} 6.320n {vdd*bit(code2, 64)} 10.300n {vdd*bit(code2, 64)} 10.320n {vdd*bit(code3, 64)} 14.300n {vdd*bit(code3, 64)} 14.320n {vdd*bit(code4, 64)} 18.300n {vdd*bit(code4, 64)} 18.320n {vdd*bit(code5, 64)} 22.300n {vdd*bit(code5, 64)} 22.320n {vdd*bit(code6, 64)} 26.300n {vdd*bit(code6, 64)} 26.320n {vdd*bit(code7, 64)} 30.300n {vdd*bit(code7, 64)} 30.320n {vdd*bit(code8, 64)} 34.300n {vdd*bit(code8, 64)} 34.320n {vdd*bit(code9, 64)} 38.300n {vdd*bit(code9, 64)} 38.320n {vdd*bit(code10, 64)})
Rc6 c6_src c6_r {300*rscale}
Np_c6a c6_b c6_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c6a c6_b c6_r 0 0 nmos_lvt l=20n nfin=2
Np_c6b c6 c6_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c6b c6 c6_b 0 0 nmos_lvt l=20n nfin=2
Cw_c6_b c6_b 0 {0.15f*wire}
Cw_c6 c6 0 {0.6f*wire}
Vc7 c7_src 0 pwl(0 {vdd*bit(code0, 128)} 2.300n {vdd*bit(code0, 128)} 2.320n {vdd*bit(code1, 128)} 6.300n {vdd*bit(code1, 128)} 6.320n {vdd*bit(code2, 128)} 10.300n {vdd*bit(code2, 128)} 10.320n {vdd*bit(code3, 128)} 14.300n {vdd*bit(code3, 128)} 14.320n {vdd*bit(code4, 128)} 18.300n {vdd*bit(code4, 128)} 18.320n {vdd*bit(code5, 128)} 22.300n {vdd*bit(code5, 128)} 22.320n {vdd*bit(code6, 128)} 26.300n {vdd*bit(code6, 128)} 26.320n {vdd*bit(code7, 128)} 30.300n {vdd*bit(code7, 128)} 30.320n {vdd*bit(code8, 128)} 34.300n {vdd*bit(code8, 128)} 34.320n {vdd*bit(code9, 128)} 38.300n {vdd*bit(code9, 128)} 38.320n {vdd*bit(code10, 128)})
Rc7 c7_src c7_r {300*rscale}
Np_c7a c7_b c7_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c7a c7_b c7_r 0 0 nmos_lvt l=20n nfin=2
Np_c7b c7 c7_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c7b c7 c7_b 0 0 nmos_lvt l=20n nfin=2
Cw_c7_b c7_b 0 {0.15f*wire}
Cw_c7 c7 0 {0.6f*wire}
Vc8 c8_src 0 pwl(0 {vdd*bit(code0, 256)} 2.300n {vdd*bit(code0, 256)} 2.320n {vdd*bit(code1, 256)} 6.300n {vdd*bit(code1, 256)} 6.320n {vdd*bit(code2, 256)} 10.300n {vdd*bit(code2, 256)} 10.320n {vdd*bit(code3, 256)} 14.300n {vdd*bit(code3, 256)} 14.320n {vdd*bit(code4, 256)} 18.300n {vdd*bit(code4, 256)} 18.320n {vdd*bit(code5, 256)} 22.300n {vdd*bit(code5, 256)} 22.320n {vdd*bit(code6, 256)} 26.300n {vdd*bit(code6, 256)} 26.320n {vdd*bit(code7, 256)} 30.300n {vdd*bit(code7, 256)} 30.320n {vdd*bit(code8, 256)} 34.300n {vdd*bit(code8, 256)} 34.320n {vdd*bit(code9, 256)} 38.300n {vdd*bit(code9, 256)} 38.320n {vdd*bit(code10, 256)})
Rc8 c8_src c8_r {300*rscale}
Np_c8a c8_b c8_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c8a c8_b c8_r 0 0 nmos_lvt l=20n nfin=2
Np_c8b c8 c8_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c8b c8 c8_b 0 0 nmos_lvt l=20n nfin=2
Cw_c8_b c8_b 0 {0.15f*wire}
Cw_c8 c8 0 {0.6f*wire}
Vc9 c9_src 0 pwl(0 {vdd*bit(code0, 512)} 2.300n {vdd*bit(code0, 512)} 2.320n {vdd*bit(code1, 512)} 6.300n {vdd*bit(code1, 512)} 6.320n {vdd*bit(code2, 512)} 10.300n {vdd*bit(code2, 512)} 10.320n {vdd*bit(code3, 512)} 14.300n {vdd*bit(code3, 512)} 14.320n {vdd*bit(code4, 512)} 18.300n {vdd*bit(code4, 512)} 18.320n {vdd*bit(code5, 512)} 22.300n {vdd*bit(code5, 512)} 22.320n {vdd*bit(code6, 512)} 26.300n {vdd*bit(code6, 512)} 26.320n {vdd*bit(code7, 512)} 30.300n {vdd*bit(code7, 512)} 30.320n {vdd*bit(code8, 512)} 34.300n {vdd*bit(code8, 512)} 34.320n {vdd*bit(code9, 512)} 38.300n {vdd*bit(code9, 512)} 38.320n {vdd*bit(code10, 512)})
Rc9 c9_src c9_r {300*rscale}
Np_c9a c9_b c9_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c9a c9_b c9_r 0 0 nmos_lvt l=20n nfin=2
Np_c9b c9 c9_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c9b c9 c9_b 0 0 nmos_lvt l=20n nfin=2
Cw_c9_b c9_b 0 {0.15f*wire}
Cw_c9 c9 0 {0.6f*wire}

* Bias block from the chip's 10 uA reference, presets low
Iref 0 iref 10u
Rref_source iref 0 10Meg
Vpre pre_src 0 0
Rpre0 pre_src pre0 {300*rscale}
Rpre1 pre_src pre1 {300*rscale}
Xbias iref pre0 pre1 0 icp ivco ibuf idtc vpre vdd 0 bias
* Start the operating point near the mirror's levels, because at ff and -40 C every
* stepping method fails on this deck from a cold start.
.nodeset v(iref)=0.32 v(idtc)=0.28
Cw_iref iref 0 {1f*wire}
Cw_pre0 pre0 0 {0.6f*wire}
Cw_pre1 pre1 0 {0.6f*wire}
Cw_idtc idtc 0 {0.6f*wire}
Cw_vpre vpre 0 {0.6f*wire}

* Pump input diode and one ring tail unit on the other bias outputs
Nicp_load icp icp vdd vdd pmos_lvt l=100n nfin=10
Nunit_load unit_d ivco 0 0 nmos_lvt l=40n nfin=16
Runit_load vdd unit_d {10k*rscale}
Cw_icp icp 0 {0.6f*wire}
Cw_ivco ivco 0 {0.6f*wire}
Cw_ibuf ibuf 0 {0.6f*wire}
Cw_unit_d unit_d 0 {0.15f*wire}

* Device under test
Xdtc in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 idtc out vdd_dtc 0 dtc

* Load: PFD, discriminator and retiming flop inputs (about 6 fF) and the wire
Nn_load0 load0 out 0 0 nmos_lvt l=20n nfin=15
Np_load0 load0 out vdd vdd pmos_lvt l=20n nfin=15
Cw_load0 load0 0 {0.15f*wire}
Nn_load1 load1 out 0 0 nmos_lvt l=20n nfin=15
Np_load1 load1 out vdd vdd pmos_lvt l=20n nfin=15
Cw_load1 load1 0 {0.15f*wire}
Nn_load2 load2 out 0 0 nmos_lvt l=20n nfin=15
Np_load2 load2 out vdd vdd pmos_lvt l=20n nfin=15
Cw_load2 load2 0 {0.15f*wire}
Nn_load3 load3 out 0 0 nmos_lvt l=20n nfin=15
Np_load3 load3 out vdd vdd pmos_lvt l=20n nfin=15
Cw_load3 load3 0 {0.15f*wire}
Nn_load4 load4 out 0 0 nmos_lvt l=20n nfin=15
Np_load4 load4 out vdd vdd pmos_lvt l=20n nfin=15
Cw_load4 load4 0 {0.15f*wire}
Cw_out out 0 {0.6f*wire}

.options method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* Run the fixed codes
tran 1p 33.9n 0 2p
wrdata dtc_fixed.dat v(in) v(out) v(xdtc.t0) v(xdtc.t1) v(xdtc.t2) v(xdtc.t3) v(xdtc.t4) v(xdtc.t5) v(xdtc.t6) v(xdtc.t7) v(xdtc.t8) v(xdtc.t9) v(xdtc.t10) v(xdtc.t11) v(xdtc.t12) v(xdtc.t13) v(xdtc.t14) v(xdtc.t15) v(xdtc.t16) v(xdtc.t17) v(xdtc.t18) v(xdtc.t19) v(xdtc.t20) v(xdtc.t21) v(xdtc.t22) v(xdtc.t23) v(xdtc.t24) v(xdtc.t25) v(xdtc.t26) v(xdtc.t27) v(xdtc.t28) v(xdtc.t29) v(xdtc.t30) v(xdtc.t31)
let half = mean(v(vdd)) / 2
meas tran t_code0 trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran t_code1023 trig v(in) val=$&half rise=2 targ v(out) val=$&half rise=2
meas tran t_code31 trig v(in) val=$&half rise=3 targ v(out) val=$&half rise=3
meas tran supply avg i(Vdtc) from=0.3n to=20.3n

* Derive range and gain codes
let range_ps = (t_code1023 - t_code0) * 1e12
let gain_24 = 416.667 / (range_ps / 1023)
let gain_48 = 208.333 / (range_ps / 1023)
let share_24 = gain_24 / 1024
let share_48 = gain_48 / 1024
let delay_code0_ps = t_code0 * 1e12
let delay_code31_ps = t_code31 * 1e12
let delay_code1023_ps = t_code1023 * 1e12
let power_uw = -supply * mean(v(vdd)) * 1e6

* Figures from the fixed codes
echo range_ps = $&range_ps
echo gain_code_share = $&share_24
echo gain_code_share = $&share_48
echo delay_code0_ps = $&delay_code0_ps
echo delay_code31_ps = $&delay_code31_ps
echo delay_code1023_ps = $&delay_code1023_ps
echo power_uw = $&power_uw
set gain_24 = $&gain_24
echo sequence_gain_code = $gain_24

* Run the code sequence of N = 9.6 with that gain
alterparam phase=2
alterparam gcode=$gain_24
reset
tran 1p 41.9n 0 2p
wrdata dtc_sequence.dat v(in) v(out)
rusage time
echo dtc bench done
.endc
.end
