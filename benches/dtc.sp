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
.param code5={phase == 1 ? 3 : min(1023, floor(0.4*gcode))}
.param code6={phase == 1 ? 4 : min(1023, floor(0.8*gcode))}
.param code7={phase == 1 ? 5 : min(1023, floor(0.2*gcode))}
.param code8={phase == 1 ? 6 : min(1023, floor(0.6*gcode))}
.param code9={phase == 1 ? 7 : min(1023, floor(1.0*gcode))}
.param code10={phase == 1 ? 8 : min(1023, floor(0.4*gcode))}
.param code11={phase == 1 ? 9 : min(1023, floor(0*gcode))}
.param code12={phase == 1 ? 10 : min(1023, floor(0*gcode))}
.param code13={phase == 1 ? 11 : min(1023, floor(0*gcode))}
.param code14={phase == 1 ? 12 : min(1023, floor(0*gcode))}
.param code15={phase == 1 ? 13 : min(1023, floor(0*gcode))}
.param code16={phase == 1 ? 14 : min(1023, floor(0*gcode))}
.param code17={phase == 1 ? 15 : min(1023, floor(0*gcode))}
.param code18={phase == 1 ? 16 : min(1023, floor(0*gcode))}
.param code19={phase == 1 ? 17 : min(1023, floor(0*gcode))}
.param code20={phase == 1 ? 18 : min(1023, floor(0*gcode))}
.param code21={phase == 1 ? 19 : min(1023, floor(0*gcode))}
.param code22={phase == 1 ? 20 : min(1023, floor(0*gcode))}
.param code23={phase == 1 ? 21 : min(1023, floor(0*gcode))}
.param code24={phase == 1 ? 22 : min(1023, floor(0*gcode))}
.param code25={phase == 1 ? 23 : min(1023, floor(0*gcode))}
.param code26={phase == 1 ? 24 : min(1023, floor(0*gcode))}
.param code27={phase == 1 ? 25 : min(1023, floor(0*gcode))}
.param code28={phase == 1 ? 26 : min(1023, floor(0*gcode))}
.param code29={phase == 1 ? 27 : min(1023, floor(0*gcode))}
.param code30={phase == 1 ? 28 : min(1023, floor(0*gcode))}
.param code31={phase == 1 ? 29 : min(1023, floor(0*gcode))}
.param code32={phase == 1 ? 30 : min(1023, floor(0*gcode))}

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
Vc0 c0_src 0 pwl(0 {vdd*bit(code0, 1)} 2.300n {vdd*bit(code0, 1)} 2.320n {vdd*bit(code1, 1)} 6.300n {vdd*bit(code1, 1)} 6.320n {vdd*bit(code2, 1)} 10.300n {vdd*bit(code2, 1)} 10.320n {vdd*bit(code3, 1)} 14.300n {vdd*bit(code3, 1)} 14.320n {vdd*bit(code4, 1)} 18.300n {vdd*bit(code4, 1)} 18.320n {vdd*bit(code5, 1)} 22.300n {vdd*bit(code5, 1)} 22.320n {vdd*bit(code6, 1)} 26.300n {vdd*bit(code6, 1)} 26.320n {vdd*bit(code7, 1)} 30.300n {vdd*bit(code7, 1)} 30.320n {vdd*bit(code8, 1)} 34.300n {vdd*bit(code8, 1)} 34.320n {vdd*bit(code9, 1)} 38.300n {vdd*bit(code9, 1)} 38.320n {vdd*bit(code10, 1)} 42.300n {vdd*bit(code10, 1)} 42.320n {vdd*bit(code11, 1)} 46.300n {vdd*bit(code11, 1)} 46.320n {vdd*bit(code12, 1)} 50.300n {vdd*bit(code12, 1)} 50.320n {vdd*bit(code13, 1)} 54.300n {vdd*bit(code13, 1)} 54.320n {vdd*bit(code14, 1)} 58.300n {vdd*bit(code14, 1)} 58.320n {vdd*bit(code15, 1)} 62.300n {vdd*bit(code15, 1)} 62.320n {vdd*bit(code16, 1)} 66.300n {vdd*bit(code16, 1)} 66.320n {vdd*bit(code17, 1)} 70.300n {vdd*bit(code17, 1)} 70.320n {vdd*bit(code18, 1)} 74.300n {vdd*bit(code18, 1)} 74.320n {vdd*bit(code19, 1)} 78.300n {vdd*bit(code19, 1)} 78.320n {vdd*bit(code20, 1)} 82.300n {vdd*bit(code20, 1)} 82.320n {vdd*bit(code21, 1)} 86.300n {vdd*bit(code21, 1)} 86.320n {vdd*bit(code22, 1)} 90.300n {vdd*bit(code22, 1)} 90.320n {vdd*bit(code23, 1)} 94.300n {vdd*bit(code23, 1)} 94.320n {vdd*bit(code24, 1)} 98.300n {vdd*bit(code24, 1)} 98.320n {vdd*bit(code25, 1)} 102.300n {vdd*bit(code25, 1)} 102.320n {vdd*bit(code26, 1)} 106.300n {vdd*bit(code26, 1)} 106.320n {vdd*bit(code27, 1)} 110.300n {vdd*bit(code27, 1)} 110.320n {vdd*bit(code28, 1)} 114.300n {vdd*bit(code28, 1)} 114.320n {vdd*bit(code29, 1)} 118.300n {vdd*bit(code29, 1)} 118.320n {vdd*bit(code30, 1)} 122.300n {vdd*bit(code30, 1)} 122.320n {vdd*bit(code31, 1)} 126.300n {vdd*bit(code31, 1)} 126.320n {vdd*bit(code32, 1)})
Rc0 c0_src c0_r {300*rscale}
Np_c0a c0_b c0_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c0a c0_b c0_r 0 0 nmos_lvt l=20n nfin=2
Np_c0b c0 c0_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c0b c0 c0_b 0 0 nmos_lvt l=20n nfin=2
Cw_c0_b c0_b 0 {0.15f*wire}
Cw_c0 c0 0 {0.6f*wire}
Vc1 c1_src 0 pwl(0 {vdd*bit(code0, 2)} 2.300n {vdd*bit(code0, 2)} 2.320n {vdd*bit(code1, 2)} 6.300n {vdd*bit(code1, 2)} 6.320n {vdd*bit(code2, 2)} 10.300n {vdd*bit(code2, 2)} 10.320n {vdd*bit(code3, 2)} 14.300n {vdd*bit(code3, 2)} 14.320n {vdd*bit(code4, 2)} 18.300n {vdd*bit(code4, 2)} 18.320n {vdd*bit(code5, 2)} 22.300n {vdd*bit(code5, 2)} 22.320n {vdd*bit(code6, 2)} 26.300n {vdd*bit(code6, 2)} 26.320n {vdd*bit(code7, 2)} 30.300n {vdd*bit(code7, 2)} 30.320n {vdd*bit(code8, 2)} 34.300n {vdd*bit(code8, 2)} 34.320n {vdd*bit(code9, 2)} 38.300n {vdd*bit(code9, 2)} 38.320n {vdd*bit(code10, 2)} 42.300n {vdd*bit(code10, 2)} 42.320n {vdd*bit(code11, 2)} 46.300n {vdd*bit(code11, 2)} 46.320n {vdd*bit(code12, 2)} 50.300n {vdd*bit(code12, 2)} 50.320n {vdd*bit(code13, 2)} 54.300n {vdd*bit(code13, 2)} 54.320n {vdd*bit(code14, 2)} 58.300n {vdd*bit(code14, 2)} 58.320n {vdd*bit(code15, 2)} 62.300n {vdd*bit(code15, 2)} 62.320n {vdd*bit(code16, 2)} 66.300n {vdd*bit(code16, 2)} 66.320n {vdd*bit(code17, 2)} 70.300n {vdd*bit(code17, 2)} 70.320n {vdd*bit(code18, 2)} 74.300n {vdd*bit(code18, 2)} 74.320n {vdd*bit(code19, 2)} 78.300n {vdd*bit(code19, 2)} 78.320n {vdd*bit(code20, 2)} 82.300n {vdd*bit(code20, 2)} 82.320n {vdd*bit(code21, 2)} 86.300n {vdd*bit(code21, 2)} 86.320n {vdd*bit(code22, 2)} 90.300n {vdd*bit(code22, 2)} 90.320n {vdd*bit(code23, 2)} 94.300n {vdd*bit(code23, 2)} 94.320n {vdd*bit(code24, 2)} 98.300n {vdd*bit(code24, 2)} 98.320n {vdd*bit(code25, 2)} 102.300n {vdd*bit(code25, 2)} 102.320n {vdd*bit(code26, 2)} 106.300n {vdd*bit(code26, 2)} 106.320n {vdd*bit(code27, 2)} 110.300n {vdd*bit(code27, 2)} 110.320n {vdd*bit(code28, 2)} 114.300n {vdd*bit(code28, 2)} 114.320n {vdd*bit(code29, 2)} 118.300n {vdd*bit(code29, 2)} 118.320n {vdd*bit(code30, 2)} 122.300n {vdd*bit(code30, 2)} 122.320n {vdd*bit(code31, 2)} 126.300n {vdd*bit(code31, 2)} 126.320n {vdd*bit(code32, 2)})
Rc1 c1_src c1_r {300*rscale}
Np_c1a c1_b c1_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c1a c1_b c1_r 0 0 nmos_lvt l=20n nfin=2
Np_c1b c1 c1_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c1b c1 c1_b 0 0 nmos_lvt l=20n nfin=2
Cw_c1_b c1_b 0 {0.15f*wire}
Cw_c1 c1 0 {0.6f*wire}
Vc2 c2_src 0 pwl(0 {vdd*bit(code0, 4)} 2.300n {vdd*bit(code0, 4)} 2.320n {vdd*bit(code1, 4)} 6.300n {vdd*bit(code1, 4)} 6.320n {vdd*bit(code2, 4)} 10.300n {vdd*bit(code2, 4)} 10.320n {vdd*bit(code3, 4)} 14.300n {vdd*bit(code3, 4)} 14.320n {vdd*bit(code4, 4)} 18.300n {vdd*bit(code4, 4)} 18.320n {vdd*bit(code5, 4)} 22.300n {vdd*bit(code5, 4)} 22.320n {vdd*bit(code6, 4)} 26.300n {vdd*bit(code6, 4)} 26.320n {vdd*bit(code7, 4)} 30.300n {vdd*bit(code7, 4)} 30.320n {vdd*bit(code8, 4)} 34.300n {vdd*bit(code8, 4)} 34.320n {vdd*bit(code9, 4)} 38.300n {vdd*bit(code9, 4)} 38.320n {vdd*bit(code10, 4)} 42.300n {vdd*bit(code10, 4)} 42.320n {vdd*bit(code11, 4)} 46.300n {vdd*bit(code11, 4)} 46.320n {vdd*bit(code12, 4)} 50.300n {vdd*bit(code12, 4)} 50.320n {vdd*bit(code13, 4)} 54.300n {vdd*bit(code13, 4)} 54.320n {vdd*bit(code14, 4)} 58.300n {vdd*bit(code14, 4)} 58.320n {vdd*bit(code15, 4)} 62.300n {vdd*bit(code15, 4)} 62.320n {vdd*bit(code16, 4)} 66.300n {vdd*bit(code16, 4)} 66.320n {vdd*bit(code17, 4)} 70.300n {vdd*bit(code17, 4)} 70.320n {vdd*bit(code18, 4)} 74.300n {vdd*bit(code18, 4)} 74.320n {vdd*bit(code19, 4)} 78.300n {vdd*bit(code19, 4)} 78.320n {vdd*bit(code20, 4)} 82.300n {vdd*bit(code20, 4)} 82.320n {vdd*bit(code21, 4)} 86.300n {vdd*bit(code21, 4)} 86.320n {vdd*bit(code22, 4)} 90.300n {vdd*bit(code22, 4)} 90.320n {vdd*bit(code23, 4)} 94.300n {vdd*bit(code23, 4)} 94.320n {vdd*bit(code24, 4)} 98.300n {vdd*bit(code24, 4)} 98.320n {vdd*bit(code25, 4)} 102.300n {vdd*bit(code25, 4)} 102.320n {vdd*bit(code26, 4)} 106.300n {vdd*bit(code26, 4)} 106.320n {vdd*bit(code27, 4)} 110.300n {vdd*bit(code27, 4)} 110.320n {vdd*bit(code28, 4)} 114.300n {vdd*bit(code28, 4)} 114.320n {vdd*bit(code29, 4)} 118.300n {vdd*bit(code29, 4)} 118.320n {vdd*bit(code30, 4)} 122.300n {vdd*bit(code30, 4)} 122.320n {vdd*bit(code31, 4)} 126.300n {vdd*bit(code31, 4)} 126.320n {vdd*bit(code32, 4)})
Rc2 c2_src c2_r {300*rscale}
Np_c2a c2_b c2_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c2a c2_b c2_r 0 0 nmos_lvt l=20n nfin=2
Np_c2b c2 c2_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c2b c2 c2_b 0 0 nmos_lvt l=20n nfin=2
Cw_c2_b c2_b 0 {0.15f*wire}
Cw_c2 c2 0 {0.6f*wire}
Vc3 c3_src 0 pwl(0 {vdd*bit(code0, 8)} 2.300n {vdd*bit(code0, 8)} 2.320n {vdd*bit(code1, 8)} 6.300n {vdd*bit(code1, 8)} 6.320n {vdd*bit(code2, 8)} 10.300n {vdd*bit(code2, 8)} 10.320n {vdd*bit(code3, 8)} 14.300n {vdd*bit(code3, 8)} 14.320n {vdd*bit(code4, 8)} 18.300n {vdd*bit(code4, 8)} 18.320n {vdd*bit(code5, 8)} 22.300n {vdd*bit(code5, 8)} 22.320n {vdd*bit(code6, 8)} 26.300n {vdd*bit(code6, 8)} 26.320n {vdd*bit(code7, 8)} 30.300n {vdd*bit(code7, 8)} 30.320n {vdd*bit(code8, 8)} 34.300n {vdd*bit(code8, 8)} 34.320n {vdd*bit(code9, 8)} 38.300n {vdd*bit(code9, 8)} 38.320n {vdd*bit(code10, 8)} 42.300n {vdd*bit(code10, 8)} 42.320n {vdd*bit(code11, 8)} 46.300n {vdd*bit(code11, 8)} 46.320n {vdd*bit(code12, 8)} 50.300n {vdd*bit(code12, 8)} 50.320n {vdd*bit(code13, 8)} 54.300n {vdd*bit(code13, 8)} 54.320n {vdd*bit(code14, 8)} 58.300n {vdd*bit(code14, 8)} 58.320n {vdd*bit(code15, 8)} 62.300n {vdd*bit(code15, 8)} 62.320n {vdd*bit(code16, 8)} 66.300n {vdd*bit(code16, 8)} 66.320n {vdd*bit(code17, 8)} 70.300n {vdd*bit(code17, 8)} 70.320n {vdd*bit(code18, 8)} 74.300n {vdd*bit(code18, 8)} 74.320n {vdd*bit(code19, 8)} 78.300n {vdd*bit(code19, 8)} 78.320n {vdd*bit(code20, 8)} 82.300n {vdd*bit(code20, 8)} 82.320n {vdd*bit(code21, 8)} 86.300n {vdd*bit(code21, 8)} 86.320n {vdd*bit(code22, 8)} 90.300n {vdd*bit(code22, 8)} 90.320n {vdd*bit(code23, 8)} 94.300n {vdd*bit(code23, 8)} 94.320n {vdd*bit(code24, 8)} 98.300n {vdd*bit(code24, 8)} 98.320n {vdd*bit(code25, 8)} 102.300n {vdd*bit(code25, 8)} 102.320n {vdd*bit(code26, 8)} 106.300n {vdd*bit(code26, 8)} 106.320n {vdd*bit(code27, 8)} 110.300n {vdd*bit(code27, 8)} 110.320n {vdd*bit(code28, 8)} 114.300n {vdd*bit(code28, 8)} 114.320n {vdd*bit(code29, 8)} 118.300n {vdd*bit(code29, 8)} 118.320n {vdd*bit(code30, 8)} 122.300n {vdd*bit(code30, 8)} 122.320n {vdd*bit(code31, 8)} 126.300n {vdd*bit(code31, 8)} 126.320n {vdd*bit(code32, 8)})
Rc3 c3_src c3_r {300*rscale}
Np_c3a c3_b c3_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c3a c3_b c3_r 0 0 nmos_lvt l=20n nfin=2
Np_c3b c3 c3_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c3b c3 c3_b 0 0 nmos_lvt l=20n nfin=2
Cw_c3_b c3_b 0 {0.15f*wire}
Cw_c3 c3 0 {0.6f*wire}
Vc4 c4_src 0 pwl(0 {vdd*bit(code0, 16)} 2.300n {vdd*bit(code0, 16)} 2.320n {vdd*bit(code1, 16)} 6.300n {vdd*bit(code1, 16)} 6.320n {vdd*bit(code2, 16)} 10.300n {vdd*bit(code2, 16)} 10.320n {vdd*bit(code3, 16)} 14.300n {vdd*bit(code3, 16)} 14.320n {vdd*bit(code4, 16)} 18.300n {vdd*bit(code4, 16)} 18.320n {vdd*bit(code5, 16)} 22.300n {vdd*bit(code5, 16)} 22.320n {vdd*bit(code6, 16)} 26.300n {vdd*bit(code6, 16)} 26.320n {vdd*bit(code7, 16)} 30.300n {vdd*bit(code7, 16)} 30.320n {vdd*bit(code8, 16)} 34.300n {vdd*bit(code8, 16)} 34.320n {vdd*bit(code9, 16)} 38.300n {vdd*bit(code9, 16)} 38.320n {vdd*bit(code10, 16)} 42.300n {vdd*bit(code10, 16)} 42.320n {vdd*bit(code11, 16)} 46.300n {vdd*bit(code11, 16)} 46.320n {vdd*bit(code12, 16)} 50.300n {vdd*bit(code12, 16)} 50.320n {vdd*bit(code13, 16)} 54.300n {vdd*bit(code13, 16)} 54.320n {vdd*bit(code14, 16)} 58.300n {vdd*bit(code14, 16)} 58.320n {vdd*bit(code15, 16)} 62.300n {vdd*bit(code15, 16)} 62.320n {vdd*bit(code16, 16)} 66.300n {vdd*bit(code16, 16)} 66.320n {vdd*bit(code17, 16)} 70.300n {vdd*bit(code17, 16)} 70.320n {vdd*bit(code18, 16)} 74.300n {vdd*bit(code18, 16)} 74.320n {vdd*bit(code19, 16)} 78.300n {vdd*bit(code19, 16)} 78.320n {vdd*bit(code20, 16)} 82.300n {vdd*bit(code20, 16)} 82.320n {vdd*bit(code21, 16)} 86.300n {vdd*bit(code21, 16)} 86.320n {vdd*bit(code22, 16)} 90.300n {vdd*bit(code22, 16)} 90.320n {vdd*bit(code23, 16)} 94.300n {vdd*bit(code23, 16)} 94.320n {vdd*bit(code24, 16)} 98.300n {vdd*bit(code24, 16)} 98.320n {vdd*bit(code25, 16)} 102.300n {vdd*bit(code25, 16)} 102.320n {vdd*bit(code26, 16)} 106.300n {vdd*bit(code26, 16)} 106.320n {vdd*bit(code27, 16)} 110.300n {vdd*bit(code27, 16)} 110.320n {vdd*bit(code28, 16)} 114.300n {vdd*bit(code28, 16)} 114.320n {vdd*bit(code29, 16)} 118.300n {vdd*bit(code29, 16)} 118.320n {vdd*bit(code30, 16)} 122.300n {vdd*bit(code30, 16)} 122.320n {vdd*bit(code31, 16)} 126.300n {vdd*bit(code31, 16)} 126.320n {vdd*bit(code32, 16)})
Rc4 c4_src c4_r {300*rscale}
Np_c4a c4_b c4_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c4a c4_b c4_r 0 0 nmos_lvt l=20n nfin=2
Np_c4b c4 c4_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c4b c4 c4_b 0 0 nmos_lvt l=20n nfin=2
Cw_c4_b c4_b 0 {0.15f*wire}
Cw_c4 c4 0 {0.6f*wire}
Vc5 c5_src 0 pwl(0 {vdd*bit(code0, 32)} 2.300n {vdd*bit(code0, 32)} 2.320n {vdd*bit(code1, 32)} 6.300n {vdd*bit(code1, 32)} 6.320n {vdd*bit(code2, 32)} 10.300n {vdd*bit(code2, 32)} 10.320n {vdd*bit(code3, 32)} 14.300n {vdd*bit(code3, 32)} 14.320n {vdd*bit(code4, 32)} 18.300n {vdd*bit(code4, 32)} 18.320n {vdd*bit(code5, 32)} 22.300n {vdd*bit(code5, 32)} 22.320n {vdd*bit(code6, 32)} 26.300n {vdd*bit(code6, 32)} 26.320n {vdd*bit(code7, 32)} 30.300n {vdd*bit(code7, 32)} 30.320n {vdd*bit(code8, 32)} 34.300n {vdd*bit(code8, 32)} 34.320n {vdd*bit(code9, 32)} 38.300n {vdd*bit(code9, 32)} 38.320n {vdd*bit(code10, 32)} 42.300n {vdd*bit(code10, 32)} 42.320n {vdd*bit(code11, 32)} 46.300n {vdd*bit(code11, 32)} 46.320n {vdd*bit(code12, 32)} 50.300n {vdd*bit(code12, 32)} 50.320n {vdd*bit(code13, 32)} 54.300n {vdd*bit(code13, 32)} 54.320n {vdd*bit(code14, 32)} 58.300n {vdd*bit(code14, 32)} 58.320n {vdd*bit(code15, 32)} 62.300n {vdd*bit(code15, 32)} 62.320n {vdd*bit(code16, 32)} 66.300n {vdd*bit(code16, 32)} 66.320n {vdd*bit(code17, 32)} 70.300n {vdd*bit(code17, 32)} 70.320n {vdd*bit(code18, 32)} 74.300n {vdd*bit(code18, 32)} 74.320n {vdd*bit(code19, 32)} 78.300n {vdd*bit(code19, 32)} 78.320n {vdd*bit(code20, 32)} 82.300n {vdd*bit(code20, 32)} 82.320n {vdd*bit(code21, 32)} 86.300n {vdd*bit(code21, 32)} 86.320n {vdd*bit(code22, 32)} 90.300n {vdd*bit(code22, 32)} 90.320n {vdd*bit(code23, 32)} 94.300n {vdd*bit(code23, 32)} 94.320n {vdd*bit(code24, 32)} 98.300n {vdd*bit(code24, 32)} 98.320n {vdd*bit(code25, 32)} 102.300n {vdd*bit(code25, 32)} 102.320n {vdd*bit(code26, 32)} 106.300n {vdd*bit(code26, 32)} 106.320n {vdd*bit(code27, 32)} 110.300n {vdd*bit(code27, 32)} 110.320n {vdd*bit(code28, 32)} 114.300n {vdd*bit(code28, 32)} 114.320n {vdd*bit(code29, 32)} 118.300n {vdd*bit(code29, 32)} 118.320n {vdd*bit(code30, 32)} 122.300n {vdd*bit(code30, 32)} 122.320n {vdd*bit(code31, 32)} 126.300n {vdd*bit(code31, 32)} 126.320n {vdd*bit(code32, 32)})
Rc5 c5_src c5_r {300*rscale}
Np_c5a c5_b c5_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c5a c5_b c5_r 0 0 nmos_lvt l=20n nfin=2
Np_c5b c5 c5_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c5b c5 c5_b 0 0 nmos_lvt l=20n nfin=2
Cw_c5_b c5_b 0 {0.15f*wire}
Cw_c5 c5 0 {0.6f*wire}
Vc6 c6_src 0 pwl(0 {vdd*bit(code0, 64)} 2.300n {vdd*bit(code0, 64)} 2.320n {vdd*bit(code1, 64)} 6.300n {vdd*bit(code1, 64)} 6.320n {vdd*bit(code2, 64)} 10.300n {vdd*bit(code2, 64)} 10.320n {vdd*bit(code3, 64)} 14.300n {vdd*bit(code3, 64)} 14.320n {vdd*bit(code4, 64)} 18.300n {vdd*bit(code4, 64)} 18.320n {vdd*bit(code5, 64)} 22.300n {vdd*bit(code5, 64)} 22.320n {vdd*bit(code6, 64)} 26.300n {vdd*bit(code6, 64)} 26.320n {vdd*bit(code7, 64)} 30.300n {vdd*bit(code7, 64)} 30.320n {vdd*bit(code8, 64)} 34.300n {vdd*bit(code8, 64)} 34.320n {vdd*bit(code9, 64)} 38.300n {vdd*bit(code9, 64)} 38.320n {vdd*bit(code10, 64)} 42.300n {vdd*bit(code10, 64)} 42.320n {vdd*bit(code11, 64)} 46.300n {vdd*bit(code11, 64)} 46.320n {vdd*bit(code12, 64)} 50.300n {vdd*bit(code12, 64)} 50.320n {vdd*bit(code13, 64)} 54.300n {vdd*bit(code13, 64)} 54.320n {vdd*bit(code14, 64)} 58.300n {vdd*bit(code14, 64)} 58.320n {vdd*bit(code15, 64)} 62.300n {vdd*bit(code15, 64)} 62.320n {vdd*bit(code16, 64)} 66.300n {vdd*bit(code16, 64)} 66.320n {vdd*bit(code17, 64)} 70.300n {vdd*bit(code17, 64)} 70.320n {vdd*bit(code18, 64)} 74.300n {vdd*bit(code18, 64)} 74.320n {vdd*bit(code19, 64)} 78.300n {vdd*bit(code19, 64)} 78.320n {vdd*bit(code20, 64)} 82.300n {vdd*bit(code20, 64)} 82.320n {vdd*bit(code21, 64)} 86.300n {vdd*bit(code21, 64)} 86.320n {vdd*bit(code22, 64)} 90.300n {vdd*bit(code22, 64)} 90.320n {vdd*bit(code23, 64)} 94.300n {vdd*bit(code23, 64)} 94.320n {vdd*bit(code24, 64)} 98.300n {vdd*bit(code24, 64)} 98.320n {vdd*bit(code25, 64)} 102.300n {vdd*bit(code25, 64)} 102.320n {vdd*bit(code26, 64)} 106.300n {vdd*bit(code26, 64)} 106.320n {vdd*bit(code27, 64)} 110.300n {vdd*bit(code27, 64)} 110.320n {vdd*bit(code28, 64)} 114.300n {vdd*bit(code28, 64)} 114.320n {vdd*bit(code29, 64)} 118.300n {vdd*bit(code29, 64)} 118.320n {vdd*bit(code30, 64)} 122.300n {vdd*bit(code30, 64)} 122.320n {vdd*bit(code31, 64)} 126.300n {vdd*bit(code31, 64)} 126.320n {vdd*bit(code32, 64)})
Rc6 c6_src c6_r {300*rscale}
Np_c6a c6_b c6_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c6a c6_b c6_r 0 0 nmos_lvt l=20n nfin=2
Np_c6b c6 c6_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c6b c6 c6_b 0 0 nmos_lvt l=20n nfin=2
Cw_c6_b c6_b 0 {0.15f*wire}
Cw_c6 c6 0 {0.6f*wire}
Vc7 c7_src 0 pwl(0 {vdd*bit(code0, 128)} 2.300n {vdd*bit(code0, 128)} 2.320n {vdd*bit(code1, 128)} 6.300n {vdd*bit(code1, 128)} 6.320n {vdd*bit(code2, 128)} 10.300n {vdd*bit(code2, 128)} 10.320n {vdd*bit(code3, 128)} 14.300n {vdd*bit(code3, 128)} 14.320n {vdd*bit(code4, 128)} 18.300n {vdd*bit(code4, 128)} 18.320n {vdd*bit(code5, 128)} 22.300n {vdd*bit(code5, 128)} 22.320n {vdd*bit(code6, 128)} 26.300n {vdd*bit(code6, 128)} 26.320n {vdd*bit(code7, 128)} 30.300n {vdd*bit(code7, 128)} 30.320n {vdd*bit(code8, 128)} 34.300n {vdd*bit(code8, 128)} 34.320n {vdd*bit(code9, 128)} 38.300n {vdd*bit(code9, 128)} 38.320n {vdd*bit(code10, 128)} 42.300n {vdd*bit(code10, 128)} 42.320n {vdd*bit(code11, 128)} 46.300n {vdd*bit(code11, 128)} 46.320n {vdd*bit(code12, 128)} 50.300n {vdd*bit(code12, 128)} 50.320n {vdd*bit(code13, 128)} 54.300n {vdd*bit(code13, 128)} 54.320n {vdd*bit(code14, 128)} 58.300n {vdd*bit(code14, 128)} 58.320n {vdd*bit(code15, 128)} 62.300n {vdd*bit(code15, 128)} 62.320n {vdd*bit(code16, 128)} 66.300n {vdd*bit(code16, 128)} 66.320n {vdd*bit(code17, 128)} 70.300n {vdd*bit(code17, 128)} 70.320n {vdd*bit(code18, 128)} 74.300n {vdd*bit(code18, 128)} 74.320n {vdd*bit(code19, 128)} 78.300n {vdd*bit(code19, 128)} 78.320n {vdd*bit(code20, 128)} 82.300n {vdd*bit(code20, 128)} 82.320n {vdd*bit(code21, 128)} 86.300n {vdd*bit(code21, 128)} 86.320n {vdd*bit(code22, 128)} 90.300n {vdd*bit(code22, 128)} 90.320n {vdd*bit(code23, 128)} 94.300n {vdd*bit(code23, 128)} 94.320n {vdd*bit(code24, 128)} 98.300n {vdd*bit(code24, 128)} 98.320n {vdd*bit(code25, 128)} 102.300n {vdd*bit(code25, 128)} 102.320n {vdd*bit(code26, 128)} 106.300n {vdd*bit(code26, 128)} 106.320n {vdd*bit(code27, 128)} 110.300n {vdd*bit(code27, 128)} 110.320n {vdd*bit(code28, 128)} 114.300n {vdd*bit(code28, 128)} 114.320n {vdd*bit(code29, 128)} 118.300n {vdd*bit(code29, 128)} 118.320n {vdd*bit(code30, 128)} 122.300n {vdd*bit(code30, 128)} 122.320n {vdd*bit(code31, 128)} 126.300n {vdd*bit(code31, 128)} 126.320n {vdd*bit(code32, 128)})
Rc7 c7_src c7_r {300*rscale}
Np_c7a c7_b c7_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c7a c7_b c7_r 0 0 nmos_lvt l=20n nfin=2
Np_c7b c7 c7_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c7b c7 c7_b 0 0 nmos_lvt l=20n nfin=2
Cw_c7_b c7_b 0 {0.15f*wire}
Cw_c7 c7 0 {0.6f*wire}
Vc8 c8_src 0 pwl(0 {vdd*bit(code0, 256)} 2.300n {vdd*bit(code0, 256)} 2.320n {vdd*bit(code1, 256)} 6.300n {vdd*bit(code1, 256)} 6.320n {vdd*bit(code2, 256)} 10.300n {vdd*bit(code2, 256)} 10.320n {vdd*bit(code3, 256)} 14.300n {vdd*bit(code3, 256)} 14.320n {vdd*bit(code4, 256)} 18.300n {vdd*bit(code4, 256)} 18.320n {vdd*bit(code5, 256)} 22.300n {vdd*bit(code5, 256)} 22.320n {vdd*bit(code6, 256)} 26.300n {vdd*bit(code6, 256)} 26.320n {vdd*bit(code7, 256)} 30.300n {vdd*bit(code7, 256)} 30.320n {vdd*bit(code8, 256)} 34.300n {vdd*bit(code8, 256)} 34.320n {vdd*bit(code9, 256)} 38.300n {vdd*bit(code9, 256)} 38.320n {vdd*bit(code10, 256)} 42.300n {vdd*bit(code10, 256)} 42.320n {vdd*bit(code11, 256)} 46.300n {vdd*bit(code11, 256)} 46.320n {vdd*bit(code12, 256)} 50.300n {vdd*bit(code12, 256)} 50.320n {vdd*bit(code13, 256)} 54.300n {vdd*bit(code13, 256)} 54.320n {vdd*bit(code14, 256)} 58.300n {vdd*bit(code14, 256)} 58.320n {vdd*bit(code15, 256)} 62.300n {vdd*bit(code15, 256)} 62.320n {vdd*bit(code16, 256)} 66.300n {vdd*bit(code16, 256)} 66.320n {vdd*bit(code17, 256)} 70.300n {vdd*bit(code17, 256)} 70.320n {vdd*bit(code18, 256)} 74.300n {vdd*bit(code18, 256)} 74.320n {vdd*bit(code19, 256)} 78.300n {vdd*bit(code19, 256)} 78.320n {vdd*bit(code20, 256)} 82.300n {vdd*bit(code20, 256)} 82.320n {vdd*bit(code21, 256)} 86.300n {vdd*bit(code21, 256)} 86.320n {vdd*bit(code22, 256)} 90.300n {vdd*bit(code22, 256)} 90.320n {vdd*bit(code23, 256)} 94.300n {vdd*bit(code23, 256)} 94.320n {vdd*bit(code24, 256)} 98.300n {vdd*bit(code24, 256)} 98.320n {vdd*bit(code25, 256)} 102.300n {vdd*bit(code25, 256)} 102.320n {vdd*bit(code26, 256)} 106.300n {vdd*bit(code26, 256)} 106.320n {vdd*bit(code27, 256)} 110.300n {vdd*bit(code27, 256)} 110.320n {vdd*bit(code28, 256)} 114.300n {vdd*bit(code28, 256)} 114.320n {vdd*bit(code29, 256)} 118.300n {vdd*bit(code29, 256)} 118.320n {vdd*bit(code30, 256)} 122.300n {vdd*bit(code30, 256)} 122.320n {vdd*bit(code31, 256)} 126.300n {vdd*bit(code31, 256)} 126.320n {vdd*bit(code32, 256)})
Rc8 c8_src c8_r {300*rscale}
Np_c8a c8_b c8_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c8a c8_b c8_r 0 0 nmos_lvt l=20n nfin=2
Np_c8b c8 c8_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c8b c8 c8_b 0 0 nmos_lvt l=20n nfin=2
Cw_c8_b c8_b 0 {0.15f*wire}
Cw_c8 c8 0 {0.6f*wire}
Vc9 c9_src 0 pwl(0 {vdd*bit(code0, 512)} 2.300n {vdd*bit(code0, 512)} 2.320n {vdd*bit(code1, 512)} 6.300n {vdd*bit(code1, 512)} 6.320n {vdd*bit(code2, 512)} 10.300n {vdd*bit(code2, 512)} 10.320n {vdd*bit(code3, 512)} 14.300n {vdd*bit(code3, 512)} 14.320n {vdd*bit(code4, 512)} 18.300n {vdd*bit(code4, 512)} 18.320n {vdd*bit(code5, 512)} 22.300n {vdd*bit(code5, 512)} 22.320n {vdd*bit(code6, 512)} 26.300n {vdd*bit(code6, 512)} 26.320n {vdd*bit(code7, 512)} 30.300n {vdd*bit(code7, 512)} 30.320n {vdd*bit(code8, 512)} 34.300n {vdd*bit(code8, 512)} 34.320n {vdd*bit(code9, 512)} 38.300n {vdd*bit(code9, 512)} 38.320n {vdd*bit(code10, 512)} 42.300n {vdd*bit(code10, 512)} 42.320n {vdd*bit(code11, 512)} 46.300n {vdd*bit(code11, 512)} 46.320n {vdd*bit(code12, 512)} 50.300n {vdd*bit(code12, 512)} 50.320n {vdd*bit(code13, 512)} 54.300n {vdd*bit(code13, 512)} 54.320n {vdd*bit(code14, 512)} 58.300n {vdd*bit(code14, 512)} 58.320n {vdd*bit(code15, 512)} 62.300n {vdd*bit(code15, 512)} 62.320n {vdd*bit(code16, 512)} 66.300n {vdd*bit(code16, 512)} 66.320n {vdd*bit(code17, 512)} 70.300n {vdd*bit(code17, 512)} 70.320n {vdd*bit(code18, 512)} 74.300n {vdd*bit(code18, 512)} 74.320n {vdd*bit(code19, 512)} 78.300n {vdd*bit(code19, 512)} 78.320n {vdd*bit(code20, 512)} 82.300n {vdd*bit(code20, 512)} 82.320n {vdd*bit(code21, 512)} 86.300n {vdd*bit(code21, 512)} 86.320n {vdd*bit(code22, 512)} 90.300n {vdd*bit(code22, 512)} 90.320n {vdd*bit(code23, 512)} 94.300n {vdd*bit(code23, 512)} 94.320n {vdd*bit(code24, 512)} 98.300n {vdd*bit(code24, 512)} 98.320n {vdd*bit(code25, 512)} 102.300n {vdd*bit(code25, 512)} 102.320n {vdd*bit(code26, 512)} 106.300n {vdd*bit(code26, 512)} 106.320n {vdd*bit(code27, 512)} 110.300n {vdd*bit(code27, 512)} 110.320n {vdd*bit(code28, 512)} 114.300n {vdd*bit(code28, 512)} 114.320n {vdd*bit(code29, 512)} 118.300n {vdd*bit(code29, 512)} 118.320n {vdd*bit(code30, 512)} 122.300n {vdd*bit(code30, 512)} 122.320n {vdd*bit(code31, 512)} 126.300n {vdd*bit(code31, 512)} 126.320n {vdd*bit(code32, 512)})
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
set wr_singlescale
set wr_vecnames
option numdgt=7

* Run the fixed codes
tran 1p 129.9n 0 2p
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
