* DAPD flag against phase error
.param offset=0 edge=18p period=4n
.options method=trap

* Ramp the supply, since the kept nodes leave no unique operating point
Vdd vdd 0 pwl(0 0 0.3n {vdd})
Vss vss 0 0

* Sources fall at the edge, so the drivers give rising edges
Vref_src ref_src 0 pulse({vdd} 0 2n {edge} {edge} {period/2-edge} {period})
Vdiv_src div_src 0 pulse({vdd} 0 {2n+offset} {edge} {edge} {period/2-edge} {period})
Rref ref_src ref_in 300
Rdiv div_src div_in 300

* input drivers
Nref_p ref ref_in vdd vdd pmos_lvt l=20n nfin=3
Nref_n ref ref_in vss vss nmos_lvt l=20n nfin=3
Ndiv_p div div_in vdd vdd pmos_lvt l=20n nfin=3
Ndiv_n div div_in vss vss nmos_lvt l=20n nfin=3
Cw_ref ref vss {1f*wire}
Cw_div div vss {0.6f*wire}

Xdapd ref div fld vdd vss dapd

* Load fld with a logic input
Nload_p fld_in fld vdd vdd pmos_lvt l=20n nfin=2
Nload_n fld_in fld vss vss nmos_lvt l=20n nfin=2
Cw_fld fld vss {0.6f*wire}

.control
set noaskquit

* Coarse sweep of div behind ref, then bisect each threshold
compose coarse start=-100p stop=100p step=25p
let ncoarse = length(coarse)
let flag = vector(ncoarse)
let nbisect = 4
let total = ncoarse + 2*nbisect
let glitches = 0
let invalid = 0
let failed = 0
let shift = 0
let x = 0
let early_a = 0
let early_b = 0
let late_a = 0
let late_b = 0
let k = 0
echo "offset_ps  in_offset_ps  fld_at_sample  fld_min  fld_max"
while k < total
  * Pick the next offset
  if k < ncoarse
    let x = coarse[k]
  else
    if k = ncoarse
      * brackets around each threshold from the coarse sweep
      let i = 0
      while i < ncoarse - 1
        if (coarse[i] < 0) and (flag[i] = 1) and (flag[i+1] = 0)
          let early_a = coarse[i]
          let early_b = coarse[i+1]
        end
        if (coarse[i] >= 0) and (flag[i] = 0) and (flag[i+1] = 1)
          let late_a = coarse[i]
          let late_b = coarse[i+1]
        end
        let i = i + 1
      end
    end
    if k < ncoarse + nbisect
      let x = (early_a + early_b)/2
    else
      let x = (late_a + late_b)/2
    end
  end

  alterparam offset = $&x
  reset
  tran 1p 10n 0 1p

  * Nudge the offset and rerun if the step control gave up early
  let t_end = time[length(time)-1]
  if t_end < 9.9n
    let x = x + 0.013p
    alterparam offset = $&x
    reset
    tran 1p 10n 0 1p
    let t_end = time[length(time)-1]
    if t_end < 9.9n
      echo "transient stopped at $&t_end"
      let failed = failed + 1
    end
  end
  let half = v(vdd)[length(time)-1]/2
  meas tran t_ref when v(ref)=$&half rise=1 td=5.5n > meas.txt
  meas tran t_div when v(div)=$&half rise=1 td=5.5n > meas.txt
  meas tran fld_sample find v(fld) at=8n > meas.txt
  meas tran fld_first find v(fld) at=7.5n > meas.txt
  meas tran fld_last find v(fld) at=9.9n > meas.txt
  meas tran fld_max max v(fld) from=3.5n to=10n > meas.txt
  meas tran fld_min min v(fld) from=3.5n to=10n > meas.txt
  meas tran fld_valid_min min v(fld) from=7.5n to=9.9n > meas.txt
  if (t_ref = 0) or (t_div = 0)
    echo "measure failed at offset $&x"
    let failed = failed + 1
  end
  let in_off = (t_div - t_ref)*1e12
  let shift = in_off - x*1e12
  let high = 0
  if fld_sample > half
    let high = 1
  end

  * Flag low must hold through the whole window, flag high from 1.5 ns to the next edge
  if (high = 0) and (fld_max > half)
    let glitches = glitches + 1
  end
  if (high = 1) and ((fld_valid_min < half) or (fld_first < half) or (fld_last < half))
    let invalid = invalid + 1
  end

  if k < ncoarse
    let flag[k] = high
  else
    if k < ncoarse + nbisect
      if high = 1
        let early_a = x
      else
        let early_b = x
      end
    else
      if high = 1
        let late_b = x
      else
        let late_a = x
      end
    end
  end
  let x_ps = x*1e12
  echo "$&x_ps  $&in_off  $&high  $&fld_min  $&fld_max"
  let k = k + 1
end

* Thresholds at the block's pins
let early_ps = (early_a + early_b)/2*1e12 + shift
let late_ps = (late_a + late_b)/2*1e12 + shift
let tau_ad = (late_ps - early_ps)/2
echo "fld_threshold_early_ps = $&early_ps"
echo "fld_threshold_late_ps = $&late_ps"
echo "tau_ad_ps = $&tau_ad"
echo "fld_glitches = $&glitches"
echo "fld_invalid = $&invalid"
echo "measure_failures = $&failed"
echo "dapd bench done"
.endc
.end
