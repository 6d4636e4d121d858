* Digital-to-time converter
.subckt dtc in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 idtc out vdd vss

* Bias from the idtc sink
Np_diode idtc idtc vdd vdd pmos_lvt l=44n nfin=2 $ sets the pulse-former charge current

* Pulse former
Np_in inb in vdd vdd pmos_lvt l=20n nfin=2 $ light load on the reference
Nn_in inb in vss vss nmos_lvt l=20n nfin=2
Np_fast ind inb vdd vdd pmos_lvt l=20n nfin=2 $ fast path sets the leading edge
Nn_fast ind inb vss vss nmos_lvt l=20n nfin=2
Np_source charge idtc vdd vdd pmos_lvt l=44n nfin=2 $ mirrors idtc 1:1
Np_charge ramp inb charge vdd pmos_lvt l=20n nfin=1 $ switch only, the mirror limits the current
Nn_reset ramp inb vss vss nmos_lvt l=20n nfin=2 $ clears the ramp while the reference is low
C_ramp ramp vss {5f*cscale} $ 10 uA to mid-rail in about 200 ps
Np_sense rampb ramp vdd vdd pmos_lvt l=20n nfin=1 $ small, to keep the ramp capacitance low
Nn_sense rampb ramp vss vss nmos_lvt l=20n nfin=1
Np_gate_a pulseb ind vdd vdd pmos_lvt l=20n nfin=2 $ pulse = in and not ramp
Np_gate_b pulseb rampb vdd vdd pmos_lvt l=20n nfin=2
Nn_gate_a pulseb ind gate_mid vss nmos_lvt l=20n nfin=2
Nn_gate_b gate_mid rampb vss vss nmos_lvt l=20n nfin=2
Xpulse pulseb pulse vdd vss dtc_inverter
Cw_inb inb vss {0.15f*wire}
Cw_ind ind vss {0.15f*wire}
Cw_charge charge vss {0.15f*wire}
Cw_ramp ramp vss {0.15f*wire}
Cw_rampb rampb vss {0.15f*wire}
Cw_pulseb pulseb vss {0.15f*wire}
Cw_gate_mid gate_mid vss {0.15f*wire}
Cw_pulse pulse vss {0.15f*wire}

* Tap chain
Xtap0 pulse t0 vdd vss dtc_tap
Xtap1 t0 t1 vdd vss dtc_tap
Xtap2 t1 t2 vdd vss dtc_tap
Xtap3 t2 t3 vdd vss dtc_tap
Xtap4 t3 t4 vdd vss dtc_tap
Xtap5 t4 t5 vdd vss dtc_tap
Xtap6 t5 t6 vdd vss dtc_tap
Xtap7 t6 t7 vdd vss dtc_tap
Xtap8 t7 t8 vdd vss dtc_tap
Xtap9 t8 t9 vdd vss dtc_tap
Xtap10 t9 t10 vdd vss dtc_tap
Xtap11 t10 t11 vdd vss dtc_tap
Xtap12 t11 t12 vdd vss dtc_tap
Xtap13 t12 t13 vdd vss dtc_tap
Xtap14 t13 t14 vdd vss dtc_tap
Xtap15 t14 t15 vdd vss dtc_tap
Xtap16 t15 t16 vdd vss dtc_tap
Xtap17 t16 t17 vdd vss dtc_tap
Xtap18 t17 t18 vdd vss dtc_tap
Xtap19 t18 t19 vdd vss dtc_tap
Xtap20 t19 t20 vdd vss dtc_tap
Xtap21 t20 t21 vdd vss dtc_tap
Xtap22 t21 t22 vdd vss dtc_tap
Xtap23 t22 t23 vdd vss dtc_tap
Xtap24 t23 t24 vdd vss dtc_tap
Xtap25 t24 t25 vdd vss dtc_tap
Xtap26 t25 t26 vdd vss dtc_tap
Xtap27 t26 t27 vdd vss dtc_tap
Xtap28 t27 t28 vdd vss dtc_tap
Xtap29 t28 t29 vdd vss dtc_tap
Xtap30 t29 t30 vdd vss dtc_tap
Xtap31 t30 t31 vdd vss dtc_tap
Xtap32 t31 t32 vdd vss dtc_tap
Xtap_end u32 vdd vss dtc_tap_load $ loaded like a selector input
Cw_t0 t0 vss {0.15f*wire}
Cw_t1 t1 vss {0.15f*wire}
Cw_t2 t2 vss {0.15f*wire}
Cw_t3 t3 vss {0.15f*wire}
Cw_t4 t4 vss {0.15f*wire}
Cw_t5 t5 vss {0.15f*wire}
Cw_t6 t6 vss {0.15f*wire}
Cw_t7 t7 vss {0.15f*wire}
Cw_t8 t8 vss {0.15f*wire}
Cw_t9 t9 vss {0.15f*wire}
Cw_t10 t10 vss {0.15f*wire}
Cw_t11 t11 vss {0.15f*wire}
Cw_t12 t12 vss {0.15f*wire}
Cw_t13 t13 vss {0.15f*wire}
Cw_t14 t14 vss {0.15f*wire}
Cw_t15 t15 vss {0.15f*wire}
Cw_t16 t16 vss {0.15f*wire}
Cw_t17 t17 vss {0.15f*wire}
Cw_t18 t18 vss {0.15f*wire}
Cw_t19 t19 vss {0.15f*wire}
Cw_t20 t20 vss {0.15f*wire}
Cw_t21 t21 vss {0.15f*wire}
Cw_t22 t22 vss {0.15f*wire}
Cw_t23 t23 vss {0.15f*wire}
Cw_t24 t24 vss {0.15f*wire}
Cw_t25 t25 vss {0.15f*wire}
Cw_t26 t26 vss {0.15f*wire}
Cw_t27 t27 vss {0.15f*wire}
Cw_t28 t28 vss {0.15f*wire}
Cw_t29 t29 vss {0.15f*wire}
Cw_t30 t30 vss {0.15f*wire}
Cw_t31 t31 vss {0.15f*wire}
Cw_t32 t32 vss {0.15f*wire}

* Tap isolation
* Each tap drives the same inverter whatever the code, so the selector's load does not
* move the chain's timing.
Xiso0 t0 u0 vdd vss dtc_inverter
Xiso1 t1 u1 vdd vss dtc_inverter
Xiso2 t2 u2 vdd vss dtc_inverter
Xiso3 t3 u3 vdd vss dtc_inverter
Xiso4 t4 u4 vdd vss dtc_inverter
Xiso5 t5 u5 vdd vss dtc_inverter
Xiso6 t6 u6 vdd vss dtc_inverter
Xiso7 t7 u7 vdd vss dtc_inverter
Xiso8 t8 u8 vdd vss dtc_inverter
Xiso9 t9 u9 vdd vss dtc_inverter
Xiso10 t10 u10 vdd vss dtc_inverter
Xiso11 t11 u11 vdd vss dtc_inverter
Xiso12 t12 u12 vdd vss dtc_inverter
Xiso13 t13 u13 vdd vss dtc_inverter
Xiso14 t14 u14 vdd vss dtc_inverter
Xiso15 t15 u15 vdd vss dtc_inverter
Xiso16 t16 u16 vdd vss dtc_inverter
Xiso17 t17 u17 vdd vss dtc_inverter
Xiso18 t18 u18 vdd vss dtc_inverter
Xiso19 t19 u19 vdd vss dtc_inverter
Xiso20 t20 u20 vdd vss dtc_inverter
Xiso21 t21 u21 vdd vss dtc_inverter
Xiso22 t22 u22 vdd vss dtc_inverter
Xiso23 t23 u23 vdd vss dtc_inverter
Xiso24 t24 u24 vdd vss dtc_inverter
Xiso25 t25 u25 vdd vss dtc_inverter
Xiso26 t26 u26 vdd vss dtc_inverter
Xiso27 t27 u27 vdd vss dtc_inverter
Xiso28 t28 u28 vdd vss dtc_inverter
Xiso29 t29 u29 vdd vss dtc_inverter
Xiso30 t30 u30 vdd vss dtc_inverter
Xiso31 t31 u31 vdd vss dtc_inverter
Xiso_end t32 u32 vdd vss dtc_inverter
Cw_u0 u0 vss {0.15f*wire}
Cw_u1 u1 vss {0.15f*wire}
Cw_u2 u2 vss {0.15f*wire}
Cw_u3 u3 vss {0.15f*wire}
Cw_u4 u4 vss {0.15f*wire}
Cw_u5 u5 vss {0.15f*wire}
Cw_u6 u6 vss {0.15f*wire}
Cw_u7 u7 vss {0.15f*wire}
Cw_u8 u8 vss {0.15f*wire}
Cw_u9 u9 vss {0.15f*wire}
Cw_u10 u10 vss {0.15f*wire}
Cw_u11 u11 vss {0.15f*wire}
Cw_u12 u12 vss {0.15f*wire}
Cw_u13 u13 vss {0.15f*wire}
Cw_u14 u14 vss {0.15f*wire}
Cw_u15 u15 vss {0.15f*wire}
Cw_u16 u16 vss {0.15f*wire}
Cw_u17 u17 vss {0.15f*wire}
Cw_u18 u18 vss {0.15f*wire}
Cw_u19 u19 vss {0.15f*wire}
Cw_u20 u20 vss {0.15f*wire}
Cw_u21 u21 vss {0.15f*wire}
Cw_u22 u22 vss {0.15f*wire}
Cw_u23 u23 vss {0.15f*wire}
Cw_u24 u24 vss {0.15f*wire}
Cw_u25 u25 vss {0.15f*wire}
Cw_u26 u26 vss {0.15f*wire}
Cw_u27 u27 vss {0.15f*wire}
Cw_u28 u28 vss {0.15f*wire}
Cw_u29 u29 vss {0.15f*wire}
Cw_u30 u30 vss {0.15f*wire}
Cw_u31 u31 vss {0.15f*wire}
Cw_u32 u32 vss {0.15f*wire}

* Select lines
Xsel5_b c5 s5b vdd vss dtc_inverter
Xsel5 s5b s5 vdd vss dtc_inverter
Cw_s5b s5b vss {0.15f*wire}
Cw_s5 s5 vss {0.15f*wire}
Xsel6_b c6 s6b vdd vss dtc_inverter
Xsel6 s6b s6 vdd vss dtc_inverter
Cw_s6b s6b vss {0.15f*wire}
Cw_s6 s6 vss {0.15f*wire}
Xsel7_b c7 s7b vdd vss dtc_inverter
Xsel7 s7b s7 vdd vss dtc_inverter
Cw_s7b s7b vss {0.15f*wire}
Cw_s7 s7 vss {0.15f*wire}
Xsel8_b c8 s8b vdd vss dtc_inverter
Xsel8 s8b s8 vdd vss dtc_inverter
Cw_s8b s8b vss {0.15f*wire}
Cw_s8 s8 vss {0.15f*wire}
Xsel9_b c9 s9b vdd vss dtc_inverter
Xsel9 s9b s9 vdd vss dtc_inverter
Cw_s9b s9b vss {0.15f*wire}
Cw_s9 s9 vss {0.15f*wire}

* Selector tree
Xmux1_0 u0 u1 s5 s5b m1_0 vdd vss dtc_mux
Xmux1_1 u2 u3 s5 s5b m1_1 vdd vss dtc_mux
Xmux1_2 u4 u5 s5 s5b m1_2 vdd vss dtc_mux
Xmux1_3 u6 u7 s5 s5b m1_3 vdd vss dtc_mux
Xmux1_4 u8 u9 s5 s5b m1_4 vdd vss dtc_mux
Xmux1_5 u10 u11 s5 s5b m1_5 vdd vss dtc_mux
Xmux1_6 u12 u13 s5 s5b m1_6 vdd vss dtc_mux
Xmux1_7 u14 u15 s5 s5b m1_7 vdd vss dtc_mux
Xmux1_8 u16 u17 s5 s5b m1_8 vdd vss dtc_mux
Xmux1_9 u18 u19 s5 s5b m1_9 vdd vss dtc_mux
Xmux1_10 u20 u21 s5 s5b m1_10 vdd vss dtc_mux
Xmux1_11 u22 u23 s5 s5b m1_11 vdd vss dtc_mux
Xmux1_12 u24 u25 s5 s5b m1_12 vdd vss dtc_mux
Xmux1_13 u26 u27 s5 s5b m1_13 vdd vss dtc_mux
Xmux1_14 u28 u29 s5 s5b m1_14 vdd vss dtc_mux
Xmux1_15 u30 u31 s5 s5b m1_15 vdd vss dtc_mux
Cw_m1_0 m1_0 vss {0.15f*wire}
Cw_m1_1 m1_1 vss {0.15f*wire}
Cw_m1_2 m1_2 vss {0.15f*wire}
Cw_m1_3 m1_3 vss {0.15f*wire}
Cw_m1_4 m1_4 vss {0.15f*wire}
Cw_m1_5 m1_5 vss {0.15f*wire}
Cw_m1_6 m1_6 vss {0.15f*wire}
Cw_m1_7 m1_7 vss {0.15f*wire}
Cw_m1_8 m1_8 vss {0.15f*wire}
Cw_m1_9 m1_9 vss {0.15f*wire}
Cw_m1_10 m1_10 vss {0.15f*wire}
Cw_m1_11 m1_11 vss {0.15f*wire}
Cw_m1_12 m1_12 vss {0.15f*wire}
Cw_m1_13 m1_13 vss {0.15f*wire}
Cw_m1_14 m1_14 vss {0.15f*wire}
Cw_m1_15 m1_15 vss {0.15f*wire}
Xmux2_0 m1_0 m1_1 s6 s6b m2_0 vdd vss dtc_mux
Xmux2_1 m1_2 m1_3 s6 s6b m2_1 vdd vss dtc_mux
Xmux2_2 m1_4 m1_5 s6 s6b m2_2 vdd vss dtc_mux
Xmux2_3 m1_6 m1_7 s6 s6b m2_3 vdd vss dtc_mux
Xmux2_4 m1_8 m1_9 s6 s6b m2_4 vdd vss dtc_mux
Xmux2_5 m1_10 m1_11 s6 s6b m2_5 vdd vss dtc_mux
Xmux2_6 m1_12 m1_13 s6 s6b m2_6 vdd vss dtc_mux
Xmux2_7 m1_14 m1_15 s6 s6b m2_7 vdd vss dtc_mux
Cw_m2_0 m2_0 vss {0.15f*wire}
Cw_m2_1 m2_1 vss {0.15f*wire}
Cw_m2_2 m2_2 vss {0.15f*wire}
Cw_m2_3 m2_3 vss {0.15f*wire}
Cw_m2_4 m2_4 vss {0.15f*wire}
Cw_m2_5 m2_5 vss {0.15f*wire}
Cw_m2_6 m2_6 vss {0.15f*wire}
Cw_m2_7 m2_7 vss {0.15f*wire}
Xmux3_0 m2_0 m2_1 s7 s7b m3_0 vdd vss dtc_mux
Xmux3_1 m2_2 m2_3 s7 s7b m3_1 vdd vss dtc_mux
Xmux3_2 m2_4 m2_5 s7 s7b m3_2 vdd vss dtc_mux
Xmux3_3 m2_6 m2_7 s7 s7b m3_3 vdd vss dtc_mux
Cw_m3_0 m3_0 vss {0.15f*wire}
Cw_m3_1 m3_1 vss {0.15f*wire}
Cw_m3_2 m3_2 vss {0.15f*wire}
Cw_m3_3 m3_3 vss {0.15f*wire}
Xmux4_0 m3_0 m3_1 s8 s8b m4_0 vdd vss dtc_mux
Xmux4_1 m3_2 m3_3 s8 s8b m4_1 vdd vss dtc_mux
Cw_m4_0 m4_0 vss {0.15f*wire}
Cw_m4_1 m4_1 vss {0.15f*wire}
Xmux5_0 m4_0 m4_1 s9 s9b m5_0 vdd vss dtc_mux
Cw_m5_0 m5_0 vss {0.15f*wire}

* Fine stage
Np_sharp sharp m5_0 vdd vdd pmos_lvt l=20n nfin=4 $ sharp edge, so the fine delay stays linear in load
Nn_sharp sharp m5_0 vss vss nmos_lvt l=20n nfin=4
Cw_sharp sharp vss {0.15f*wire}
Np_fine fine sharp vdd vdd pmos_lvt l=64n nfin=4 $ tap gate length, so the fine range tracks the tap
Nn_fine fine sharp vss vss nmos_lvt l=64n nfin=4
Cw_fine fine vss {0.15f*wire}

* Fine weights
* Each plate is held at its bit's level by a slow driver and a decoupling capacitor, both
* scaled with the weight, so a code change moves little charge and the weights stay binary.
Xfine0_b c0 f0b vdd vss dtc_inverter
Np_hold0 f0 f0b vdd vdd pmos_lvt l=64n nfin=1 $ scaled with the weight
Nn_hold0 f0 f0b vss vss nmos_lvt l=64n nfin=1
Np_weight0 f0 fine f0 vdd pmos_lvt l=67n nfin=1 $ inverted while the fine node is below mid-rail
C_hold0 f0 vss {1.5f*cscale}
Cw_f0b f0b vss {0.15f*wire}
Cw_f0 f0 vss {0.15f*wire}
Xfine1_b c1 f1b vdd vss dtc_inverter
Np_hold1 f1 f1b vdd vdd pmos_lvt l=64n nfin=2 $ scaled with the weight
Nn_hold1 f1 f1b vss vss nmos_lvt l=64n nfin=2
Np_weight1 f1 fine f1 vdd pmos_lvt l=67n nfin=2 $ inverted while the fine node is below mid-rail
C_hold1 f1 vss {3f*cscale}
Cw_f1b f1b vss {0.15f*wire}
Cw_f1 f1 vss {0.15f*wire}
Xfine2_b c2 f2b vdd vss dtc_inverter
Np_hold2 f2 f2b vdd vdd pmos_lvt l=64n nfin=4 $ scaled with the weight
Nn_hold2 f2 f2b vss vss nmos_lvt l=64n nfin=4
Np_weight2 f2 fine f2 vdd pmos_lvt l=67n nfin=4 $ inverted while the fine node is below mid-rail
C_hold2 f2 vss {6f*cscale}
Cw_f2b f2b vss {0.15f*wire}
Cw_f2 f2 vss {0.15f*wire}
Xfine3_b c3 f3b vdd vss dtc_inverter
Np_hold3 f3 f3b vdd vdd pmos_lvt l=64n nfin=8 $ scaled with the weight
Nn_hold3 f3 f3b vss vss nmos_lvt l=64n nfin=8
Np_weight3 f3 fine f3 vdd pmos_lvt l=67n nfin=8 $ inverted while the fine node is below mid-rail
C_hold3 f3 vss {12f*cscale}
Cw_f3b f3b vss {0.15f*wire}
Cw_f3 f3 vss {0.15f*wire}
Xfine4_b c4 f4b vdd vss dtc_inverter
Np_hold4 f4 f4b vdd vdd pmos_lvt l=64n nfin=16 $ scaled with the weight
Nn_hold4 f4 f4b vss vss nmos_lvt l=64n nfin=16
Np_weight4 f4 fine f4 vdd pmos_lvt l=67n nfin=16 $ inverted while the fine node is below mid-rail
C_hold4 f4 vss {24f*cscale}
Cw_f4b f4b vss {0.15f*wire}
Cw_f4 f4 vss {0.15f*wire}

* Output driver
Np_out1 outb fine vdd vdd pmos_lvt l=20n nfin=3 $ small load on the fine node
Nn_out1 outb fine vss vss nmos_lvt l=20n nfin=3
Np_out2 out outb vdd vdd pmos_lvt l=20n nfin=10 $ 6 fF of gates plus the wire
Nn_out2 out outb vss vss nmos_lvt l=20n nfin=10
Cw_outb outb vss {0.15f*wire}
.ends dtc

* Plain inverter
.subckt dtc_inverter a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ static code lines, speed is not needed
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends dtc_inverter

* Delay tap
.subckt dtc_tap a y vdd vss
Np_1 mid a vdd vdd pmos_lvt l=64n nfin=2 $ long gate sets the tap delay
Nn_1 mid a vss vss nmos_lvt l=64n nfin=2
Np_2 y mid vdd vdd pmos_lvt l=64n nfin=2
Nn_2 y mid vss vss nmos_lvt l=64n nfin=2
Cw_mid mid vss {0.15f*wire}
.ends dtc_tap

* Selector input load
.subckt dtc_tap_load a vdd vss
Nn a vss vss vss nmos_lvt l=20n nfin=2 $ same as one selector input
Np a vdd vdd vdd pmos_lvt l=20n nfin=2
.ends dtc_tap_load

* Selector cell, inverting
.subckt dtc_mux a b s sb y vdd vss
Nn_a join sb a vss nmos_lvt l=20n nfin=2 $ full transmission gate keeps both edges symmetric
Np_a join s a vdd pmos_lvt l=20n nfin=2
Nn_b join s b vss nmos_lvt l=20n nfin=2
Np_b join sb b vdd pmos_lvt l=20n nfin=2
Np y join vdd vdd pmos_lvt l=20n nfin=2 $ restores the edge after each gate
Nn y join vss vss nmos_lvt l=20n nfin=2
Cw_join join vss {0.15f*wire}
.ends dtc_mux

