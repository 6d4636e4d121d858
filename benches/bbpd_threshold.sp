* Bang-bang flop threshold after an early and after a late decision
.param offset=0 preset=-20p edge=18p
.param trim=4
.options method=trap

* Ramp the supply, since the kept nodes leave no unique operating point
Vdd vdd 0 pwl(0 0 0.3n {vdd})
Vss vss 0 0

* Sources fall at the edge, so the drivers give rising edges at 1 ns and 3 ns
Vref_src ref_src 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0 2n 0 {2n+edge} {vdd} 3n {vdd} {3n+edge} 0)
Vdiv_src div_src 0 pwl(0 {vdd} {1n+preset} {vdd} {1n+preset+edge} 0 2n 0 {2n+edge} {vdd}
+ {3n+offset} {vdd} {3n+offset+edge} 0)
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

* Bisect the second edge's offset from each side: the first edge leaves early high, then low
compose presets values -20p 20p
let thresholds = vector(2)
let bracket = 16p
let nstep = 8
let failed = 0
let side = 0
while side < 2
  let low = -bracket
  let high = bracket
  let step = 0
  let p = presets[side]
  alterparam preset = $&p
  while step < nstep
    let x = (low + high)/2
    alterparam offset = $&x
    reset
    tran 1p 4.2n 0 1p

    * Nudge the offset and rerun if the step control gave up early
    let t_end = time[length(time)-1]
    if t_end < 4.1n
      let x = x + 0.013p
      alterparam offset = $&x
      reset
      tran 1p 4.2n 0 1p
      let t_end = time[length(time)-1]
      if t_end < 4.1n
        echo "transient stopped at $&t_end"
        let failed = failed + 1
      end
    end
    let half = v(vdd)[length(time)-1]/2

    * A failed measure keeps its old value, so clear each one first
    let t_ref = 0
    let t_div = 0
    let early_before = -1
    let early_min = -1
    let early_max = -1
    meas tran t_ref when v(ref)=$&half rise=1 td=2.5n > meas.txt
    meas tran t_div when v(div)=$&half rise=1 td=2.5n > meas.txt
    meas tran early_before find v(early) at=2.9n > meas.txt
    meas tran early_min min v(early) from=3.6n to=4.1n > meas.txt
    meas tran early_max max v(early) from=3.6n to=4.1n > meas.txt
    if (t_ref = 0) or (t_div = 0) or (early_before < 0) or (early_min < 0) or (early_max < 0)
      echo "measure failed at offset $&x"
      let failed = failed + 1
    end

    * The first edge must have set the side, and the second must settle to a rail
    if ((side = 0) and (early_before < half)) or ((side = 1) and (early_before > half))
      echo "first edge left the wrong side at offset $&x"
      let failed = failed + 1
    end
    if (early_min < 0.9*2*half) and (early_max > 0.1*2*half)
      echo "early unsettled at offset $&x"
      let failed = failed + 1
    end
    let shift = (t_div - t_ref) - x
    if early_min > half
      let low = x
    else
      let high = x
    end
    let step = step + 1
  end

  * A bound never moved means the threshold lies outside the bracket
  if (low = -bracket) or (high = bracket)
    echo "threshold outside the bracket on side $&side"
    let failed = failed + 1
  end
  let thresholds[side] = (low + high)/2 + shift
  let side = side + 1
end

let early_ps = thresholds[0]*1e12
let late_ps = thresholds[1]*1e12
let resolution_ps = bracket*1e12/2^nstep
echo "threshold_after_early_ps = $&early_ps"
echo "threshold_after_late_ps = $&late_ps"
echo "threshold_resolution_ps = $&resolution_ps"
echo "threshold_failures = $&failed"
echo "bbpd threshold done"
.endc
.end
