* Behavioural front end

* Loop filter with the wide-mode switch
.subckt front_filter vctrl wide vss
Rz vctrl zero {21k*rscale}
Cl zero vss {10p*cscale}
Cf vctrl vss {0.67p*cscale}
Rwide vctrl nwide {10.5k*rscale}
Swide nwide zero wide vss wide_switch
.model wide_switch sw(vt={vdd/2} vh=0.01 ron=1 roff=1e12)
.ends front_filter

.subckt front_model ref iref div fld early vctrl ivco ibuf
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9
+ l_wide l_wideb l_ip0 l_ip1 l_ip2 l_ip3 l_pre0 l_pre1 l_preset l_t0 l_t1 l_t2 l_t3 l_fast
+ vdd vdd_logic vss
.param dtc_offset=50p dtc_step=0.68p reset_delay=30p tau_ad=40p pump=20u

* DTC: a ramp of 1 mV/ps from each rising reference edge, compared with the code's threshold
Bcharge vss ramp I=(v(ref) > {vdd/2}) ? 1m : 0
Cramp ramp vss 1p
Sreset ramp vss vss ref ramp_reset
.model ramp_reset sw(vt={-vdd/2} vh=0.01 ron=1 roff=1e12)
Bthreshold threshold vss V=1e9*({dtc_offset} + {dtc_step}*(
+ 1*(v(l_c0) > {vdd/2} ? 1 : 0) + 2*(v(l_c1) > {vdd/2} ? 1 : 0) + 4*(v(l_c2) > {vdd/2} ? 1 : 0) +
+ 8*(v(l_c3) > {vdd/2} ? 1 : 0) + 16*(v(l_c4) > {vdd/2} ? 1 : 0) + 32*(v(l_c5) > {vdd/2} ? 1 : 0) +
+ 64*(v(l_c6) > {vdd/2} ? 1 : 0) + 128*(v(l_c7) > {vdd/2} ? 1 : 0) + 256*(v(l_c8) > {vdd/2} ? 1 : 0) +
+ 512*(v(l_c9) > {vdd/2} ? 1 : 0)))
Bcompare ref_dtc vss V={vdd}/(1 + exp(-(v(ramp) - v(threshold))*3000))

* PFD, discriminator and bang-bang flop
a_sense [ref_dtc div] [d_ref d_div] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
a_one d_one one
.model one d_pullup(load=1e-15)
a_up d_one d_ref d_none d_reset d_up d_upb flop
a_dn d_one d_div d_none d_reset d_dn d_dnb flop
a_low d_none low
.model low d_pulldown(load=1e-15)
.model flop d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15
+ ic=0)
a_reset [d_up d_dn] d_reset reset_gate
.model reset_gate d_and(rise_delay={reset_delay} fall_delay=1e-15 input_load=1e-15)
a_up_late d_up d_up_late late
a_dn_late d_dn d_dn_late late
.model late d_buffer(rise_delay={tau_ad} fall_delay=1e-15 input_load=1e-15)
a_div_late d_up_late d_div d_none d_none d_div_late d_div_lateb flop
a_ref_late d_dn_late d_ref d_none d_none d_ref_late d_ref_lateb flop
a_fld [d_div_late d_ref_late] d_fld either
.model either d_or(rise_delay=1e-15 fall_delay=1e-15 input_load=1e-15)
a_early d_div d_ref d_none d_none d_early d_earlyb flop
a_out [d_up d_dn d_fld d_early] [upa dna fld early] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=5p t_fall=5p)
Rup upa vss 1Meg
Rdn dna vss 1Meg
Rfld fld vss 1Meg
Rearly early vss 1Meg

* Pump and filter
Bpump vss vctrl I={pump}*(1 + 8*v(l_wide)/{vdd})*(v(upa) - v(dna))/{vdd}
Xlf vctrl l_wide vss front_filter

* Loads for the unused bias ports
Riref iref vss 30k
Rivco ivco vss 1Meg
Ribuf ibuf vss 1Meg
.ends front_model
