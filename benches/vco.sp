* Ring oscillator range, band overlap and Kvco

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
let flo = vector(32)
let fhi = vector(32)
let fails = vector(2)

* sweep every band at both ends of the window
let band = 0
while band < 32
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
  let side = 0
  while side < 2
    let vc = 0.2 + 0.25*side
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
    if f = 0
      let fails[0] = fails[0] + 1
    end
    if side = 0
      let flo[band] = f
    else
      let fhi[band] = f
    end
    echo band $&band vctrl $&vc f_GHz $&f
    destroy
    let side = side + 1
  end
  let band = band + 1
end

* least overlap of adjacent bands
let ovmin = 1
let best = 0
let bestdist = 100
let band = 0
while band < 31
  let span0 = fhi[band] - flo[band]
  let span1 = fhi[band+1] - flo[band+1]
  let spanmin = span0
  if span1 < span0
    let spanmin = span1
  end
  let ov = (fhi[band] - flo[band+1])/spanmin
  if ov < ovmin
    let ovmin = ov
  end
  let band = band + 1
end
let band = 0
while band < 32
  let dist = abs((flo[band] + fhi[band])/2 - 4.8)
  if dist < bestdist
    let bestdist = dist
    let best = band
  end
  let band = band + 1
end

* Kvco over three thirds of the window in the band nearest 4.8 GHz
let k = 0
while k < 5
  let bitv = 0.7*(floor(best/(2^k)) - 2*floor(best/(2^(k+1))))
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
let fk = vector(4)
let fk[0] = flo[best]
let fk[3] = fhi[best]
let pwr = vector(2)
let j = 1
while j < 3
  let vc = 0.2 + 0.25*j/3
  alter vctrl dc = vc
  let fest = 1.0 + 0.16*best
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
  if f = 0
    let fails[0] = fails[0] + 1
  end
  let fk[j] = f
  if j = 2
    let psup = -i(vdd)*v(vdd)
    meas tran pavg avg psup from=$&ta to=$&tb
    let pwr[0] = pavg
  end
  echo band $&best vctrl $&vc f_GHz $&f
  destroy
  let j = j + 1
end

* figures
let f_min_ghz = flo[0]
let f_max_ghz = fhi[31]
let overlap_min = ovmin
let kvco_band = best
let kvco_low_ghz_per_v = (fk[1] - fk[0])*12
let kvco_mid_ghz_per_v = (fk[2] - fk[1])*12
let kvco_high_ghz_per_v = (fk[3] - fk[2])*12
let vco_bias_power_mw = pwr[0]*1e3
let failed_measures = fails[0]
print f_min_ghz
print f_max_ghz
print overlap_min
print kvco_band
print kvco_low_ghz_per_v
print kvco_mid_ghz_per_v
print kvco_high_ghz_per_v
print vco_bias_power_mw
print failed_measures
rusage time

* A failed measure reads as 0 GHz, which would pass range_low, so the run is left without its completion line.
if failed_measures = 0
  echo vco bench done
else
  echo vco bench stopped: $&failed_measures failed measures
end
.endc
.end
