* Ring band 15 to 16 step under tail DAC mismatch

* unit threshold shifts per cell, all zero for the nominal ring
.param cell1_base0=0 cell1_base1=0 cell1_base2=0 cell1_base3=0 cell1_base4=0 cell1_b0u0=0
.param cell1_b1u0=0 cell1_b1u1=0 cell1_b2u0=0 cell1_b2u1=0 cell1_b2u2=0 cell1_b2u3=0 cell1_b3u0=0 cell1_b3u1=0
.param cell1_b3u2=0 cell1_b3u3=0 cell1_b3u4=0 cell1_b3u5=0 cell1_b3u6=0 cell1_b3u7=0 cell1_b4u0=0 cell1_b4u1=0
.param cell1_b4u2=0 cell1_b4u3=0 cell1_b4u4=0 cell1_b4u5=0 cell1_b4u6=0 cell1_b4u7=0 cell1_b4u8=0 cell1_b4u9=0
.param cell1_b4u10=0 cell1_b4u11=0 cell1_b4u12=0 cell1_b4u13=0 cell1_b4u14=0 cell1_b4u15=0
.param cell2_base0=0 cell2_base1=0 cell2_base2=0 cell2_base3=0 cell2_base4=0 cell2_b0u0=0
.param cell2_b1u0=0 cell2_b1u1=0 cell2_b2u0=0 cell2_b2u1=0 cell2_b2u2=0 cell2_b2u3=0 cell2_b3u0=0 cell2_b3u1=0
.param cell2_b3u2=0 cell2_b3u3=0 cell2_b3u4=0 cell2_b3u5=0 cell2_b3u6=0 cell2_b3u7=0 cell2_b4u0=0 cell2_b4u1=0
.param cell2_b4u2=0 cell2_b4u3=0 cell2_b4u4=0 cell2_b4u5=0 cell2_b4u6=0 cell2_b4u7=0 cell2_b4u8=0 cell2_b4u9=0
.param cell2_b4u10=0 cell2_b4u11=0 cell2_b4u12=0 cell2_b4u13=0 cell2_b4u14=0 cell2_b4u15=0
.param cell3_base0=0 cell3_base1=0 cell3_base2=0 cell3_base3=0 cell3_base4=0 cell3_b0u0=0
.param cell3_b1u0=0 cell3_b1u1=0 cell3_b2u0=0 cell3_b2u1=0 cell3_b2u2=0 cell3_b2u3=0 cell3_b3u0=0 cell3_b3u1=0
.param cell3_b3u2=0 cell3_b3u3=0 cell3_b3u4=0 cell3_b3u5=0 cell3_b3u6=0 cell3_b3u7=0 cell3_b4u0=0 cell3_b4u1=0
.param cell3_b4u2=0 cell3_b4u3=0 cell3_b4u4=0 cell3_b4u5=0 cell3_b4u6=0 cell3_b4u7=0 cell3_b4u8=0 cell3_b4u9=0
.param cell3_b4u10=0 cell3_b4u11=0 cell3_b4u12=0 cell3_b4u13=0 cell3_b4u14=0 cell3_b4u15=0
.param cell4_base0=0 cell4_base1=0 cell4_base2=0 cell4_base3=0 cell4_base4=0 cell4_b0u0=0
.param cell4_b1u0=0 cell4_b1u1=0 cell4_b2u0=0 cell4_b2u1=0 cell4_b2u2=0 cell4_b2u3=0 cell4_b3u0=0 cell4_b3u1=0
.param cell4_b3u2=0 cell4_b3u3=0 cell4_b3u4=0 cell4_b3u5=0 cell4_b3u6=0 cell4_b3u7=0 cell4_b4u0=0 cell4_b4u1=0
.param cell4_b4u2=0 cell4_b4u3=0 cell4_b4u4=0 cell4_b4u5=0 cell4_b4u6=0 cell4_b4u7=0 cell4_b4u8=0 cell4_b4u9=0
.param cell4_b4u10=0 cell4_b4u11=0 cell4_b4u12=0 cell4_b4u13=0 cell4_b4u14=0 cell4_b4u15=0

* tail DAC with a threshold shift on every unit
* Keep this copy and the ring below in step with circuits/vco.sp, because only delvtrand is added here.
.subckt vco_dac_mm tail bias vtune b0 b1 b2 b3 b4 vss
+ base0=0 base1=0 base2=0 base3=0 base4=0 b0u0=0 b1u0=0 b1u1=0 b2u0=0 b2u1=0 b2u2=0 b2u3=0 b3u0=0 b3u1=0 b3u2=0 b3u3=0 b3u4=0
+ b3u5=0 b3u6=0 b3u7=0 b4u0=0 b4u1=0 b4u2=0 b4u3=0 b4u4=0 b4u5=0 b4u6=0 b4u7=0 b4u8=0 b4u9=0 b4u10=0 b4u11=0 b4u12=0 b4u13=0 b4u14=0 b4u15=0
* fixed units for band 0
Nbase0 tail bias vss vss nmos_lvt l=40n nfin=16 delvtrand={base0} $ unit tail, 40 nm against flicker noise
Nbase1 tail bias vss vss nmos_lvt l=40n nfin=16 delvtrand={base1}
Nbase2 tail bias vss vss nmos_lvt l=40n nfin=16 delvtrand={base2}
Nbase3 tail bias vss vss nmos_lvt l=40n nfin=16 delvtrand={base3}
Nbase4 tail bias vss vss nmos_lvt l=40n nfin=16 delvtrand={base4}
* bit 0
Nsw0 tail b0 sw0 vss nmos_lvt l=20n nfin=8 $ scaled with its bit for equal drop
Nb0u0 sw0 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b0u0}
* bit 1
Nsw1 tail b1 sw1 vss nmos_lvt l=20n nfin=16 $ scaled with its bit for equal drop
Nb1u0 sw1 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b1u0}
Nb1u1 sw1 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b1u1}
* bit 2
Nsw2 tail b2 sw2 vss nmos_lvt l=20n nfin=32 $ scaled with its bit for equal drop
Nb2u0 sw2 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b2u0}
Nb2u1 sw2 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b2u1}
Nb2u2 sw2 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b2u2}
Nb2u3 sw2 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b2u3}
* bit 3
Nsw3 tail b3 sw3 vss nmos_lvt l=20n nfin=64 $ scaled with its bit for equal drop
Nb3u0 sw3 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b3u0}
Nb3u1 sw3 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b3u1}
Nb3u2 sw3 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b3u2}
Nb3u3 sw3 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b3u3}
Nb3u4 sw3 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b3u4}
Nb3u5 sw3 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b3u5}
Nb3u6 sw3 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b3u6}
Nb3u7 sw3 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b3u7}
* bit 4
Nsw4 tail b4 sw4 vss nmos_lvt l=20n nfin=128 $ scaled with its bit for equal drop
Nb4u0 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u0}
Nb4u1 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u1}
Nb4u2 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u2}
Nb4u3 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u3}
Nb4u4 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u4}
Nb4u5 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u5}
Nb4u6 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u6}
Nb4u7 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u7}
Nb4u8 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u8}
Nb4u9 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u9}
Nb4u10 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u10}
Nb4u11 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u11}
Nb4u12 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u12}
Nb4u13 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u13}
Nb4u14 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u14}
Nb4u15 sw4 bias vss vss nmos_lvt l=40n nfin=16 delvtrand={b4u15}
* control current
Ntune tail vtune vss vss nmos_lvt l=40n nfin=96 $ four times the V-to-I diode
Cw_sw0 sw0 vss {0.15f*wire}
Cw_sw1 sw1 vss {0.15f*wire}
Cw_sw2 sw2 vss {0.15f*wire}
Cw_sw3 sw3 vss {0.15f*wire}
Cw_sw4 sw4 vss {0.15f*wire}
.ends vco_dac_mm

* ring with the shifted DACs in its four cells
.subckt vco_mm vctrl b0 b1 b2 b3 b4 ivco outp outn vdd vss

* ring of four cells, crossed at the last stage
Xcell1 outn outp o1p o1n t1 vbp vdd vss vco_cell
Xcell2 o1p o1n o2p o2n t2 vbp vdd vss vco_cell
Xcell3 o2p o2n o3p o3n t3 vbp vdd vss vco_cell
Xcell4 o3p o3n outp outn t4 vbp vdd vss vco_cell
Xdac1 t1 ivco vt b0 b1 b2 b3 b4 vss vco_dac_mm
+ base0={cell1_base0} base1={cell1_base1} base2={cell1_base2} base3={cell1_base3} base4={cell1_base4} b0u0={cell1_b0u0} b1u0={cell1_b1u0} b1u1={cell1_b1u1}
+ b2u0={cell1_b2u0} b2u1={cell1_b2u1} b2u2={cell1_b2u2} b2u3={cell1_b2u3} b3u0={cell1_b3u0} b3u1={cell1_b3u1} b3u2={cell1_b3u2} b3u3={cell1_b3u3} b3u4={cell1_b3u4} b3u5={cell1_b3u5}
+ b3u6={cell1_b3u6} b3u7={cell1_b3u7} b4u0={cell1_b4u0} b4u1={cell1_b4u1} b4u2={cell1_b4u2} b4u3={cell1_b4u3} b4u4={cell1_b4u4} b4u5={cell1_b4u5} b4u6={cell1_b4u6} b4u7={cell1_b4u7}
+ b4u8={cell1_b4u8} b4u9={cell1_b4u9} b4u10={cell1_b4u10} b4u11={cell1_b4u11} b4u12={cell1_b4u12} b4u13={cell1_b4u13} b4u14={cell1_b4u14} b4u15={cell1_b4u15}
Xdac2 t2 ivco vt b0 b1 b2 b3 b4 vss vco_dac_mm
+ base0={cell2_base0} base1={cell2_base1} base2={cell2_base2} base3={cell2_base3} base4={cell2_base4} b0u0={cell2_b0u0} b1u0={cell2_b1u0} b1u1={cell2_b1u1}
+ b2u0={cell2_b2u0} b2u1={cell2_b2u1} b2u2={cell2_b2u2} b2u3={cell2_b2u3} b3u0={cell2_b3u0} b3u1={cell2_b3u1} b3u2={cell2_b3u2} b3u3={cell2_b3u3} b3u4={cell2_b3u4} b3u5={cell2_b3u5}
+ b3u6={cell2_b3u6} b3u7={cell2_b3u7} b4u0={cell2_b4u0} b4u1={cell2_b4u1} b4u2={cell2_b4u2} b4u3={cell2_b4u3} b4u4={cell2_b4u4} b4u5={cell2_b4u5} b4u6={cell2_b4u6} b4u7={cell2_b4u7}
+ b4u8={cell2_b4u8} b4u9={cell2_b4u9} b4u10={cell2_b4u10} b4u11={cell2_b4u11} b4u12={cell2_b4u12} b4u13={cell2_b4u13} b4u14={cell2_b4u14} b4u15={cell2_b4u15}
Xdac3 t3 ivco vt b0 b1 b2 b3 b4 vss vco_dac_mm
+ base0={cell3_base0} base1={cell3_base1} base2={cell3_base2} base3={cell3_base3} base4={cell3_base4} b0u0={cell3_b0u0} b1u0={cell3_b1u0} b1u1={cell3_b1u1}
+ b2u0={cell3_b2u0} b2u1={cell3_b2u1} b2u2={cell3_b2u2} b2u3={cell3_b2u3} b3u0={cell3_b3u0} b3u1={cell3_b3u1} b3u2={cell3_b3u2} b3u3={cell3_b3u3} b3u4={cell3_b3u4} b3u5={cell3_b3u5}
+ b3u6={cell3_b3u6} b3u7={cell3_b3u7} b4u0={cell3_b4u0} b4u1={cell3_b4u1} b4u2={cell3_b4u2} b4u3={cell3_b4u3} b4u4={cell3_b4u4} b4u5={cell3_b4u5} b4u6={cell3_b4u6} b4u7={cell3_b4u7}
+ b4u8={cell3_b4u8} b4u9={cell3_b4u9} b4u10={cell3_b4u10} b4u11={cell3_b4u11} b4u12={cell3_b4u12} b4u13={cell3_b4u13} b4u14={cell3_b4u14} b4u15={cell3_b4u15}
Xdac4 t4 ivco vt b0 b1 b2 b3 b4 vss vco_dac_mm
+ base0={cell4_base0} base1={cell4_base1} base2={cell4_base2} base3={cell4_base3} base4={cell4_base4} b0u0={cell4_b0u0} b1u0={cell4_b1u0} b1u1={cell4_b1u1}
+ b2u0={cell4_b2u0} b2u1={cell4_b2u1} b2u2={cell4_b2u2} b2u3={cell4_b2u3} b3u0={cell4_b3u0} b3u1={cell4_b3u1} b3u2={cell4_b3u2} b3u3={cell4_b3u3} b3u4={cell4_b3u4} b3u5={cell4_b3u5}
+ b3u6={cell4_b3u6} b3u7={cell4_b3u7} b4u0={cell4_b4u0} b4u1={cell4_b4u1} b4u2={cell4_b4u2} b4u3={cell4_b4u3} b4u4={cell4_b4u4} b4u5={cell4_b4u5} b4u6={cell4_b4u6} b4u7={cell4_b4u7}
+ b4u8={cell4_b4u8} b4u9={cell4_b4u9} b4u10={cell4_b4u10} b4u11={cell4_b4u11} b4u12={cell4_b4u12} b4u13={cell4_b4u13} b4u14={cell4_b4u14} b4u15={cell4_b4u15}
Cw_o1p o1p vss {1f*wire}
Cw_o1n o1n vss {1f*wire}
Cw_o2p o2p vss {1f*wire}
Cw_o2n o2n vss {1f*wire}
Cw_o3p o3p vss {1f*wire}
Cw_o3n o3n vss {1f*wire}
Cw_outp outp vss {1f*wire}
Cw_outn outn vss {1f*wire}

* replica half cell at quarter size sets the load gate
Nrep_ld1 vbp vbp vdd vdd pmos_lvt l=160n nfin=48
Nrep_ld2 vbp vbp vdd vdd pmos_lvt l=160n nfin=48
Nrep_in vbp vdd rtail vss nmos_lvt l=20n nfin=48
Xdac_rep rtail ivco vt b0 b1 b2 b3 b4 vss vco_dac_replica
Cw_vbp vbp vss {0.15f*wire}
Cw_rtail rtail vss {0.15f*wire}

* control voltage to current, degenerated by the loop filter's resistor type
* The follower runs at a fixed current set by Rvi_bias, so x tracks vctrl one Vgs lower.
Nvi_in y vctrl x vss nmos_lvt l=20n nfin=64
Rvi_bias vdd y {600k*rscale}
Nvi_fb x y vdd vdd pmos_lvt l=40n nfin=24
Rvi x vss {84k*rscale}
Nvi_out vt y vdd vdd pmos_lvt l=40n nfin=24
Nvi_dio vt vt vss vss nmos_lvt l=40n nfin=24
Cw_x x vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
Cw_vt vt vss {0.15f*wire}
.ends vco_mm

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
Xbias iref 0 0 icp ivco ibuf idtc vpre vdd 0 bias
Vcp_load vdd icp 0.3
Vdtc_load vdd idtc 0.3

* ring
Xvco vctrl b0 b1 b2 b3 b4 ivco outp outn vdd 0 vco_mm
Cw_ivco ivco 0 {0.6f*wire}
Cw_vctrl vctrl 0 {0.6f*wire}

* two buffers as the ring's load
Xbuf_mmd outp outn ibuf clk_mmd vdd 0 cml2cmos
Xbuf_pre outp outn ibuf clk_pre vdd 0 cml2cmos
Cmmd_pin clk_mmd 0 2f
Cpre_in clk_pre 0 1f
Cw_outp outp 0 {0.6f*wire}
Cw_outn outn 0 {0.6f*wire}
Cw_ibuf ibuf 0 {0.6f*wire}
Cw_clk_mmd clk_mmd 0 {0.6f*wire}
Cw_clk_pre clk_pre 0 {0.6f*wire}

.ic v(outp)={vdd} v(outn)={vdd-0.3}
.options method=trap
.save v(outp) v(outn) v(vdd) i(vdd)

.control
let freq = vector(4)
let early = vector(4)
let fails = 0

* run band 15 and band 16 at both ends of the window
let point = 0
while point < 4
  let upper = floor(point/2)
  let bitlow = 0.7*(1 - upper)
  let bithigh = 0.7*upper
  alter vb0 dc = bitlow
  alter vb1 dc = bitlow
  alter vb2 dc = bitlow
  alter vb3 dc = bitlow
  alter vb4 dc = bithigh
  let band = 15 + upper
  let vc = 0.2 + 0.25*(point - 2*upper)
  alter vctrl dc = vc

  * Count cycles 10 to 18 only, because the kicked ring still runs about 2 % fast over its first 2 ns.
  tran 2p 5n 0 2p
  let ta = -1
  let tm = -1
  let tb = -1
  meas tran ta when v(outp)=v(outn) rise=10
  meas tran tm when v(outp)=v(outn) rise=14
  meas tran tb when v(outp)=v(outn) rise=18
  let f = 0
  let fe = 0
  if ta > 0
    if tb > tm
      let f = 8/(tb - ta)/1e9
      let fe = 4/(tm - ta)/1e9
    end
  end
  if f = 0
    let fails = fails + 1
  end
  let freq[point] = f
  let early[point] = fe
  echo band $&band vctrl $&vc f_GHz $&f first_half_GHz $&fe
  rusage time
  destroy
  let point = point + 1
end

* figures
let f15_low_ghz = freq[0]
let f15_high_ghz = freq[1]
let f16_low_ghz = freq[2]
let f16_high_ghz = freq[3]
let span15 = freq[1] - freq[0]
let span16 = freq[3] - freq[2]
let spanmin = span15
if span16 < span15
  let spanmin = span16
end
let step_ghz = freq[2] - freq[0]
let overlap = (freq[1] - freq[2])/spanmin
let failed_measures = fails
print f15_low_ghz
print f15_high_ghz
print f16_low_ghz
print f16_high_ghz
print step_ghz
print overlap
print failed_measures
echo vco dac mismatch done
.endc
.end
