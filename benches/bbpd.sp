* Bang-bang flop offset and resolution
.param offset=0 edge=18p period=4n
.param trim=4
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
Cw_div div vss {1f*wire}

* Hold the trim code's bits through the logic's source resistance
Vt0 t0_src 0 {vdd*(trim - 2*floor(trim/2))}
Vt1 t1_src 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
Vt2 t2_src 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
Vt3 t3_src 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
Rt0 t0_src t0 200
Rt1 t1_src t1 200
Rt2 t2_src t2 200
Rt3 t3_src t3 200

Xbbpd ref div early t0 t1 t2 t3 vdd vss bbpd

* Load early with a logic input
Nload_p early_in early vdd vdd pmos_lvt l=20n nfin=2
Nload_n early_in early vss vss nmos_lvt l=20n nfin=2
Cw_early early vss {0.6f*wire}

.control
set noaskquit

* Bisect the offset at which early falls, then probe both sides of it
let low = -20p
let high = 20p
let nbisect = 11
compose probe values 1p 0.3p 0.1p 0.03p 0.01p
let nprobe = length(probe)
let total = nbisect + 2*nprobe + 2
let j = 0
let side = 0
let right_count = 0
let resolution = 1e3
let invalid = 0
let failed = 0
let shift = 0
let k = 0
echo "offset_ps  in_offset_ps  early_at_1.5ns  early_at_3.9ns"
while k < total
  * Pick the next offset; the first two runs check the bracket
  if k = 0
    let x = low
  end
  if k = 1
    let x = high
  end
  if (k >= 2) and (k < nbisect + 2)
    let x = (low + high)/2
  end
  if k >= nbisect + 2
    let threshold = (low + high)/2
    if side = 0
      let x = threshold - probe[j]
    else
      let x = threshold + probe[j]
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
  if (t_ref = 0) or (t_div = 0)
    echo "measure failed at offset $&x"
    let failed = failed + 1
  end
  let t_first = t_ref + 1.5n
  let t_last = t_ref + 3.9n
  meas tran early_first find v(early) at=$&t_first > meas.txt
  meas tran early_last find v(early) at=$&t_last > meas.txt
  meas tran early_min min v(early) from=$&t_first to=$&t_last > meas.txt
  meas tran early_max max v(early) from=$&t_first to=$&t_last > meas.txt
  let in_off = (t_div - t_ref)*1e12
  let shift = in_off - x*1e12
  let bit = 0
  if early_first > half
    let bit = 1
  end

  * Settled means at a rail through the window the logic may read
  let settled = 0
  if (early_min > 0.9*2*half) or (early_max < 0.1*2*half)
    let settled = 1
  end
  if settled = 0
    let invalid = invalid + 1
  end

  if k = 0
    if bit = 0
      echo "early low with div 20 ps ahead"
      let failed = failed + 1
    end
  end
  if k = 1
    if bit = 1
      echo "early high with div 20 ps behind"
      let failed = failed + 1
    end
  end
  if (k >= 2) and (k < nbisect + 2)
    let invalid = invalid - 1 + settled
    if bit = 1
      let low = x
    else
      let high = x
    end
  end
  if k >= nbisect + 2
    * correct means early high below the threshold and low above it
    let right = 0
    if (side = 0) and (bit = 1) and (settled = 1)
      let right = 1
    end
    if (side = 1) and (bit = 0) and (settled = 1)
      let right = 1
    end
    let right_count = right_count + right
    if side = 1
      if right_count = 2
        let resolution = probe[j]*1e12
      end
      let right_count = 0
      let side = 0
      let j = j + 1
    else
      let side = 1
    end
  end
  let x_ps = x*1e12
  echo "$&x_ps  $&in_off  $&early_first  $&early_last"
  let k = k + 1
end

let offset_ps = (low + high)/2*1e12 + shift
echo "bbpd_offset_ps = $&offset_ps"
* smallest probe resolved on both sides
echo "bbpd_resolution_ps = $&resolution"
echo "early_unsettled = $&invalid"
echo "measure_failures = $&failed"
echo "bbpd bench done"
.endc
.end
