* Ring range with the real divider and prescaler, and the prescaler's count at the top


* supply, reference current and control voltage
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Rref iref 0 1meg
Vctrl vctrl_src 0 0.45
Rctrl vctrl_src vctrl 300

* band bits
Vb0 b0_src 0 {vdd}
Vb1 b1_src 0 {vdd}
Vb2 b2_src 0 {vdd}
Vb3 b3_src 0 {vdd}
Vb4 b4_src 0 {vdd}
Rb0 b0_src b0 300
Rb1 b1_src b1 300
Rb2 b2_src b2 300
Rb3 b3_src b3 300
Rb4 b4_src b4 300

* bias, with the pump's and the DTC's bias diodes on icp and idtc
Xbias iref 0 0 icp ivco ibuf idtc vpre vdd 0 bias
Ncp_en cp_en 0 vdd vdd pmos_lvt l=20n nfin=10
Ncp_sw cp_s 0 cp_en vdd pmos_lvt l=20n nfin=10
Ncp_diode icp icp cp_s vdd pmos_lvt l=100n nfin=10
Ndtc_diode idtc idtc vdd vdd pmos_lvt l=44n nfin=2
Cw_cp_en cp_en 0 {0.15f*wire}
Cw_cp_s cp_s 0 {0.15f*wire}

* ring
Xvco vctrl b0 b1 b2 b3 b4 ivco outp outn vdd 0 vco
Cw_ivco ivco 0 {0.6f*wire}
Cw_vctrl vctrl 0 {0.6f*wire}

* two buffers, into the divider at ratio 19 and the prescaler
Xbuf_mmd outp outn ibuf clk_mmd vdd 0 cml2cmos
Xbuf_pre outp outn ibuf clk_pre vdd 0 cml2cmos
Vp_high p_high_src 0 {vdd}
Vp_low p_low_src 0 0
Rp_high p_high_src p_high 300
Rp_low p_low_src p_low 300
Xmmd clk_mmd p_high p_high p_low p_low p_high div vdd 0 mmd
Xpre clk_pre presc vdd 0 prescaler
* divider and prescaler outputs into logic inputs, an inverter each
Ndiv_load_p div_b div vdd vdd pmos_lvt l=20n nfin=2
Ndiv_load_n div_b div 0 0 nmos_lvt l=20n nfin=2
Npresc_load_p presc_b presc vdd vdd pmos_lvt l=20n nfin=2
Npresc_load_n presc_b presc 0 0 nmos_lvt l=20n nfin=2
Cw_div_b div_b 0 {0.15f*wire}
Cw_presc_b presc_b 0 {0.15f*wire}
Cw_p_high p_high 0 {0.6f*wire}
Cw_p_low p_low 0 {0.6f*wire}
Cw_div div 0 {0.6f*wire}
Cw_outp outp 0 {0.6f*wire}
Cw_outn outn 0 {0.6f*wire}
Cw_ibuf ibuf 0 {0.6f*wire}
Cw_clk_mmd clk_mmd 0 {0.6f*wire}
Cw_clk_pre clk_pre 0 {0.6f*wire}
Cw_presc presc 0 {0.6f*wire}

* Kick the ring at its outputs, and start each buffer's pair at its mean output, so
* that the buffers' coupling stores no offset from the kick.
.ic v(outp)={vdd} v(outn)={vdd-0.3}
.ic v(xbuf_mmd.outp)={vdd-0.15*rscale} v(xbuf_mmd.outn)={vdd-0.15*rscale}
.ic v(xbuf_pre.outp)={vdd-0.15*rscale} v(xbuf_pre.outn)={vdd-0.15*rscale}

* The flip-flops of the divider and the prescaler stop the run with "timestep too
* small" (reported at an unrelated node) unless steps are 2 ps and a 1 Gohm shunt
* sits on every node. The shunt moves the ring about 0.5 % through the 1 Mohm
* filter on ivco, so the range figures come from vco.sp and these are checks.
.options method=trap rshunt=1e9
.save v(outp) v(outn) v(presc)

.control
let vd = @vdd[dc]

* band 31 with vctrl at 0.45 V, 36 ring cycles, 9 ns for 5 GHz at ss and -40 C
tran 2p 9n 0 2p
let tr1 = -1
let tr2 = -1
let tp1 = -1
let tp2 = -1
meas tran tr1 when v(outp)=v(outn) rise=4
meas tran tr2 when v(outp)=v(outn) rise=40
meas tran tp1 when v(presc)=0.35 rise=1
meas tran tp2 when v(presc)=0.35 rise=5
let prescaler_count_error = 99
let band31_loaded_ghz = 0
if tr1 > 0
  if tr2 > tr1
    let band31_loaded_ghz = 36/(tr2 - tr1)/1e9
    if tp1 > 0
      if tp2 > tp1
        let prescaler_count_error = abs(floor((tp2 - tp1)/((tr2 - tr1)/36) + 0.5) - 32)
      end
    end
  end
end
print band31_loaded_ghz
print prescaler_count_error
destroy

* band 0 with vctrl at 0.20 V, cycles 3 to 8
alter vctrl dc = 0.2
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
tran 2p 7n 0 2p
let ta = -1
let tb = -1
meas tran ta when v(outp)=v(outn) rise=3
meas tran tb when v(outp)=v(outn) rise=8
let band0_loaded_ghz = 0
if ta > 0
  if tb > ta
    let band0_loaded_ghz = 5/(tb - ta)/1e9
  end
end
print band0_loaded_ghz
rusage time
echo vco loaded bench done
.endc
.end
