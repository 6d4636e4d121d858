* PFD transfer, pulse width and lock point
.param offset=0 edge=18p period=4n
.options method=trap

* Ramp the supply, since the kept nodes leave no unique operating point
Vdd vdd 0 pwl(0 0 0.3n {vdd})
Vss vss 0 0

* Sources fall at the edge, so the drivers give rising edges
Vref_src ref_src 0 pulse({vdd} 0 4n {edge} {edge} {period/2-edge} {period})
Vdiv_src div_src 0 pulse({vdd} 0 {4n+offset} {edge} {edge} {period/2-edge} {period})
Rref ref_src ref_in 300
Rdiv div_src div_in 300

* input drivers
Nref_p ref ref_in vdd vdd pmos_lvt l=20n nfin=3
Nref_n ref ref_in vss vss nmos_lvt l=20n nfin=3
Ndiv_p div div_in vdd vdd pmos_lvt l=20n nfin=3
Ndiv_n div div_in vss vss nmos_lvt l=20n nfin=3
Cw_ref ref vss {1f*wire}
Cw_div div vss {0.6f*wire}

Xpfd ref div up upb dn dnb vdd vss pfd

* Load each output with the pump switch gate and wire
Cup up vss {1.5f*cscale}
Cupb upb vss {1.5f*cscale}
Cdn dn vss {1.5f*cscale}
Cdnb dnb vss {1.5f*cscale}
Cw_up up vss {0.6f*wire}
Cw_upb upb vss {0.6f*wire}
Cw_dn dn vss {0.6f*wire}
Cw_dnb dnb vss {0.6f*wire}

.control
set noaskquit
let min_pulse = 1
let skew_max = 0
let offset_near = vector(2)
let diff_near = vector(2)
let near = 0

* Sweep the offset of div behind ref
echo "offset_ps  in_offset_ps  up_ps  dn_ps  up_minus_dn_ps"
foreach offset -3n -2n -1n -200p -100p -50p -20p -10p -5p 0 5p 10p 20p 50p 100p 200p 1n 2n 3n
  alterparam offset = $offset
  reset
  let off = $offset
  let t_start = 11.7n
  if off < 0
    let t_start = 11.7n + off
  end
  let t_stop = 13.2n
  if off > 0
    let t_stop = 13.2n + off
  end
  tran 1p $&t_stop 0 1p
  let half = v(vdd)[length(time)-1]/2
  meas tran t_ref when v(ref)=$&half rise=1 td=$&t_start > meas.txt
  meas tran t_div when v(div)=$&half rise=1 td=$&t_start > meas.txt
  meas tran up_w trig v(up) val=$&half rise=1 td=$&t_start targ v(up) val=$&half fall=1 td=$&t_start > meas.txt
  meas tran dn_w trig v(dn) val=$&half rise=1 td=$&t_start targ v(dn) val=$&half fall=1 td=$&t_start > meas.txt
  meas tran upb_w trig v(upb) val=$&half fall=1 td=$&t_start targ v(upb) val=$&half rise=1 td=$&t_start > meas.txt
  meas tran dnb_w trig v(dnb) val=$&half fall=1 td=$&t_start targ v(dnb) val=$&half rise=1 td=$&t_start > meas.txt
  meas tran up_on trig v(up) val=$&half rise=1 td=$&t_start targ v(upb) val=$&half fall=1 td=$&t_start > meas.txt
  meas tran dn_on trig v(dn) val=$&half rise=1 td=$&t_start targ v(dnb) val=$&half fall=1 td=$&t_start > meas.txt
  meas tran up_off trig v(up) val=$&half fall=1 td=$&t_start targ v(upb) val=$&half rise=1 td=$&t_start > meas.txt
  meas tran dn_off trig v(dn) val=$&half fall=1 td=$&t_start targ v(dnb) val=$&half rise=1 td=$&t_start > meas.txt

  * Check every measure of this point
  if (t_ref = 0) or (t_div = 0) or (up_w = 0) or (dn_w = 0) or (upb_w = 0) or (dnb_w = 0)
    echo "measure failed at offset $offset"
    quit 1
  end
  let in_off = (t_div - t_ref)*1e12
  let diff = (up_w - dn_w)*1e12
  let up_ps = up_w*1e12
  let dn_ps = dn_w*1e12
  echo "$offset  $&in_off  $&up_ps  $&dn_ps  $&diff"
  if up_w < min_pulse
    let min_pulse = up_w
  end
  if dn_w < min_pulse
    let min_pulse = dn_w
  end
  let skews = abs(vector(4))
  let skews[0] = abs(up_on)
  let skews[1] = abs(dn_on)
  let skews[2] = abs(up_off)
  let skews[3] = abs(dn_off)
  if vecmax(skews) > skew_max
    let skew_max = vecmax(skews)
  end
  if off = -5p
    let offset_near[0] = in_off
    let diff_near[0] = diff
  end
  if off = 5p
    let offset_near[1] = in_off
    let diff_near[1] = diff
  end
end

* Lock point between the two nearest offsets
let lock = offset_near[0] - diff_near[0]*(offset_near[1] - offset_near[0])/(diff_near[1] - diff_near[0])
let gain = (diff_near[1] - diff_near[0])/(offset_near[1] - offset_near[0])
let min_pulse_ps = min_pulse*1e12
let skew_ps = skew_max*1e12
echo "min_pulse_ps = $&min_pulse_ps"
echo "lock_offset_ps = $&lock"
echo "gain_near_lock = $&gain"
echo "output_skew_ps = $&skew_ps"
echo "pfd bench done"
.endc
.end
