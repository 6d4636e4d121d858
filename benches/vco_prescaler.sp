* Prescaler count at the top of the ring's range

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

* bias with its other outputs into diode-like loads
Xbias iref 0 0 0 icp ivco ibuf idtc vpre vdd 0 bias
Vcp_load vdd icp 0.3
Vdtc_load vdd idtc 0.3

* ring
Xvco vctrl b0 b1 b2 b3 b4 ivco outp outn vdd 0 vco
Cw_ivco ivco 0 {0.6f*wire}
Cw_vctrl vctrl 0 {0.6f*wire}

* two buffers, one to the divider clock pin and one to the prescaler
Xbuf_mmd outp outn ibuf clk_mmd vdd 0 cml2cmos
Xbuf_pre outp outn ibuf clk_pre vdd 0 cml2cmos
Cmmd_pin clk_mmd 0 2f
Xpre clk_pre pre_out vdd 0 prescaler
Cpre_pin pre_out 0 1f
Cw_outp outp 0 {0.6f*wire}
Cw_outn outn 0 {0.6f*wire}
Cw_ibuf ibuf 0 {0.6f*wire}
Cw_clk_mmd clk_mmd 0 {0.6f*wire}
Cw_clk_pre clk_pre 0 {0.6f*wire}
Cw_pre_out pre_out 0 {0.6f*wire}

* rshunt gives the static flip-flops a DC path, without which the operating point fails at ff
* Start every cell of the ring from one state of its cycle, so only the last cell switches first. With only
* the last cell's outputs held, the wider ring's operating point did not solve at ff in bands 2 and 14.
.ic v(outp)={vdd} v(outn)={vdd-0.3} v(xvco.o1p)={vdd-0.3} v(xvco.o1n)={vdd} v(xvco.o2p)={vdd-0.3} v(xvco.o2n)={vdd}
+ v(xvco.o3p)={vdd-0.3} v(xvco.o3n)={vdd}
.options method=trap rshunt=1e9
.save v(outp) v(outn) v(vdd) i(vdd) v(pre_out) v(clk_pre)

.control
* band 31 with vctrl at 0.45 V, 36 ring cycles
tran 2p 8.5n 0 2p
let tr1 = -1
let tr2 = -1
let tp1 = -1
let tp2 = -1
meas tran tr1 when v(outp)=v(outn) rise=4
meas tran tr2 when v(outp)=v(outn) rise=40
meas tran tp1 when v(pre_out)=0.35 rise=1
meas tran tp2 when v(pre_out)=0.35 rise=5
let prescaler_count_error = 99
if tr1 > 0
  if tr2 > tr1
    if tp1 > 0
      if tp2 > tp1
        let prescaler_count_error = abs(floor((tp2 - tp1)/((tr2 - tr1)/36) + 0.5) - 32)
      end
    end
  end
end
print prescaler_count_error
rusage time
echo vco prescaler bench done
.endc
.end
