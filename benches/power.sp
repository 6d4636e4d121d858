* Power of each analog block at 4.8 GHz near lock
.param lock_band=20 lock_vctrl=0.3365 ratio=19 ip_code=9 trim=4 code_mid=140 code_step=56 edge=20p
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}
.csparam code_mid={code_mid}
.csparam code_step={code_step}
.csparam ip_code={ip_code}
.csparam ratio={ratio}
.include levels.spice

* One supply for each block, and one for the logic's input pairs
* The discriminator and the bang-bang flop power up with the run, since the operating point does not
* solve with their latches in it.
Vdd_bias vdd_bias 0 {vdd}
Vdd_vco vdd_vco 0 {vdd}
Vdd_buf_mmd vdd_buf_mmd 0 {vdd}
Vdd_buf_out vdd_buf_out 0 {vdd}
Vdd_mmd vdd_mmd 0 {vdd}
Vdd_presc vdd_presc 0 {vdd}
Vdd_dtc vdd_dtc 0 {vdd}
Vdd_pfd vdd_pfd 0 {vdd}
Vdd_dapd vdd_dapd 0 pwl(0 0 20p {vdd})
Vdd_bbpd vdd_bbpd 0 pwl(0 0 20p {vdd})
Vdd_cp vdd_cp 0 {vdd}
Vdd_lf vdd_lf 0 {vdd}
Vdl vdd_logic 0 {vdd}

* Reference at 250 MHz through the logic's driver pair, held low until the control section places it
Vref ref_src 0 pulse(0 {vdd} 1u {edge} {edge} {2n-edge} 4n)
Rref ref_src ref_drive 200
Xref_buffer ref_drive ref vdd_logic 0 logic_pair
Iref 0 iref 10u
Rref_source iref 0 10Meg

* Logic outputs held through 200 ohm: band, ratio, trim, narrow mode, presets and bypass off
Vl_b0 l_b0_src 0 {vdd*bit(lock_band, 1)}
Vl_b1 l_b1_src 0 {vdd*bit(lock_band, 2)}
Vl_b2 l_b2_src 0 {vdd*bit(lock_band, 4)}
Vl_b3 l_b3_src 0 {vdd*bit(lock_band, 8)}
Vl_b4 l_b4_src 0 {vdd*bit(lock_band, 16)}
Vl_p0 l_p0_src 0 {vdd*bit(ratio, 1)}
Vl_p1 l_p1_src 0 {vdd*bit(ratio, 2)}
Vl_p2 l_p2_src 0 {vdd*bit(ratio, 4)}
Vl_p3 l_p3_src 0 {vdd*bit(ratio, 8)}
Vl_p4 l_p4_src 0 {vdd*bit(ratio, 16)}
Vl_t0 l_t0_src 0 {vdd*bit(trim, 1)}
Vl_t1 l_t1_src 0 {vdd*bit(trim, 2)}
Vl_t2 l_t2_src 0 {vdd*bit(trim, 4)}
Vl_t3 l_t3_src 0 {vdd*bit(trim, 8)}
Vl_wide l_wide_src 0 0
Vl_wideb l_wideb_src 0 {vdd}
Vl_pre0 l_pre0_src 0 0
Vl_pre1 l_pre1_src 0 0
Vl_preset l_preset_src 0 0
Vl_fast l_fast_src 0 0
Rl_b0 l_b0_src l_b0 200
Rl_b1 l_b1_src l_b1 200
Rl_b2 l_b2_src l_b2 200
Rl_b3 l_b3_src l_b3 200
Rl_b4 l_b4_src l_b4 200
Rl_p0 l_p0_src l_p0 200
Rl_p1 l_p1_src l_p1 200
Rl_p2 l_p2_src l_p2 200
Rl_p3 l_p3_src l_p3 200
Rl_p4 l_p4_src l_p4 200
Rl_ip0 l_ip0_src l_ip0 200
Rl_ip1 l_ip1_src l_ip1 200
Rl_ip2 l_ip2_src l_ip2 200
Rl_ip3 l_ip3_src l_ip3 200
Rl_t0 l_t0_src l_t0 200
Rl_t1 l_t1_src l_t1 200
Rl_t2 l_t2_src l_t2 200
Rl_t3 l_t3_src l_t3 200
Rl_wide l_wide_src l_wide 200
Rl_wideb l_wideb_src l_wideb 200
Rl_pre0 l_pre0_src l_pre0 200
Rl_pre1 l_pre1_src l_pre1 200
Rl_preset l_preset_src l_preset 200
Rl_fast l_fast_src l_fast 200

* Narrow pump code 0 through the first divider edge, stepped to ip_code by the control section.
* The first divider edge comes before any reference edge, so the pump sinks until the DTC's first edge.
Vl_ip0 l_ip0_src 0 pulse(0 {vdd*bit(ip_code, 1)} 1u {edge} {edge} 1u 2u)
Vl_ip1 l_ip1_src 0 pulse(0 {vdd*bit(ip_code, 2)} 1u {edge} {edge} 1u 2u)
Vl_ip2 l_ip2_src 0 pulse(0 {vdd*bit(ip_code, 4)} 1u {edge} {edge} 1u 2u)
Vl_ip3 l_ip3_src 0 pulse(0 {vdd*bit(ip_code, 8)} 1u {edge} {edge} 1u 2u)

* DTC code bits at code_mid + code_step, stepped by the control section with 20 ps edges
Vl_c0 l_c0_src 0 pulse({vdd*bit(code_mid + code_step, 1)} {vdd*bit(code_mid + code_step, 1)} 1u {edge} {edge} 1u 2u)
Vl_c1 l_c1_src 0 pulse({vdd*bit(code_mid + code_step, 2)} {vdd*bit(code_mid + code_step, 2)} 1u {edge} {edge} 1u 2u)
Vl_c2 l_c2_src 0 pulse({vdd*bit(code_mid + code_step, 4)} {vdd*bit(code_mid + code_step, 4)} 1u {edge} {edge} 1u 2u)
Vl_c3 l_c3_src 0 pulse({vdd*bit(code_mid + code_step, 8)} {vdd*bit(code_mid + code_step, 8)} 1u {edge} {edge} 1u 2u)
Vl_c4 l_c4_src 0 pulse({vdd*bit(code_mid + code_step, 16)} {vdd*bit(code_mid + code_step, 16)} 1u {edge} {edge} 1u 2u)
Vl_c5 l_c5_src 0 pulse({vdd*bit(code_mid + code_step, 32)} {vdd*bit(code_mid + code_step, 32)} 1u {edge} {edge} 1u 2u)
Vl_c6 l_c6_src 0 pulse({vdd*bit(code_mid + code_step, 64)} {vdd*bit(code_mid + code_step, 64)} 1u {edge} {edge} 1u 2u)
Vl_c7 l_c7_src 0 pulse({vdd*bit(code_mid + code_step, 128)} {vdd*bit(code_mid + code_step, 128)} 1u {edge} {edge} 1u 2u)
Vl_c8 l_c8_src 0 pulse({vdd*bit(code_mid + code_step, 256)} {vdd*bit(code_mid + code_step, 256)} 1u {edge} {edge} 1u 2u)
Vl_c9 l_c9_src 0 pulse({vdd*bit(code_mid + code_step, 512)} {vdd*bit(code_mid + code_step, 512)} 1u {edge} {edge} 1u 2u)
Rl_c0 l_c0_src l_c0 200
Rl_c1 l_c1_src l_c1 200
Rl_c2 l_c2_src l_c2 200
Rl_c3 l_c3_src l_c3 200
Rl_c4 l_c4_src l_c4 200
Rl_c5 l_c5_src l_c5 200
Rl_c6 l_c6_src l_c6 200
Rl_c7 l_c7_src l_c7 200
Rl_c8 l_c8_src l_c8 200
Rl_c9 l_c9_src l_c9 200

* Logic input pairs of synth_front and synth_ring
Xc0 l_c0 c0 vdd_logic 0 logic_pair
Xc1 l_c1 c1 vdd_logic 0 logic_pair
Xc2 l_c2 c2 vdd_logic 0 logic_pair
Xc3 l_c3 c3 vdd_logic 0 logic_pair
Xc4 l_c4 c4 vdd_logic 0 logic_pair
Xc5 l_c5 c5 vdd_logic 0 logic_pair
Xc6 l_c6 c6 vdd_logic 0 logic_pair
Xc7 l_c7 c7 vdd_logic 0 logic_pair
Xc8 l_c8 c8 vdd_logic 0 logic_pair
Xc9 l_c9 c9 vdd_logic 0 logic_pair
Xwide l_wide wide vdd_logic 0 logic_pair
Xwideb l_wideb wideb vdd_logic 0 logic_pair
Xip0 l_ip0 ip0 vdd_logic 0 logic_pair
Xip1 l_ip1 ip1 vdd_logic 0 logic_pair
Xip2 l_ip2 ip2 vdd_logic 0 logic_pair
Xip3 l_ip3 ip3 vdd_logic 0 logic_pair
Xpre0 l_pre0 pre0 vdd_logic 0 logic_pair
Xpre1 l_pre1 pre1 vdd_logic 0 logic_pair
Xpreset l_preset preset vdd_logic 0 logic_pair
Xt0 l_t0 t0 vdd_logic 0 logic_pair
Xt1 l_t1 t1 vdd_logic 0 logic_pair
Xt2 l_t2 t2 vdd_logic 0 logic_pair
Xt3 l_t3 t3 vdd_logic 0 logic_pair
Xfast l_fast fast vdd_logic 0 logic_pair
Xb0 l_b0 b0 vdd_logic 0 logic_pair
Xb1 l_b1 b1 vdd_logic 0 logic_pair
Xb2 l_b2 b2 vdd_logic 0 logic_pair
Xb3 l_b3 b3 vdd_logic 0 logic_pair
Xb4 l_b4 b4 vdd_logic 0 logic_pair
Xp0 l_p0 p0 vdd_logic 0 logic_pair
Xp1 l_p1 p1 vdd_logic 0 logic_pair
Xp2 l_p2 p2 vdd_logic 0 logic_pair
Xp3 l_p3 p3 vdd_logic 0 logic_pair
Xp4 l_p4 p4 vdd_logic 0 logic_pair

* Blocks of synth_front
Xbias iref pre0 pre1 fast icp ivco ibuf idtc vpre vdd_bias 0 bias
Xdtc ref c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 idtc ref_dtc vdd_dtc 0 dtc
Xpfd ref_dtc div up upb dn dnb vdd_pfd 0 pfd
Xdapd ref_dtc div fld vdd_dapd 0 dapd
Xbbpd ref_dtc div early t0 t1 t2 t3 vdd_bbpd 0 bbpd
Xcp up upb dn dnb wide wideb ip0 ip1 ip2 ip3 icp vctrl vdd_cp 0 cp
Xlf vctrl wide wideb preset vpre vdd_lf 0 loop_filter

* Blocks of synth_ring
Xvco vctrl b0 b1 b2 b3 b4 ivco outp outn vdd_vco 0 vco
Xbuf_mmd outp outn ibuf clk vdd_buf_mmd 0 cml2cmos
Xbuf_out outp outn ibuf out vdd_buf_out 0 cml2cmos
Xmmd clk p0 p1 p2 p3 p4 div vdd_mmd 0 mmd
Xpresc out presc vdd_presc 0 prescaler

* The logic's inputs on div, fld, early and presc
Xdiv_logic div div_logic vdd_logic 0 logic_pair
Xfld_logic fld fld_logic vdd_logic 0 logic_pair
Xearly_logic early early_logic vdd_logic 0 logic_pair
Xpresc_logic presc presc_logic vdd_logic 0 logic_pair
Cw_div_logic div_logic 0 {0.15f*wire}
Cw_fld_logic fld_logic 0 {0.15f*wire}
Cw_early_logic early_logic 0 {0.15f*wire}
Cw_presc_logic presc_logic 0 {0.15f*wire}

* Wires of synth_front
Cw_ref ref 0 {1f*wire}
Cw_ref_dtc ref_dtc 0 {1f*wire}
Cw_div div 0 {0.6f*wire}
Cw_fld fld 0 {0.6f*wire}
Cw_early early 0 {0.6f*wire}
Cw_up up 0 {0.6f*wire}
Cw_upb upb 0 {0.6f*wire}
Cw_dn dn 0 {0.6f*wire}
Cw_dnb dnb 0 {0.6f*wire}
Cw_vctrl vctrl 0 {0.6f*wire}
Cw_icp icp 0 {0.6f*wire}
Cw_idtc idtc 0 {0.6f*wire}
Cw_ivco ivco 0 {0.6f*wire}
Cw_ibuf ibuf 0 {0.6f*wire}
Cw_vpre vpre 0 {0.6f*wire}
Cw_c0 c0 0 {0.6f*wire}
Cw_c1 c1 0 {0.6f*wire}
Cw_c2 c2 0 {0.6f*wire}
Cw_c3 c3 0 {0.6f*wire}
Cw_c4 c4 0 {0.6f*wire}
Cw_c5 c5 0 {0.6f*wire}
Cw_c6 c6 0 {0.6f*wire}
Cw_c7 c7 0 {0.6f*wire}
Cw_c8 c8 0 {0.6f*wire}
Cw_c9 c9 0 {0.6f*wire}
Cw_wide wide 0 {0.6f*wire}
Cw_wideb wideb 0 {0.6f*wire}
Cw_ip0 ip0 0 {0.6f*wire}
Cw_ip1 ip1 0 {0.6f*wire}
Cw_ip2 ip2 0 {0.6f*wire}
Cw_ip3 ip3 0 {0.6f*wire}
Cw_pre0 pre0 0 {0.6f*wire}
Cw_pre1 pre1 0 {0.6f*wire}
Cw_preset preset 0 {0.6f*wire}
Cw_t0 t0 0 {0.6f*wire}
Cw_t1 t1 0 {0.6f*wire}
Cw_t2 t2 0 {0.6f*wire}
Cw_t3 t3 0 {0.6f*wire}
Cw_fast fast 0 {0.6f*wire}

* Wires of synth_ring
Cw_outp outp 0 {1f*wire}
Cw_outn outn 0 {1f*wire}
Cw_clk clk 0 {0.6f*wire}
Cw_out out 0 {0.6f*wire}
Cw_presc presc 0 {0.6f*wire}
Cw_b0 b0 0 {0.6f*wire}
Cw_b1 b1 0 {0.6f*wire}
Cw_b2 b2 0 {0.6f*wire}
Cw_b3 b3 0 {0.6f*wire}
Cw_b4 b4 0 {0.6f*wire}
Cw_p0 p0 0 {0.6f*wire}
Cw_p1 p1 0 {0.6f*wire}
Cw_p2 p2 0 {0.6f*wire}
Cw_p3 p3 0 {0.6f*wire}
Cw_p4 p4 0 {0.6f*wire}

* Start every ring cell from one state of its cycle, and the filter at the lock point
.ic v(outp)={vdd} v(outn)={vdd-0.3} v(xvco.o1p)={vdd-0.3} v(xvco.o1n)={vdd} v(xvco.o2p)={vdd-0.3} v(xvco.o2n)={vdd}
+ v(xvco.o3p)={vdd-0.3} v(xvco.o3n)={vdd} v(vctrl)={lock_vctrl} v(xlf.zero)={lock_vctrl}

* Hold the DTC idle with the reference low, and the PFD clear with div high as the divider starts.
* Without these the operating point of the whole front end and ring does not solve.
.ic v(xdtc.inb)={vdd} v(xdtc.ind)=0 v(xdtc.ramp)=0 v(xdtc.rampb)={vdd} v(xdtc.pulseb)={vdd} v(xdtc.pulse)=0 v(xdtc.t0)=0 v(xdtc.t1)=0
.ic v(xdtc.t2)=0 v(xdtc.t3)=0 v(xdtc.t4)=0 v(xdtc.t5)=0 v(xdtc.t6)=0 v(xdtc.t7)=0 v(xdtc.t8)=0 v(xdtc.t9)=0
.ic v(xdtc.t10)=0 v(xdtc.t11)=0 v(xdtc.t12)=0 v(xdtc.t13)=0 v(xdtc.t14)=0 v(xdtc.t15)=0 v(xdtc.t16)=0 v(xdtc.t17)=0
.ic v(xdtc.t18)=0 v(xdtc.t19)=0 v(xdtc.t20)=0 v(xdtc.t21)=0 v(xdtc.t22)=0 v(xdtc.t23)=0 v(xdtc.t24)=0 v(xdtc.t25)=0
.ic v(xdtc.t26)=0 v(xdtc.t27)=0 v(xdtc.t28)=0 v(xdtc.t29)=0 v(xdtc.t30)=0 v(xdtc.t31)=0 v(xdtc.t32)=0 v(xdtc.xtap0.mid)={vdd}
.ic v(xdtc.xtap1.mid)={vdd} v(xdtc.xtap2.mid)={vdd} v(xdtc.xtap3.mid)={vdd} v(xdtc.xtap4.mid)={vdd} v(xdtc.xtap5.mid)={vdd} v(xdtc.xtap6.mid)={vdd} v(xdtc.xtap7.mid)={vdd} v(xdtc.xtap8.mid)={vdd}
.ic v(xdtc.xtap9.mid)={vdd} v(xdtc.xtap10.mid)={vdd} v(xdtc.xtap11.mid)={vdd} v(xdtc.xtap12.mid)={vdd} v(xdtc.xtap13.mid)={vdd} v(xdtc.xtap14.mid)={vdd} v(xdtc.xtap15.mid)={vdd} v(xdtc.xtap16.mid)={vdd}
.ic v(xdtc.xtap17.mid)={vdd} v(xdtc.xtap18.mid)={vdd} v(xdtc.xtap19.mid)={vdd} v(xdtc.xtap20.mid)={vdd} v(xdtc.xtap21.mid)={vdd} v(xdtc.xtap22.mid)={vdd} v(xdtc.xtap23.mid)={vdd} v(xdtc.xtap24.mid)={vdd}
.ic v(xdtc.xtap25.mid)={vdd} v(xdtc.xtap26.mid)={vdd} v(xdtc.xtap27.mid)={vdd} v(xdtc.xtap28.mid)={vdd} v(xdtc.xtap29.mid)={vdd} v(xdtc.xtap30.mid)={vdd} v(xdtc.xtap31.mid)={vdd} v(xdtc.xtap32.mid)={vdd}
.ic v(xdtc.u0)={vdd} v(xdtc.u1)={vdd} v(xdtc.u2)={vdd} v(xdtc.u3)={vdd} v(xdtc.u4)={vdd} v(xdtc.u5)={vdd} v(xdtc.u6)={vdd} v(xdtc.u7)={vdd}
.ic v(xdtc.u8)={vdd} v(xdtc.u9)={vdd} v(xdtc.u10)={vdd} v(xdtc.u11)={vdd} v(xdtc.u12)={vdd} v(xdtc.u13)={vdd} v(xdtc.u14)={vdd} v(xdtc.u15)={vdd}
.ic v(xdtc.u16)={vdd} v(xdtc.u17)={vdd} v(xdtc.u18)={vdd} v(xdtc.u19)={vdd} v(xdtc.u20)={vdd} v(xdtc.u21)={vdd} v(xdtc.u22)={vdd} v(xdtc.u23)={vdd}
.ic v(xdtc.u24)={vdd} v(xdtc.u25)={vdd} v(xdtc.u26)={vdd} v(xdtc.u27)={vdd} v(xdtc.u28)={vdd} v(xdtc.u29)={vdd} v(xdtc.u30)={vdd} v(xdtc.u31)={vdd}
.ic v(xdtc.u32)={vdd} v(xdtc.m1_0)=0 v(xdtc.m1_1)=0 v(xdtc.m1_2)=0 v(xdtc.m1_3)=0 v(xdtc.m1_4)=0 v(xdtc.m1_5)=0 v(xdtc.m1_6)=0
.ic v(xdtc.m1_7)=0 v(xdtc.m1_8)=0 v(xdtc.m1_9)=0 v(xdtc.m1_10)=0 v(xdtc.m1_11)=0 v(xdtc.m1_12)=0 v(xdtc.m1_13)=0 v(xdtc.m1_14)=0
.ic v(xdtc.m1_15)=0 v(xdtc.xmux1_0.join)={vdd} v(xdtc.xmux1_1.join)={vdd} v(xdtc.xmux1_2.join)={vdd} v(xdtc.xmux1_3.join)={vdd} v(xdtc.xmux1_4.join)={vdd} v(xdtc.xmux1_5.join)={vdd} v(xdtc.xmux1_6.join)={vdd}
.ic v(xdtc.xmux1_7.join)={vdd} v(xdtc.xmux1_8.join)={vdd} v(xdtc.xmux1_9.join)={vdd} v(xdtc.xmux1_10.join)={vdd} v(xdtc.xmux1_11.join)={vdd} v(xdtc.xmux1_12.join)={vdd} v(xdtc.xmux1_13.join)={vdd} v(xdtc.xmux1_14.join)={vdd}
.ic v(xdtc.xmux1_15.join)={vdd} v(xdtc.m2_0)={vdd} v(xdtc.m2_1)={vdd} v(xdtc.m2_2)={vdd} v(xdtc.m2_3)={vdd} v(xdtc.m2_4)={vdd} v(xdtc.m2_5)={vdd} v(xdtc.m2_6)={vdd}
.ic v(xdtc.m2_7)={vdd} v(xdtc.xmux2_0.join)=0 v(xdtc.xmux2_1.join)=0 v(xdtc.xmux2_2.join)=0 v(xdtc.xmux2_3.join)=0 v(xdtc.xmux2_4.join)=0 v(xdtc.xmux2_5.join)=0 v(xdtc.xmux2_6.join)=0
.ic v(xdtc.xmux2_7.join)=0 v(xdtc.m3_0)=0 v(xdtc.m3_1)=0 v(xdtc.m3_2)=0 v(xdtc.m3_3)=0 v(xdtc.xmux3_0.join)={vdd} v(xdtc.xmux3_1.join)={vdd} v(xdtc.xmux3_2.join)={vdd}
.ic v(xdtc.xmux3_3.join)={vdd} v(xdtc.m4_0)={vdd} v(xdtc.m4_1)={vdd} v(xdtc.xmux4_0.join)=0 v(xdtc.xmux4_1.join)=0 v(xdtc.m5_0)=0 v(xdtc.xmux5_0.join)={vdd} v(xdtc.sharp)={vdd}
.ic v(xdtc.fine)=0 v(xdtc.outb)={vdd} v(ref_dtc)=0
.ic v(xpfd.rstb)={vdd} v(xpfd.nand_mid_a)=0 v(xpfd.nand_mid_b)=0 v(xpfd.rst_d1)=0 v(xpfd.rst_d2)={vdd} v(xpfd.rst)=0 v(xpfd.xref.x)={vdd} v(xpfd.xref.pre)={vdd}
.ic v(xpfd.xref.xb)=0 v(xpfd.xref.mid)=0 v(xpfd.xref.y)={vdd} v(xpfd.upq)=0 v(xpfd.xup_out.qb)={vdd} v(xpfd.xup_out.qd)=0 v(up)=0 v(upb)={vdd}
.ic v(xpfd.xdiv.x)=0 v(xpfd.xdiv.pre)=0 v(xpfd.xdiv.xb)={vdd} v(xpfd.xdiv.mid)={vdd} v(xpfd.xdiv.y)={vdd} v(xpfd.dnq)=0 v(xpfd.xdn_out.qb)={vdd} v(xpfd.xdn_out.qd)=0
.ic v(dn)=0 v(dnb)={vdd}

* A 1 Gohm shunt on every node gives the divider's dynamic nodes a DC path for the operating point
.nodeset v(iref)=0.32 v(idtc)=0.28
.options method=trap rshunt=1e9

.control
set noaskquit
let vdd_level = @vdd_bias[dc]
let half = vdd_level/2
let edge = 20p
let high_time = 2n - edge
let t_vco = 1/4.8g
let failed = 0
save vdd_bias#branch vdd_vco#branch vdd_buf_mmd#branch vdd_buf_out#branch vdd_mmd#branch vdd_presc#branch
+ vdd_dtc#branch vdd_pfd#branch vdd_dapd#branch vdd_bbpd#branch vdd_cp#branch vdd_lf#branch vdl#branch
+ v(ref_src) v(ref_dtc) v(div) v(clk) v(out) v(presc) v(outp) v(outn) v(fld) v(vctrl)

* Run to the divider's first rising edge
stop when time > 10p
tran 1p 40n 0 2p
if v(div)[length(time)-1] < half
  echo "FAILED: the divider starts low, and the PFD's start assumes it high"
  quit 1
end
delete all
stop when v(div) < $&half
stop when time > 6n
resume
delete all
stop when v(div) > $&half
stop when time > 6n
resume
let t_div0 = -1
meas tran t_div0 when v(div)=$&half rise=1
if t_div0 < 0
  echo "FAILED: no divider edge in the first 6 ns"
  quit 1
end

* Start the reference at once, so the pump sinks only until the DTC's first edge; step the pump code after it
let ref_td = time[length(time)-1] + 10p
alter @vref[pulse] = [ 0 $&vdd_level $&ref_td $&edge $&edge $&high_time 1u ]
let ip_td = ref_td + 1.2n
foreach bit 0 1 2 3
  let level = vdd_level*(floor(ip_code/2^$bit) - 2*floor(ip_code/2^($bit + 1)))
  alter @vl_ip{$bit}[pulse] = [ 0 $&level $&ip_td $&edge $&edge 1u 2u ]
end
let look = ref_td + 1n
delete all
stop when time > $&look
resume

* The DTC's delay at the first code, from the source's edge
let t_src0 = -1
let t_dtc0 = -1
meas tran t_src0 when v(ref_src)=$&half rise=1
meas tran t_dtc0 when v(ref_dtc)=$&half rise=1
if (t_src0 < 0) or (t_dtc0 < t_src0)
  echo "FAILED: no DTC edge after the first reference edge"
  quit 1
end
let delay = t_dtc0 - t_src0

* Place a reference edge so that the DTC's edge meets each of the next two divider edges. The divider's
* first edge after the operating point comes about 20 ps early against the ring, so the second placement,
* from an edge a whole cycle long, starts the window.
let t_div_last = t_div0
let placed = 0
while placed < 2
  let look = t_div_last + ratio*t_vco - delay - 0.3n
  delete all
  stop when time > $&look
  resume

  * The next divider edge follows the last by ratio ring cycles; the last few are taken at the recent period
  let seen = floor((look - t_div_last)/t_vco) - 1
  let recent = seen - 8
  let t_ring_first = -1
  let t_ring_recent = -1
  let t_ring_last = -1
  meas tran t_ring_first when v(outp)=v(outn) rise=1 td=$&t_div_last
  meas tran t_ring_recent when v(outp)=v(outn) rise=$&recent td=$&t_div_last
  meas tran t_ring_last when v(outp)=v(outn) rise=$&seen td=$&t_div_last
  if (t_ring_first < 0) or (t_ring_recent <= t_ring_first) or (t_ring_last <= t_ring_recent)
    echo "FAILED: the ring did not run before divider edge $&placed"
    quit 1
  end
  let t_ring_next = t_ring_last + (ratio + 1 - seen)*(t_ring_last - t_ring_recent)/8
  let ref_first = t_div_last + t_ring_next - t_ring_first - delay
  let ref_td = ref_first - edge/2
  if ref_td < look + 20p
    echo "FAILED: the reference edge at $&ref_td comes before the control section could place it"
    quit 1
  end
  if placed > 0
    alter @vref[pulse] = [ 0 $&vdd_level $&ref_td $&edge $&edge $&high_time 4n ]
  else
    alter @vref[pulse] = [ 0 $&vdd_level $&ref_td $&edge $&edge $&high_time 1u ]

    * Take the divider edge and the DTC's delay of this cycle for the next placement
    let t_after = ref_first + delay + 0.3n
    delete all
    stop when time > $&t_after
    resume
    let t_div_last = -1
    let t_src = -1
    let t_dtc = -1
    meas tran t_div_last when v(div)=$&half rise=1 td=$&look
    meas tran t_src when v(ref_src)=$&half rise=1 td=$&look
    meas tran t_dtc when v(ref_dtc)=$&half rise=1 td=$&look
    if (t_div_last < 0) or (t_src < 0) or (t_dtc < t_src)
      echo "FAILED: no divider or DTC edge near the second reference edge"
      quit 1
    end
    let delay = t_dtc - t_src
  end
  let placed = placed + 1
end

* Step the DTC code down by code_step halfway through each low reference phase, as the residue does at ratio 19
let code_a = code_mid + code_step
let code_b = code_mid
let code_c = code_mid - code_step
let t_ab = ref_td + 3n
let t_bc = ref_td + 7n
let width = t_bc - t_ab - edge
foreach bit 0 1 2 3 4 5 6 7 8 9
  let weight = 2^$bit
  let level_a = vdd_level*(floor(code_a/weight) - 2*floor(code_a/(2*weight)))
  let level_b = vdd_level*(floor(code_b/weight) - 2*floor(code_b/(2*weight)))
  let level_c = vdd_level*(floor(code_c/weight) - 2*floor(code_c/(2*weight)))
  let other = vdd_level - level_a
  if level_a = level_b
    if level_b = level_c
      alter @vl_c{$bit}[pulse] = [ $&level_a $&level_a 1u $&edge $&edge 1u 2u ]
    else
      alter @vl_c{$bit}[pulse] = [ $&level_a $&other $&t_bc $&edge $&edge 1u 2u ]
    end
  else
    if level_b = level_c
      alter @vl_c{$bit}[pulse] = [ $&level_a $&other $&t_ab $&edge $&edge 1u 2u ]
    else
      alter @vl_c{$bit}[pulse] = [ $&level_a $&other $&t_ab $&edge $&edge $&width 2u ]
    end
  end
end

* Two reference cycles from the placed edge, and the DTC's third edge
let window_start = ref_first
let window_end = ref_first + 8n
let t_stop = window_end + delay + 0.3n
delete all
stop when time > $&t_stop
resume

* Ring frequency over 36 cycles of the window
let t_ring0 = -1
let t_ring1 = -1
meas tran t_ring0 when v(outp)=v(outn) rise=1 td=$&window_start
meas tran t_ring1 when v(outp)=v(outn) rise=37 td=$&window_start
if (t_ring0 < 0) or (t_ring1 <= t_ring0)
  echo "FAILED: no ring frequency in the window"
  let failed = failed + 1
  let t_ring1 = t_ring0 + 1
end
let ring_ghz = 36/(t_ring1 - t_ring0)/1e9

* DTC and divider edges of the three reference edges, and ring cycles between divider edges
let offsets = vector(3)
let div_edges = vector(3)
let k = 0
while k < 3
  let t_ref = ref_first + k*4n
  let t_from = t_ref - 1n
  let t_dtc = -1
  let t_div = -1
  meas tran t_dtc when v(ref_dtc)=$&half rise=1 td=$&t_ref
  meas tran t_div when v(div)=$&half rise=1 td=$&t_from
  if (t_dtc < 0) or (t_div < 0)
    echo "FAILED: no DTC or divider edge near reference edge $&k"
    let failed = failed + 1
  end
  let offsets[k] = (t_div - t_dtc)*1e12
  let div_edges[k] = t_div
  let k = k + 1
end
let clk_high = v(clk) gt half
let samples = length(clk_high)
let clk_rises = clk_high[1,samples-1]*(1 - clk_high[0,samples-2])
let later = time[1,samples-1]
let count_first = mean(clk_rises*(later gt div_edges[0])*(later lt div_edges[1]))*(samples - 1)
let count_second = mean(clk_rises*(later gt div_edges[1])*(later lt div_edges[2]))*(samples - 1)

* Ring cycles in the prescaler's first whole cycle of the window
let t_presc0 = -1
let t_presc1 = -1
meas tran t_presc0 when v(presc)=$&half rise=1 td=$&window_start
meas tran t_presc1 when v(presc)=$&half rise=2 td=$&window_start
if (t_presc0 < 0) or (t_presc1 <= t_presc0)
  echo "FAILED: the prescaler did not complete a cycle in the window"
  let failed = failed + 1
end
let out_high = v(out) gt half
let out_rises = out_high[1,samples-1]*(1 - out_high[0,samples-2])
let count_prescaler = mean(out_rises*(later gt t_presc0)*(later lt t_presc1))*(samples - 1)
let offset_first_ps = offsets[0]
let offset_second_ps = offsets[1]
let offset_third_ps = offsets[2]

* fld after each cycle of the window
let fld_cycles = 0
foreach at 0 1
  let t_read = ref_first + ($at + 1)*4n - 0.1n
  let fld_level = -1
  meas tran fld_level find v(fld) at=$&t_read
  if fld_level < 0
    echo "FAILED: no fld level at $&t_read"
    let failed = failed + 1
  end
  if fld_level > half
    let fld_cycles = fld_cycles + 1
  end
end

* Mean supply current of each block over the window, as power
* A mean over a window past the run's end reads 0 rather than failing, so the window is checked first.
if (window_start < 0) or (window_end <= window_start) or (time[length(time)-1] < window_end)
  echo "FAILED: the window does not lie within the run"
  let failed = failed + 1
end
let powers = vector(13)
let k = 0
foreach supply vdd_bias vdd_vco vdd_buf_mmd vdd_buf_out vdd_mmd vdd_presc vdd_dtc vdd_pfd vdd_dapd vdd_bbpd vdd_cp vdd_lf vdl
  let current = 1
  meas tran current avg i($supply) from=$&window_start to=$&window_end
  if current > 0.5
    echo "FAILED: no mean current of $supply"
    let failed = failed + 1
  end
  let powers[k] = -current*vdd_level*1e3
  let k = k + 1
end
let bias_mw = powers[0]
let vco_mw = powers[1]
let cml2cmos_mmd_mw = powers[2]
let cml2cmos_out_mw = powers[3]
let mmd_mw = powers[4]
let prescaler_mw = powers[5]
let dtc_mw = powers[6]
let pfd_mw = powers[7]
let dapd_mw = powers[8]
let bbpd_mw = powers[9]
let cp_mw = powers[10]
let loop_filter_mw = powers[11]
let logic_pairs_mw = powers[12]
let total_mw = mean(powers)*length(powers) - logic_pairs_mw
let vctrl_start = -1
let vctrl_end = -1
meas tran vctrl_start find v(vctrl) at=$&window_start
meas tran vctrl_end find v(vctrl) at=$&window_end
if (vctrl_start < 0) or (vctrl_end < 0)
  echo "FAILED: no vctrl at the window's ends"
  let failed = failed + 1
end
let vctrl_start_v = vctrl_start
let vctrl_end_v = vctrl_end
let window_ns = window_start*1e9
let dtc_delay_ps = delay*1e12

print ring_ghz
print count_first
print count_second
print count_prescaler
print offset_first_ps
print offset_second_ps
print offset_third_ps
print fld_cycles
print vctrl_start_v
print vctrl_end_v
print window_ns
print dtc_delay_ps
print bias_mw
print vco_mw
print cml2cmos_mmd_mw
print cml2cmos_out_mw
print mmd_mw
print prescaler_mw
print dtc_mw
print pfd_mw
print dapd_mw
print bbpd_mw
print cp_mw
print loop_filter_mw
print total_mw
print logic_pairs_mw
rusage time

* Judge the run: near 4.8 GHz, both dividers counting, the edges within 25 ps and fld low
if abs(ring_ghz/4.8 - 1) > 0.01
  echo "FAILED: the ring runs at $&ring_ghz GHz, not within 1 % of 4.8 GHz"
  let failed = failed + 1
end
if (abs(count_first - ratio) > 0.5) or (abs(count_second - ratio) > 0.5)
  echo "FAILED: the divider counted $&count_first and $&count_second ring cycles, not $&ratio"
  let failed = failed + 1
end
if vecmax(abs(offsets)) > 25
  echo "FAILED: a divider edge lies more than 25 ps from its DTC edge"
  let failed = failed + 1
end
if abs(count_prescaler - 8) > 0.5
  echo "FAILED: the prescaler counted $&count_prescaler ring cycles, not 8"
  let failed = failed + 1
end
if fld_cycles > 0
  echo "FAILED: fld was high after $&fld_cycles cycles of the window"
  let failed = failed + 1
end
let negative = mean(powers lt -1e-6)*length(powers)
if negative > 0
  echo "FAILED: $&negative supplies take power in"
  let failed = failed + 1
end
if failed > 0
  echo "power bench failed: $&failed"
  quit 1
end
echo "power bench done"
.endc
.end
