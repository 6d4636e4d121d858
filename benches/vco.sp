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

* Two buffers, into the clock pins of the divider (three flip-flops and an inverter,
* 24 fins) and of the prescaler (one flip-flop, 8 fins) as transistors. The divider
* and prescaler themselves run in vco_prescaler.sp, because with their flip-flops
* this sweep's runs stop with "timestep too small".
Xbuf_mmd outp outn ibuf clk_mmd vdd 0 cml2cmos
Xbuf_pre outp outn ibuf clk_pre vdd 0 cml2cmos
Nmmd_pin_p clk_pin clk_mmd vdd vdd pmos_lvt l=20n nfin=12
Nmmd_pin_n clk_pin clk_mmd 0 0 nmos_lvt l=20n nfin=12
Cw_clk_pin clk_pin 0 {0.15f*wire}
Npre_pin_p pre_pin clk_pre vdd vdd pmos_lvt l=20n nfin=4
Npre_pin_n pre_pin clk_pre 0 0 nmos_lvt l=20n nfin=4
Cw_pre_pin pre_pin 0 {0.15f*wire}
Cw_outp outp 0 {0.6f*wire}
Cw_outn outn 0 {0.6f*wire}
Cw_ibuf ibuf 0 {0.6f*wire}
Cw_clk_mmd clk_mmd 0 {0.6f*wire}
Cw_clk_pre clk_pre 0 {0.6f*wire}

* kick the ring at its outputs
.ic v(outp)={vdd} v(outn)={vdd-0.3}
.options method=trap
.save v(outp) v(outn) v(vdd) i(vdd)

.control
let vd = @vdd[dc]
let flo = vector(32)
let fhi = vector(32)
let fails = vector(2)
let speed = 0.8
let fnow = vector(2)
let bits = vector(5)

* Sweep every band at both ends of the window. The kicked ring runs about 3 % fast
* over its first nanosecond at band 31, so three cycles are counted from 1.5 ns.
* Each run's length follows the last one.
* Steps are held to 2 ps, because at 3 to 6 ps runs stopped at random with
* "timestep too small" (reported at iref). At -40 C runs stop so even at 2 ps, so a
* run that ends early is repeated up to twice, longer and at 1.7 and 1.4 ps.
let band = 0
while band < 32
  let k = 0
  while k < 5
    let bits[k] = vd*(floor(band/(2^k)) - 2*floor(band/(2^(k+1))))
    let k = k + 1
  end
  let bit0 = bits[0]
  let bit1 = bits[1]
  let bit2 = bits[2]
  let bit3 = bits[3]
  let bit4 = bits[4]
  alter vb0 dc = bit0
  alter vb1 dc = bit1
  alter vb2 dc = bit2
  alter vb3 dc = bit3
  alter vb4 dc = bit4
  let side = 0
  while side < 2
    let vc = 0.2 + 0.25*side
    alter vctrl dc = vc
    let fest = speed*(1.4 + 0.155*band + 0.2*side)*1e9
    let tries = 0
    let fnow[0] = 0
    while tries < 3
      let tstep = 1/(50*fest)
      if tstep > 2p*(1 - 0.15*tries)
        let tstep = 2p*(1 - 0.15*tries)
      end
      let tstop = 1.5n + 4.5/fest
      tran $&tstep $&tstop 0 $&tstep
      let ta = -1
      let tb = -1
      meas tran ta when v(outp)=v(outn) rise=1 td=1.5n
      meas tran tb when v(outp)=v(outn) rise=4 td=1.5n
      if ta > 0
        if tb > ta
          let fnow[0] = 3/(tb - ta)/1e9
        end
      end
      destroy
      if fnow[0] > 0
        let tries = 3
      else
        let fest = fest*0.75
        let tries = tries + 1
      end
    end
    let f = fnow[0]
    if f = 0
      let fails[0] = fails[0] + 1
    end
    if f > 0
      let speed = f/(1.4 + 0.155*band + 0.2*side)
    end
    if side = 0
      let flo[band] = f
    else
      let fhi[band] = f
    end
    echo band $&band vctrl $&vc f_GHz $&f
    let side = side + 1
  end
  let band = band + 1
end

* least overlap of adjacent bands
let ovmin = 1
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

* band nearest 4.8 GHz at mid window
let best = 0
let bestdist = 100
let band = 0
while band < 32
  let dist = abs((flo[band] + fhi[band])/2 - 4.8)
  if dist < bestdist
    let bestdist = dist
    let best = band
  end
  let band = band + 1
end

* Kvco over three thirds of the window in that band
let k = 0
while k < 5
  let bits[k] = vd*(floor(best/(2^k)) - 2*floor(best/(2^(k+1))))
  let k = k + 1
end
let bit0 = bits[0]
let bit1 = bits[1]
let bit2 = bits[2]
let bit3 = bits[3]
let bit4 = bits[4]
alter vb0 dc = bit0
alter vb1 dc = bit1
alter vb2 dc = bit2
alter vb3 dc = bit3
alter vb4 dc = bit4
let fk = vector(4)
let fk[0] = flo[best]
let fk[3] = fhi[best]
let pwr = vector(2)
let j = 1
while j < 3
  let vc = 0.2 + 0.25*j/3
  alter vctrl dc = vc
  let fest = (fk[0] + (fk[3] - fk[0])*j/3)*1e9
  let tries = 0
  let fnow[0] = 0
  while tries < 3
    let tstep = 1/(50*fest)
    if tstep > 2p*(1 - 0.15*tries)
      let tstep = 2p*(1 - 0.15*tries)
    end
    let tstop = 1.5n + 4.5/fest
    tran $&tstep $&tstop 0 $&tstep
    let ta = -1
    let tb = -1
    meas tran ta when v(outp)=v(outn) rise=1 td=1.5n
    meas tran tb when v(outp)=v(outn) rise=4 td=1.5n
    if ta > 0
      if tb > ta
        let fnow[0] = 3/(tb - ta)/1e9
        if j = 2
          let psup = -i(vdd)*v(vdd)
          meas tran pavg avg psup from=$&ta to=$&tb
          let pwr[0] = pavg
        end
      end
    end
    destroy
    if fnow[0] > 0
      let tries = 3
    else
      let fest = fest*0.75
      let tries = tries + 1
    end
  end
  let f = fnow[0]
  if f = 0
    let fails[0] = fails[0] + 1
  end
  let fk[j] = f
  echo band $&best vctrl $&vc f_GHz $&f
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
echo vco bench done
.endc
.end
