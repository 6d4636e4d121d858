* Loop filter testbench
.options method=trap

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Mode and preset controls through inverter pairs
Vwide wide_src 0 0
Vpreset preset_src 0 0
Xwa wide_src wideb vdd vss bench_inv wp=2 wn=2
Xwb wideb wide vdd vss bench_inv wp=2 wn=2
Xpa preset_src preset_m vdd vss bench_inv wp=2 wn=2
Xpb preset_m preset vdd vss bench_inv wp=2 wn=2
Cw_wide wide vss {0.6f*wire}
Cw_wideb wideb vss {0.6f*wire}
Cw_preset preset vss {0.6f*wire}

* Preset source of 5 kohm, impedance probe of 1 A AC at vctrl
Vpre_src pre_src 0 0
Rpre pre_src vpre 5k
Cw_vpre vpre vss {0.6f*wire}
Iprobe vss vctrl dc 0 ac 1
Vbias bias_src 0 0.325
Rbias bias_src vctrl 1g
Cw_vctrl vctrl vss {0.6f*wire}
Xlf vctrl wide wideb preset vpre vdd vss loop_filter

* Second copy for leakage: vctrl held, preset off
Vhold vhold 0 0.45
Vleak_pre leak_src 0 0.2
Rleak_pre leak_src leak_pre 5k
Xleak vhold wide wideb vss leak_pre vdd vss loop_filter

.subckt bench_inv in out vdd vss wp=1 wn=1
Np out in vdd vdd pmos_lvt l=20n nfin={wp}
Nn out in vss vss nmos_lvt l=20n nfin={wn}
.ends bench_inv

.control
let vdd_level = @vdd[dc]
let pi = 3.14159265358979

* Impedance at vctrl, set to 0.20, 0.325 and 0.45 V through 1 Gohm
compose vset values 0.325 0.325 0.2 0.45
compose wmode values 0 1 1 1
let k = 0
while k < 4
  let vv = vset[k]
  let bw = vdd_level*wmode[k]
  alter vbias dc = $&vv
  alter vpre_src dc = $&vv
  alter vwide dc = $&bw
  ac dec 10 1k 10G

  * Shunt capacitance from 1 GHz, then the series branch from 1 MHz
  let f_mid = frequency[30]
  let f_high = frequency[60]
  let c_f = imag(1/v(vctrl)[60])/(2*pi*f_high)
  let z_branch = 1/(1/v(vctrl)[30] - i*2*pi*f_mid*c_f)
  let r_eff = real(z_branch)
  let c_l = -1/(2*pi*f_mid*imag(z_branch))
  let f_zero = 1/(2*pi*r_eff*c_l)
  let f_pole = f_zero*(c_l + c_f)/c_f
  let r_kohm = r_eff/1e3
  let cl_pf = c_l*1e12
  let cf_pf = c_f*1e12
  let fz_mhz = f_zero/1e6
  let fp_mhz = f_pole/1e6
  let mv = vv*1000
  if wmode[k] > 0.5
    set tag = wide_vctrl{$&mv}
  else
    set tag = narrow_vctrl{$&mv}
  end
  echo "r_z_kohm_$tag = $&r_kohm"
  echo "c_l_pf_$tag = $&cl_pf"
  echo "c_f_pf_$tag = $&cf_pf"
  echo "f_zero_mhz_$tag = $&fz_mhz"
  echo "f_pole_mhz_$tag = $&fp_mhz"
  destroy all
  let k = k + 1
end

* Off-state leakage of the preset switches, both polarities
alter vwide dc = 0
alter vbias dc = 0.325
alter vpre_src dc = 0.325
op
let leak = -1e12*i(vhold)
echo "preset_leak_pa_vctrl450_vpre200 = $&leak"
destroy all
alter vhold dc = 0.2
alter vleak_pre dc = 0.45
op
let leak = -1e12*i(vhold)
echo "preset_leak_pa_vctrl200_vpre450 = $&leak"
destroy all

* Preset from 0 V: vpre steps to 0.45 V at 10 ns with preset asserted
alter vbias dc = 0
alter @vpre_src[pwl] = [ 0 0 10n 0 10.02n 0.45 ]
alter vpreset dc = $&vdd_level
tran 100p 1u 0 1n

* Count the 0.1 ns points below 0.45 V less 1%
linearize v(vctrl) v(xlf.zero)
let dt = 1e-10
let below_ctrl = v(vctrl) lt 0.4455
let below_zero = v(xlf.zero) lt 0.4455
let t_ctrl = (mean(below_ctrl)*length(below_ctrl)*dt - 10e-9)*1e9
let t_zero = (mean(below_zero)*length(below_zero)*dt - 10e-9)*1e9
let v_end = v(vctrl)[length(below_ctrl)-1]
echo "preset_settle_ns_vctrl = $&t_ctrl"
echo "preset_settle_ns_cl = $&t_zero"
echo "preset_final_v = $&v_end"
.endc
.end
