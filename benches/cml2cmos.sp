* CML to CMOS buffer testbench

* The divider's and prescaler's flip-flops end runs in "timestep too small" unless
* steps are 2 ps or less and a 1 Gohm shunt sits on every node.
.options method=trap rshunt=1e9
.param fin=0.9g

* supplies
Vdd vdd 0 {vdd}
Vdd_div vdd_div 0 {vdd}

* bias line, as the bias block's reference diode
Iref vdd ibuf 25u
Rref vdd ibuf {1meg*rscale}
Nref ibuf ibuf 0 0 nmos_lvt l=40n nfin=4
Cw_ibuf ibuf 0 {0.6f*wire}

* ring outputs, top at vdd and 0.3 V swing per side, behind 300 ohm
Vp sp 0 sin({vdd-0.15} 0.15 {fin} 0 0 0)
Vn sn 0 sin({vdd-0.15} 0.15 {fin} 0 0 180)
Rp sp inp {300*rscale}
Rn sn inn {300*rscale}
Cw_inp inp 0 {1f*wire}
Cw_inn inn 0 {1f*wire}

* buffer one clocks the divider at ratio 19, buffer two the prescaler and the pin
X1 inp inn ibuf clk vdd 0 cml2cmos
X2 inp inn ibuf out vdd 0 cml2cmos
Vp_high p_high_src 0 {vdd}
Vp_low p_low_src 0 0
Rp_high p_high_src p_high 300
Rp_low p_low_src p_low 300
Xmmd clk p_high p_high p_low p_low p_high div vdd_div 0 mmd
Xpre out presc vdd_div 0 prescaler
Cpin out 0 {2f*cscale}
Cw_clk clk 0 {0.6f*wire}
Cw_out out 0 {0.6f*wire}
Cw_div div 0 {0.6f*wire}
Cw_presc presc 0 {0.6f*wire}
Cw_p_high p_high 0 {0.6f*wire}
Cw_p_low p_low 0 {0.6f*wire}

.control
let vd = @vdd[dc]
let worst_high = vector(2)
let worst_low = vector(2)
let run = 0
while run < 3
  if run = 0
    let f = 0.9e9
    set label = at_0p9ghz
  end
  if run = 1
    let f = 2.4e9
    set label = at_2p4ghz
  end
  if run = 2
    let f = 8e9
    set label = at_8ghz
  end
  alterparam fin = $&f
  reset
  let tstep = 1/(200*f)
  if tstep > 2p
    let tstep = 2p
  end
  let tstop = 10/f
  let tfrom = 3/f
  tran $&tstep $&tstop 0 $&tstep

  * Every half period from the fourth cycle on must reach within 10 % of its rail.
  let col = 0
  while col < 2
    let worst_high[col] = vd
    let worst_low[col] = 0
    let k = 1
    while k < 6
      let tr = -1
      let tf = -1
      let tn = -1
      if col = 0
        meas tran tr when v(clk)=0.35 rise=$&k td=$&tfrom
        meas tran tf when v(clk)=0.35 fall=1 td=$&tr
        meas tran tn when v(clk)=0.35 rise=1 td=$&tf
        meas tran hi max v(clk) from=$&tr to=$&tf
        meas tran lo min v(clk) from=$&tf to=$&tn
      else
        meas tran tr when v(out)=0.35 rise=$&k td=$&tfrom
        meas tran tf when v(out)=0.35 fall=1 td=$&tr
        meas tran tn when v(out)=0.35 rise=1 td=$&tf
        meas tran hi max v(out) from=$&tr to=$&tf
        meas tran lo min v(out) from=$&tf to=$&tn
      end
      if tr > 0
        if tn > tf
          if hi < worst_high[col]
            let worst_high[col] = hi
          end
          if lo > worst_low[col]
            let worst_low[col] = lo
          end
        else
          let worst_high[col] = 0
          let worst_low[col] = vd
        end
      else
        let worst_high[col] = 0
        let worst_low[col] = vd
      end
      let k = k + 1
    end
    let col = col + 1
  end
  let high1 = worst_high[0]/vd*100
  let low1 = worst_low[0]/vd*100
  let high2 = worst_high[1]/vd*100
  let low2 = worst_low[1]/vd*100
  echo "divider_clock_least_high_pct_$label = $&high1"
  echo "divider_clock_greatest_low_pct_$label = $&low1"
  echo "prescaler_clock_least_high_pct_$label = $&high2"
  echo "prescaler_clock_greatest_low_pct_$label = $&low2"
  destroy
  let run = run + 1
end
rusage time
echo cml2cmos bench done
.endc
.end
