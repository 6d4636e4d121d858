* DTC sign-off bench

* Phase 1 steps through fixed codes, and phase 2 follows the code sequence of N = 9.6 with gain code gcode
.param phase=1 gcode=500
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
.param seq0={min(1023, floor(0.4*gcode))}
.param seq1={min(1023, floor(0.8*gcode))}
.param seq2={min(1023, floor(0.2*gcode))}
.param seq3={min(1023, floor(0.6*gcode))}
.param seq4={min(1023, floor(1.0*gcode))}
.param seq5={min(1023, floor(0.4*gcode))}
.param seq6={min(1023, floor(0.8*gcode))}
.param seq7={min(1023, floor(0.2*gcode))}
.param seq8={min(1023, floor(0.6*gcode))}
.param seq9={min(1023, floor(1.0*gcode))}
.param seq10={min(1023, floor(0.4*gcode))}
.param code0={phase == 1 ? 0 : seq0}
.param code1={phase == 1 ? 1023 : seq1}
.param code2={phase == 1 ? 31 : seq2}
.param code3={phase == 1 ? 32 : seq3}
.param code4={phase == 1 ? 511 : seq4}
.param code5={phase == 1 ? 512 : seq5}
.param code6={phase == 1 ? 0 : seq6}
.param code7={phase == 1 ? 0 : seq7}
.param code8={phase == 1 ? 0 : seq8}
.param code9={phase == 1 ? 0 : seq9}
.param code10={phase == 1 ? 0 : seq10}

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
Xbias iref pre0 pre1 icp ivco ibuf idtc vpre vdd 0 bias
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

.options method=trap
.control

* Run the fixed codes
tran 1p 22.3n 0 2p
let half = mean(v(vdd)) / 2
meas tran t_code0 trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran t_code1023 trig v(in) val=$&half rise=2 targ v(out) val=$&half rise=2
meas tran t_code31 trig v(in) val=$&half rise=3 targ v(out) val=$&half rise=3
meas tran t_code32 trig v(in) val=$&half rise=4 targ v(out) val=$&half rise=4
meas tran t_code511 trig v(in) val=$&half rise=5 targ v(out) val=$&half rise=5
meas tran t_code512 trig v(in) val=$&half rise=6 targ v(out) val=$&half rise=6
meas tran supply avg i(Vdtc) from=0.3n to=20.3n

* Count output and input edges at mid-rail
let high_out = v(out) gt half
let high_in = v(in) gt half
let n = length(high_out)
let rises_out = mean(high_out[1,n-1] * (1 - high_out[0,n-2])) * (n - 1)
let rises_in = mean(high_in[1,n-1] * (1 - high_in[0,n-2])) * (n - 1)
let fixed_extra = rises_out - rises_in
echo fixed codes: $&rises_in input edges, $&rises_out output edges

* Derive range and gain codes
let range_ps = (t_code1023 - t_code0) * 1e12
let gain_24 = 416.667 / (range_ps / 1023)
let gain_48 = 208.333 / (range_ps / 1023)
let share_24 = gain_24 / 1024
let share_48 = gain_48 / 1024
let delay_code0_ps = t_code0 * 1e12
let delay_code31_ps = t_code31 * 1e12
let delay_code32_ps = t_code32 * 1e12
let delay_code511_ps = t_code511 * 1e12
let delay_code512_ps = t_code512 * 1e12
let delay_code1023_ps = t_code1023 * 1e12
let step_31_32_ps = (t_code32 - t_code31) * 1e12
let step_511_512_ps = (t_code512 - t_code511) * 1e12
let power_uw = -supply * mean(v(vdd)) * 1e6

* Figures from the fixed codes
echo range_ps = $&range_ps
echo gain_code_share = $&share_24
echo gain_code_share = $&share_48
echo delay_code0_ps = $&delay_code0_ps
echo delay_code31_ps = $&delay_code31_ps
echo delay_code32_ps = $&delay_code32_ps
echo delay_code511_ps = $&delay_code511_ps
echo delay_code512_ps = $&delay_code512_ps
echo delay_code1023_ps = $&delay_code1023_ps
echo step_31_32_ps = $&step_31_32_ps
echo step_511_512_ps = $&step_511_512_ps
echo power_uw = $&power_uw
set fixed_extra = $&fixed_extra
set gain_24 = $&gain_24

* Run the code sequence of N = 9.6 with that gain
alterparam phase=2
alterparam gcode=$gain_24
reset
tran 1p 42.3n 0 2p
let half = mean(v(vdd)) / 2
let high_out = v(out) gt half
let high_in = v(in) gt half
let n = length(high_out)
let rises_out = mean(high_out[1,n-1] * (1 - high_out[0,n-2])) * (n - 1)
let rises_in = mean(high_in[1,n-1] * (1 - high_in[0,n-2])) * (n - 1)
echo code sequence: $&rises_in input edges, $&rises_out output edges
echo delay at each edge of the sequence, ps:
meas tran t_seq0 trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
let seq_ps = t_seq0 * 1e12
echo edge 0 $&seq_ps
meas tran t_seq1 trig v(in) val=$&half rise=2 targ v(out) val=$&half rise=2
let seq_ps = t_seq1 * 1e12
echo edge 1 $&seq_ps
meas tran t_seq2 trig v(in) val=$&half rise=3 targ v(out) val=$&half rise=3
let seq_ps = t_seq2 * 1e12
echo edge 2 $&seq_ps
meas tran t_seq3 trig v(in) val=$&half rise=4 targ v(out) val=$&half rise=4
let seq_ps = t_seq3 * 1e12
echo edge 3 $&seq_ps
meas tran t_seq4 trig v(in) val=$&half rise=5 targ v(out) val=$&half rise=5
let seq_ps = t_seq4 * 1e12
echo edge 4 $&seq_ps
meas tran t_seq5 trig v(in) val=$&half rise=6 targ v(out) val=$&half rise=6
let seq_ps = t_seq5 * 1e12
echo edge 5 $&seq_ps
meas tran t_seq6 trig v(in) val=$&half rise=7 targ v(out) val=$&half rise=7
let seq_ps = t_seq6 * 1e12
echo edge 6 $&seq_ps
meas tran t_seq7 trig v(in) val=$&half rise=8 targ v(out) val=$&half rise=8
let seq_ps = t_seq7 * 1e12
echo edge 7 $&seq_ps
meas tran t_seq8 trig v(in) val=$&half rise=9 targ v(out) val=$&half rise=9
let seq_ps = t_seq8 * 1e12
echo edge 8 $&seq_ps
meas tran t_seq9 trig v(in) val=$&half rise=10 targ v(out) val=$&half rise=10
let seq_ps = t_seq9 * 1e12
echo edge 9 $&seq_ps
meas tran t_seq10 trig v(in) val=$&half rise=11 targ v(out) val=$&half rise=11
let seq_ps = t_seq10 * 1e12
echo edge 10 $&seq_ps
let extra_edges = rises_out - rises_in + $fixed_extra
let missing_edges = 0
if extra_edges < 0
  let missing_edges = -extra_edges
  let extra_edges = 0
end

* Figures from the code sequence
echo extra_edges = $&extra_edges
echo missing_edges = $&missing_edges
rusage time
.endc
.end
