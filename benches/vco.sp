* Ring oscillator range, band overlap and Kvco

* supplies, reference current and control voltage
Vdd vdd 0 {vdd}
Vdd_div vdd_div 0 {vdd}
Iref 0 iref 10u
Rref iref 0 1meg
Vctrl vctrl_src 0 0.2
Rctrl vctrl_src vctrl 300

* Band bits and logic levels through source resistors. The kit's inverter cells of
* the logic's input pairs end ring runs in "timestep too small", like the flip-flops.
Vb0 l_b0_src 0 0
Vb1 l_b1_src 0 0
Vb2 l_b2_src 0 0
Vb3 l_b3_src 0 0
Vb4 l_b4_src 0 0
Rb0 l_b0_src b0 300
Rb1 l_b1_src b1 300
Rb2 l_b2_src b2 300
Rb3 l_b3_src b3 300
Rb4 l_b4_src b4 300
Vp_low l_low_src 0 0
Rp_low l_low_src l_low 300
Rpre0 l_low pre0 1k
Rpre1 l_low pre1 1k

* bias, with the pump's and the DTC's bias diodes on icp and idtc
Xbias iref pre0 pre1 icp ivco ibuf idtc vpre vdd 0 bias
Ncp_en cp_en 0 vdd vdd pmos_lvt l=20n nfin=10
Ncp_sw cp_s 0 cp_en vdd pmos_lvt l=20n nfin=10
Ncp_diode icp icp cp_s vdd pmos_lvt l=100n nfin=10
Ndtc_diode idtc idtc vdd vdd pmos_lvt l=44n nfin=2
Cw_cp_en cp_en 0 {0.15f*wire}
Cw_cp_s cp_s 0 {0.15f*wire}

* ring and its two buffers
Xvco vctrl b0 b1 b2 b3 b4 ivco outp outn vdd 0 vco
Xbuf_mmd outp outn ibuf clk vdd 0 cml2cmos
Xbuf_out outp outn ibuf out vdd 0 cml2cmos

* Clock pins of the divider (three flops and an inverter, 24 fins) and of the
* prescaler (one flop, 8 fins) as transistors. The flops themselves run in
* vco_prescaler.sp, because with them the sweep's 6 ps steps end in "timestep too small".
Nmmd_pin_p clk_pin clk vdd_div vdd_div pmos_lvt l=20n nfin=12
Nmmd_pin_n clk_pin clk 0 0 nmos_lvt l=20n nfin=12
Npre_pin_p out_pin out vdd_div vdd_div pmos_lvt l=20n nfin=4
Npre_pin_n out_pin out 0 0 nmos_lvt l=20n nfin=4
Cw_clk_pin clk_pin 0 {0.15f*wire}
Cw_out_pin out_pin 0 {0.15f*wire}

* wires between blocks
Cw_outp outp 0 {1f*wire}
Cw_outn outn 0 {1f*wire}
Cw_clk clk 0 {0.6f*wire}
Cw_out out 0 {0.6f*wire}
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
Cw_pre0 pre0 0 {0.6f*wire}
Cw_pre1 pre1 0 {0.6f*wire}

* Kick the ring at its outputs. The kick's offset stays on the buffers' 8 ns coupling
* capacitors for this whole run, which matters to the buffers' outputs only.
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
* Steps are held to 2 ps, because at 3 to 6 ps runs of this deck stop at random
* with "timestep too small" (reported at iref).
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
    while tries < 2
      let tstep = 1/(50*fest)
      if tstep > 2p
        let tstep = 2p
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
        let tries = 2
      else
        let fest = fest/2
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
  let tstep = 1/(50*fest)
  if tstep > 2p
    let tstep = 2p
  end
  let tstop = 1.5n + 4.5/fest
  tran $&tstep $&tstop 0 $&tstep
  let ta = -1
  let tb = -1
  meas tran ta when v(outp)=v(outn) rise=1 td=1.5n
  meas tran tb when v(outp)=v(outn) rise=4 td=1.5n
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
    if f > 0
      let psup = -i(vdd)*v(vdd)
      meas tran pavg avg psup from=$&ta to=$&tb
      let pwr[0] = pavg
    end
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
echo vco bench done
.endc
.end
