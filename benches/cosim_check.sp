* d_cosim check of the loop logic at N = 19.2

* Supply and reference period
.param vsupply=0.7
.param tref=4n

* Reference, divider, fld and run
vref ref 0 pulse(0 {vsupply} 1n 20p 20p {tref/2-20p} {tref})
vdiv div 0 pulse(0 {vsupply} 1.3n 20p 20p 400p {tref})
vfld fld 0 pulse(0 {vsupply} 14.5n 20p 20p 2.46n 1)
vrun run 0 pwl(0 0 4n 0 4.02n {vsupply})

* Analog to digital at half the supply
.model to_logic adc_bridge in_low={vsupply/2} in_high={vsupply/2} rise_delay=1p fall_delay=1p
aref  [ref] [ref_d] to_logic
adiv  [div] [div_d] to_logic
afld  [fld] [fld_d] to_logic
arun  [run] [run_d] to_logic

* Logic under Icarus
* d_cosim maps the first node of each list to the most significant bit, so the
* bits are listed from the highest down. Its output delay defaults to 1 ns and
* is set here as the logic's clock-to-output. The .vvp is read from the folder
* that ngspice runs in.
.model loop d_cosim simulation="ivlng" delay=20p
+ sim_args=["loop_logic.vvp" "+n_int=19" "+fraction=13107" "+gain=19232"
+           "+dapd_en=1" "+residue=13107" "+fld_hold=64"]
alogic [run_d fld_d div_d ref_d]
+ [wideb_d wide_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+  p4_d p3_d p2_d p1_d p0_d] loop

* Digital to analog
.model to_analog dac_bridge out_low=0 out_high={vsupply} out_undef={vsupply/2}
+ t_rise=20p t_fall=20p
aout [wideb_d wide_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+     p4_d p3_d p2_d p1_d p0_d]
+    [wideb wide c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 p4 p3 p2 p1 p0] to_analog

* Weighted sums for the measurements
bp psum 0 v=(16*v(p4)+8*v(p3)+4*v(p2)+2*v(p1)+v(p0))/{vsupply}
bc csum 0 v=(512*v(c9)+256*v(c8)+128*v(c7)+64*v(c6)+32*v(c5)+16*v(c4)
+ +8*v(c3)+4*v(c2)+2*v(c1)+v(c0))/{vsupply}

.control
tran 1p 280n 0 5p

* Compare p (the next cycle's ratio) and code with the accumulator in every cycle
let failures = 0
let residue = 13107
let code_before = 0
let k = 1
while k <= 10
  let sum = residue + 13107
  if sum >= 65536
    let sum = sum - 65536
  end
  let residue = sum
  let p_expected = 19
  if residue + 13107 >= 65536
    let p_expected = 20
  end
  let code_expected = floor((1 - residue / 65536) * 300.5)
  let t_divider = 5.31n + (k - 1) * 4n
  let t_fall = 3.01n + k * 4n
  let t_p = t_divider + 1n
  let t_early = t_fall - 200p
  let t_late = t_fall + 200p
  let p_value = -1
  let code_early = -1
  let code_late = -1
  meas tran p_value find v(psum) at=$&t_p
  meas tran code_early find v(csum) at=$&t_early
  meas tran code_late find v(csum) at=$&t_late
  let p_found = floor(p_value + 0.5)
  let early_found = floor(code_early + 0.5)
  let late_found = floor(code_late + 0.5)
  echo "cycle $&k p $&p_found expected $&p_expected code $&early_found to $&late_found expected $&code_before to $&code_expected"
  if p_found <> p_expected | early_found <> code_before | late_found <> code_expected
    let failures = failures + 1
    echo "FAIL cycle $&k"
  end
  let code_before = code_expected
  let k = k + 1
end

* Time the first code change and the wide pulse
let t_ref_fall = -1
let t_code = -1
let t_div_rise = -1
let t_p_change = -1
let t_wide_rise = -1
let t_wide_fall = -1
let t_wideb_fall = -1
meas tran t_ref_fall when v(ref)=0.35 fall=2
meas tran t_code when v(c7)=0.35 rise=1
meas tran t_div_rise when v(div)=0.35 rise=5
meas tran t_p_change when v(p2)=0.35 rise=1
meas tran t_wide_rise when v(wide)=0.35 rise=1
meas tran t_wide_fall when v(wide)=0.35 fall=1
meas tran t_wideb_fall when v(wideb)=0.35 fall=1
let code_latency_ps = (t_code - t_ref_fall) / 1p
let p_latency_ps = (t_p_change - t_div_rise) / 1p
let wide_cycles = (t_wide_fall - t_wide_rise) / 4n
let wide_skew_ps = (t_wideb_fall - t_wide_rise) / 1p
echo "code_latency_ps $&code_latency_ps after the falling reference edge"
echo "p_latency_ps $&p_latency_ps after the divider edge"
echo "wide_cycles $&wide_cycles wide_skew_ps $&wide_skew_ps"
if code_latency_ps < 0 | code_latency_ps > 100
  let failures = failures + 1
  echo "FAIL code latency"
end
if p_latency_ps < 0 | p_latency_ps > 100
  let failures = failures + 1
  echo "FAIL p latency"
end
if abs(wide_cycles - 64) > 0.01 | abs(wide_skew_ps) > 5
  let failures = failures + 1
  echo "FAIL wide"
end
echo "cosim_check failures $&failures"
if failures > 0
  quit 1
end
.endc

.end
