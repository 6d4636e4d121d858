* Ring range with the real divider and prescaler, and the prescaler's count at the top

* supplies, reference current and control voltage
Vdd vdd 0 {vdd}
Vdd_div vdd_div 0 {vdd}
Iref 0 iref 10u
Rref iref 0 1meg
Vctrl vctrl_src 0 0.45
Rctrl vctrl_src vctrl 300

* Band bits, divider ratio 19 and logic levels through source resistors. The kit's
* inverter cells of the logic's input pairs end ring runs in "timestep too small".
Vb0 l_b0_src 0 {vdd}
Vb1 l_b1_src 0 {vdd}
Vb2 l_b2_src 0 {vdd}
Vb3 l_b3_src 0 {vdd}
Vb4 l_b4_src 0 {vdd}
Rb0 l_b0_src b0 300
Rb1 l_b1_src b1 300
Rb2 l_b2_src b2 300
Rb3 l_b3_src b3 300
Rb4 l_b4_src b4 300
Vp_high l_high_src 0 {vdd}
Vp_low l_low_src 0 0
Rp_high l_high_src l_high 300
Rp_low l_low_src l_low 300
Rpre0 l_low pre0 1k
Rpre1 l_low pre1 1k
Rp0_in l_high p0 1k
Rp1_in l_high p1 1k
Rp2_in l_low p2 1k
Rp3_in l_low p3 1k
Rp4_in l_high p4 1k

* bias, with the pump's and the DTC's bias diodes on icp and idtc
Xbias iref pre0 pre1 icp ivco ibuf idtc vpre vdd 0 bias
Ncp_en cp_en 0 vdd vdd pmos_lvt l=20n nfin=10
Ncp_sw cp_s 0 cp_en vdd pmos_lvt l=20n nfin=10
Ncp_diode icp icp cp_s vdd pmos_lvt l=100n nfin=10
Ndtc_diode idtc idtc vdd vdd pmos_lvt l=44n nfin=2
Cw_cp_en cp_en 0 {0.15f*wire}
Cw_cp_s cp_s 0 {0.15f*wire}

* ring, its two buffers, the divider and the prescaler, the last two on
* their own supply so that the power figure holds the ring, bias and buffers
Xvco vctrl b0 b1 b2 b3 b4 ivco outp outn vdd 0 vco
Xbuf_mmd outp outn ibuf clk vdd 0 cml2cmos
Xbuf_out outp outn ibuf out vdd 0 cml2cmos
Xmmd clk p0 p1 p2 p3 p4 div vdd_div 0 mmd
Xpresc out presc vdd_div 0 prescaler

* divider and prescaler outputs into logic inputs, an inverter each
Ndiv_load_p div_b div vdd_div vdd_div pmos_lvt l=20n nfin=2
Ndiv_load_n div_b div 0 0 nmos_lvt l=20n nfin=2
Npresc_load_p presc_b presc vdd_div vdd_div pmos_lvt l=20n nfin=2
Npresc_load_n presc_b presc 0 0 nmos_lvt l=20n nfin=2
Cw_div_b div_b 0 {0.15f*wire}
Cw_presc_b presc_b 0 {0.15f*wire}

* wires between blocks
Cw_outp outp 0 {1f*wire}
Cw_outn outn 0 {1f*wire}
Cw_clk clk 0 {0.6f*wire}
Cw_out out 0 {0.6f*wire}
Cw_div div 0 {0.6f*wire}
Cw_presc presc 0 {0.6f*wire}
Cw_vctrl vctrl 0 {0.6f*wire}
Cw_ivco ivco 0 {0.6f*wire}
Cw_ibuf ibuf 0 {0.6f*wire}
Cw_icp icp 0 {0.6f*wire}
Cw_idtc idtc 0 {0.6f*wire}
Cw_vpre vpre 0 {0.6f*wire}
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
Cw_pre0 pre0 0 {0.6f*wire}
Cw_pre1 pre1 0 {0.6f*wire}

* Kick the ring at its outputs, and start each buffer's pair at its mean output, so
* that the buffers' 8 ns coupling stores no offset from the kick.
.ic v(outp)={vdd} v(outn)={vdd-0.3}
.ic v(xbuf_mmd.outp)={vdd-0.15*rscale} v(xbuf_mmd.outn)={vdd-0.15*rscale}
.ic v(xbuf_out.outp)={vdd-0.15*rscale} v(xbuf_out.outn)={vdd-0.15*rscale}
* The flip-flops of the divider and the prescaler stop the run with "timestep too
* small" (reported at an unrelated node) unless steps are 2 ps and a 1 Gohm shunt
* sits on every node. The shunt moves the ring about 0.5 % through the 1 Mohm
* filter on ivco, so the range figures come from vco.sp and these are checks.
.options method=trap rshunt=1e9
.save v(outp) v(outn) v(presc) v(out)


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
