* GLADYN top level

* Logic input pair
.subckt logic_pair in out vdd_logic vss
X1 vss vdd_logic in mid INVx1_ASAP7_75t_L
X2 vss vdd_logic mid out INVx2_ASAP7_75t_L
Cw_mid mid vss {0.15f*wire}
.ends logic_pair

* Reference path, detectors, pump, filter and bias
.subckt synth_front ref iref div fld early vctrl ivco ibuf
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9
+ l_wide l_wideb l_ip0 l_ip1 l_ip2 l_ip3 l_pre0 l_pre1 l_preset l_t0 l_t1 l_t2 l_t3 l_fast
+ vdd vdd_logic vss

* Logic inputs
Xc0 l_c0 c0 vdd_logic vss logic_pair
Xc1 l_c1 c1 vdd_logic vss logic_pair
Xc2 l_c2 c2 vdd_logic vss logic_pair
Xc3 l_c3 c3 vdd_logic vss logic_pair
Xc4 l_c4 c4 vdd_logic vss logic_pair
Xc5 l_c5 c5 vdd_logic vss logic_pair
Xc6 l_c6 c6 vdd_logic vss logic_pair
Xc7 l_c7 c7 vdd_logic vss logic_pair
Xc8 l_c8 c8 vdd_logic vss logic_pair
Xc9 l_c9 c9 vdd_logic vss logic_pair
Xwide l_wide wide vdd_logic vss logic_pair
Xwideb l_wideb wideb vdd_logic vss logic_pair
Xip0 l_ip0 ip0 vdd_logic vss logic_pair
Xip1 l_ip1 ip1 vdd_logic vss logic_pair
Xip2 l_ip2 ip2 vdd_logic vss logic_pair
Xip3 l_ip3 ip3 vdd_logic vss logic_pair
Xpre0 l_pre0 pre0 vdd_logic vss logic_pair
Xpre1 l_pre1 pre1 vdd_logic vss logic_pair
Xpreset l_preset preset vdd_logic vss logic_pair
Xt0 l_t0 t0 vdd_logic vss logic_pair
Xt1 l_t1 t1 vdd_logic vss logic_pair
Xt2 l_t2 t2 vdd_logic vss logic_pair
Xt3 l_t3 t3 vdd_logic vss logic_pair
Xfast l_fast fast vdd_logic vss logic_pair

* Blocks
Xbias iref pre0 pre1 fast icp ivco ibuf idtc vpre vdd vss bias
Xdtc ref c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 idtc ref_dtc vdd vss dtc
Xpfd ref_dtc div up upb dn dnb vdd vss pfd
Xdapd ref_dtc div fld vdd vss dapd
Xbbpd ref_dtc div early t0 t1 t2 t3 vdd vss bbpd
Xcp up upb dn dnb wide wideb ip0 ip1 ip2 ip3 icp vctrl vdd vss cp
Xlf vctrl wide wideb preset vpre vdd vss loop_filter

* Wires between blocks
Cw_ref ref vss {1f*wire}
Cw_ref_dtc ref_dtc vss {1f*wire}
Cw_div div vss {0.6f*wire}
Cw_fld fld vss {0.6f*wire}
Cw_early early vss {0.6f*wire}
Cw_up up vss {0.6f*wire}
Cw_upb upb vss {0.6f*wire}
Cw_dn dn vss {0.6f*wire}
Cw_dnb dnb vss {0.6f*wire}
Cw_vctrl vctrl vss {0.6f*wire}
Cw_icp icp vss {0.6f*wire}
Cw_idtc idtc vss {0.6f*wire}
Cw_ivco ivco vss {0.6f*wire}
Cw_ibuf ibuf vss {0.6f*wire}
Cw_vpre vpre vss {0.6f*wire}
Cw_c0 c0 vss {0.6f*wire}
Cw_c1 c1 vss {0.6f*wire}
Cw_c2 c2 vss {0.6f*wire}
Cw_c3 c3 vss {0.6f*wire}
Cw_c4 c4 vss {0.6f*wire}
Cw_c5 c5 vss {0.6f*wire}
Cw_c6 c6 vss {0.6f*wire}
Cw_c7 c7 vss {0.6f*wire}
Cw_c8 c8 vss {0.6f*wire}
Cw_c9 c9 vss {0.6f*wire}
Cw_wide wide vss {0.6f*wire}
Cw_wideb wideb vss {0.6f*wire}
Cw_ip0 ip0 vss {0.6f*wire}
Cw_ip1 ip1 vss {0.6f*wire}
Cw_ip2 ip2 vss {0.6f*wire}
Cw_ip3 ip3 vss {0.6f*wire}
Cw_pre0 pre0 vss {0.6f*wire}
Cw_pre1 pre1 vss {0.6f*wire}
Cw_preset preset vss {0.6f*wire}
Cw_t0 t0 vss {0.6f*wire}
Cw_t1 t1 vss {0.6f*wire}
Cw_t2 t2 vss {0.6f*wire}
Cw_t3 t3 vss {0.6f*wire}
Cw_fast fast vss {0.6f*wire}
.ends synth_front

* Oscillator, buffers and dividers
.subckt synth_ring vctrl ivco ibuf out presc div
+ l_b0 l_b1 l_b2 l_b3 l_b4 l_p0 l_p1 l_p2 l_p3 l_p4
+ vdd vdd_logic vss

* Logic inputs
Xb0 l_b0 b0 vdd_logic vss logic_pair
Xb1 l_b1 b1 vdd_logic vss logic_pair
Xb2 l_b2 b2 vdd_logic vss logic_pair
Xb3 l_b3 b3 vdd_logic vss logic_pair
Xb4 l_b4 b4 vdd_logic vss logic_pair
Xp0 l_p0 p0 vdd_logic vss logic_pair
Xp1 l_p1 p1 vdd_logic vss logic_pair
Xp2 l_p2 p2 vdd_logic vss logic_pair
Xp3 l_p3 p3 vdd_logic vss logic_pair
Xp4 l_p4 p4 vdd_logic vss logic_pair

* Blocks
Xvco vctrl b0 b1 b2 b3 b4 ivco outp outn vdd vss vco
Xbuf_mmd outp outn ibuf clk vdd vss cml2cmos
Xbuf_out outp outn ibuf out vdd vss cml2cmos
Xmmd clk p0 p1 p2 p3 p4 div vdd vss mmd
Xpresc out presc vdd vss prescaler

* Wires between blocks
Cw_outp outp vss {1f*wire}
Cw_outn outn vss {1f*wire}
Cw_clk clk vss {0.6f*wire}
Cw_out out vss {0.6f*wire}
Cw_presc presc vss {0.6f*wire}
Cw_b0 b0 vss {0.6f*wire}
Cw_b1 b1 vss {0.6f*wire}
Cw_b2 b2 vss {0.6f*wire}
Cw_b3 b3 vss {0.6f*wire}
Cw_b4 b4 vss {0.6f*wire}
Cw_p0 p0 vss {0.6f*wire}
Cw_p1 p1 vss {0.6f*wire}
Cw_p2 p2 vss {0.6f*wire}
Cw_p3 p3 vss {0.6f*wire}
Cw_p4 p4 vss {0.6f*wire}
.ends synth_ring

* Whole synthesizer
.subckt synth ref iref out presc div fld early vctrl
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9
+ l_wide l_wideb l_ip0 l_ip1 l_ip2 l_ip3 l_pre0 l_pre1 l_preset l_t0 l_t1 l_t2 l_t3 l_fast
+ l_b0 l_b1 l_b2 l_b3 l_b4 l_p0 l_p1 l_p2 l_p3 l_p4
+ vdd vdd_logic vss
Xfront ref iref div fld early vctrl ivco ibuf
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9
+ l_wide l_wideb l_ip0 l_ip1 l_ip2 l_ip3 l_pre0 l_pre1 l_preset l_t0 l_t1 l_t2 l_t3 l_fast
+ vdd vdd_logic vss synth_front
Xring vctrl ivco ibuf out presc div
+ l_b0 l_b1 l_b2 l_b3 l_b4 l_p0 l_p1 l_p2 l_p3 l_p4
+ vdd vdd_logic vss synth_ring
.ends synth
