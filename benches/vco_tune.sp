* Ring oscillator tuning curve in one band

* supply, reference current and control voltage
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Rref iref 0 1meg
Vctrl vctrl_src 0 0.2
Rctrl vctrl_src vctrl 300

* band bits
Vb0 b0_src 0 0
Vb1 b1_src 0 0
Vb2 b2_src 0 0
Vb3 b3_src 0 0
Vb4 b4_src 0 0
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
* The prescaler runs in vco_prescaler.sp, since its switching needs steps of 2 ps.
* Its input pin is stood in by a capacitor here; it loads only the buffer's output, not the ring.
Cpre_in clk_pre 0 1f
Cw_outp outp 0 {0.6f*wire}
Cw_outn outn 0 {0.6f*wire}
Cw_ibuf ibuf 0 {0.6f*wire}
Cw_clk_mmd clk_mmd 0 {0.6f*wire}
Cw_clk_pre clk_pre 0 {0.6f*wire}

* Start every cell of the ring from one state of its cycle, so only the last cell switches first. With only
* the last cell's outputs held, the wider ring's operating point did not solve at ff in bands 2 and 14.
.ic v(outp)={vdd} v(outn)={vdd-0.3} v(xvco.o1p)={vdd-0.3} v(xvco.o1n)={vdd} v(xvco.o2p)={vdd-0.3} v(xvco.o2n)={vdd}
+ v(xvco.o3p)={vdd-0.3} v(xvco.o3n)={vdd}
.options method=trap
.save v(outp) v(outn) v(vdd) i(vdd)

.control
* band under test, edit to choose
let band = 17

* set the band bits
let k = 0
while k < 5
  let bitv = 0.7*(floor(band/(2^k)) - 2*floor(band/(2^(k+1))))
  if k = 0
    alter vb0 dc = bitv
  end
  if k = 1
    alter vb1 dc = bitv
  end
  if k = 2
    alter vb2 dc = bitv
  end
  if k = 3
    alter vb3 dc = bitv
  end
  if k = 4
    alter vb4 dc = bitv
  end
  let k = k + 1
end

* step vctrl across the window and beyond it
let vc = 0.15
while vc < 0.5001
  alter vctrl dc = vc
  let fest = 1.0 + 0.16*band
  let tstep = 1/(50*fest*1e9)
  if tstep > 3p
    let tstep = 3p
  end
  let tstop = 0.3n + 6/(fest*1e9)
  tran $&tstep $&tstop 0 $&tstep
  let ta = -1
  let tb = -1
  meas tran ta when v(outp)=v(outn) rise=2
  meas tran tb when v(outp)=v(outn) rise=5
  let f = 0
  if ta > 0
    if tb > ta
      let f = 3/(tb - ta)/1e9
    end
  end
  echo tune band $&band vctrl $&vc f_GHz $&f
  destroy
  let vc = vc + 0.05
end
rusage time
echo vco tune done
.endc
.end
