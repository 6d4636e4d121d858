* Multi-modulus divider testbench

.options method=trap

* supplies, instance a on its own for power
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* clock driver, as the buffer's output stage
.subckt ckdrv in out vdd vss
Rs in n1 {200*rscale}
Np1 n2 n1 vdd vdd pmos_lvt l=20n nfin=2
Nn1 n2 n1 vss vss nmos_lvt l=20n nfin=2
Np2 out n2 vdd vdd pmos_lvt l=20n nfin=6
Nn2 out n2 vss vss nmos_lvt l=20n nfin=4
Cw_n2 n2 vss {0.15f*wire}
Cw_out out vss {0.6f*wire}
.ends ckdrv

* program bit driver, as the logic's inverter pair
.subckt pdrv in out vdd vss
Rs in n1 {300*rscale}
Np1 n2 n1 vdd vdd pmos_lvt l=20n nfin=2
Nn1 n2 n1 vss vss nmos_lvt l=20n nfin=2
Np2 out n2 vdd vdd pmos_lvt l=20n nfin=2
Nn2 out n2 vss vss nmos_lvt l=20n nfin=2
Cw_n2 n2 vss {0.15f*wire}
Cw_out out vss {0.6f*wire}
.ends pdrv

* divider load: six gate inputs
.subckt divload in vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=12
Nn out in vss vss nmos_lvt l=20n nfin=12
Cw_in in vss {0.6f*wire}
.ends divload

* clocks with 20 ps edges
Vc48 c48 0 pulse(0 {vdd} 0 20p 20p {0.5/4.8g-20p} {1/4.8g})
Vc24 c24 0 pulse(0 {vdd} 0 20p 20p {0.5/2.4g-20p} {1/2.4g})
Xcka c48 clka vdd 0 ckdrv
Xckb c48 clkb vdd 0 ckdrv
Xckc c24 clkc vdd 0 ckdrv
Xckd c24 clkd vdd 0 ckdrv
Xcke c48 clke vdd 0 ckdrv
Xckf c48 clkf vdd 0 ckdrv

* dividers under test
Xa clka p0a p1a p2a p3a p4a diva vdda 0 mmd
Xb clkb p0b p1b p2b p3b p4b divb vdd 0 mmd
Xc clkc p0c p1c p2c p3c p4c divc vdd 0 mmd
Xd clkd p0d p1d p2d p3d p4d divd vdd 0 mmd
Xe clke p0e p1e p2e p3e p4e dive vdd 0 mmd
Xf clkf p0f p1f p2f p3f p4f divf vdd 0 mmd
Xla diva vdd 0 divload
Xlb divb vdd 0 divload
Xlc divc vdd 0 divload
Xld divd vdd 0 divload
Xle dive vdd 0 divload
Xlf divf vdd 0 divload

* sample each div, pattern counters on its rising edge
Aadc [diva divb divc divd] [da db dc dd] adc1
.model adc1 adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12)

* 19 19 19 19 20: one-hot ring of five, bit x high in the 20 cycle.
* Flop delays put the program bits about 130 ps (a) and 380 ps (b) after div.
Ara1 ra5 da NULL NULL ra1 NULL ffa1
Ara2 ra1 da NULL NULL ra2 NULL ffa0
Ara3 ra2 da NULL NULL ra3 NULL ffa0
Ara4 ra3 da NULL NULL ra4 NULL ffa0
Ara5 ra4 da NULL NULL ra5 xa ffa0
Arb1 rb5 db NULL NULL rb1 NULL ffb1
Arb2 rb1 db NULL NULL rb2 NULL ffb0
Arb3 rb2 db NULL NULL rb3 NULL ffb0
Arb4 rb3 db NULL NULL rb4 NULL ffb0
Arb5 rb4 db NULL NULL rb5 xb ffb0
.model ffa1 d_dff(clk_delay=110p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model ffa0 d_dff(clk_delay=110p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model ffb1 d_dff(clk_delay=360p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model ffb0 d_dff(clk_delay=360p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* 9 10: toggle, bit y high in the 10 cycle
Arc1 rc2 dc NULL NULL rc1 NULL ffa1
Arc2 rc1 dc NULL NULL rc2 yc ffa0
Ard1 rd2 dd NULL NULL rd1 NULL ffb1
Ard2 rd1 dd NULL NULL rd2 yd ffb0

Adac [ra5 xa rb5 xb rc2 yc rd2 yd] [ua uxa ub uxb uc uyc ud uyd] dac1
.model dac1 dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=15p t_fall=15p)

* program bits: a and b run 10011 / 10100, c and d 01001 / 01010
Xp0a uxa p0a vdd 0 pdrv
Xp1a uxa p1a vdd 0 pdrv
Xp2a ua p2a vdd 0 pdrv
Vp3a p3a 0 0
Vp4a p4a 0 {vdd}
Xp0b uxb p0b vdd 0 pdrv
Xp1b uxb p1b vdd 0 pdrv
Xp2b ub p2b vdd 0 pdrv
Vp3b p3b 0 0
Vp4b p4b 0 {vdd}
Xp0c uyc p0c vdd 0 pdrv
Xp1c uc p1c vdd 0 pdrv
Vp2c p2c 0 0
Vp3c p3c 0 {vdd}
Vp4c p4c 0 0
Xp0d uyd p0d vdd 0 pdrv
Xp1d ud p1d vdd 0 pdrv
Vp2d p2d 0 0
Vp3d p3d 0 {vdd}
Vp4d p4d 0 0

* fixed ratios 8 (e) and 31 (f)
Vp0e p0e 0 0
Vp1e p1e 0 0
Vp2e p2e 0 0
Vp3e p3e 0 {vdd}
Vp4e p4e 0 0
Vp0f p0f 0 {vdd}
Vp1f p1f 0 {vdd}
Vp2f p2f 0 {vdd}
Vp3f p3f 0 {vdd}
Vp4f p4f 0 {vdd}

.tran 2p 40n 0 2p uic

.control
run

* Count each cycle and compare with the bit loaded after the edge before.
* A bit loaded after edge k sets the cycle from edge k+1 to k+2.

* divider a, ratio 19 and 20
meas tran ea1 when v(diva)=0.35 rise=1 > /dev/null
let ts = ea1 + 0.9e-9
meas tran va1 find v(p2a) at=$&ts > /dev/null
meas tran ea2 when v(diva)=0.35 rise=2 > /dev/null
let ts = ea2 + 0.9e-9
meas tran va2 find v(p2a) at=$&ts > /dev/null
meas tran ea3 when v(diva)=0.35 rise=3 > /dev/null
let ts = ea3 + 0.9e-9
meas tran va3 find v(p2a) at=$&ts > /dev/null
meas tran ea4 when v(diva)=0.35 rise=4 > /dev/null
let ts = ea4 + 0.9e-9
meas tran va4 find v(p2a) at=$&ts > /dev/null
meas tran ea5 when v(diva)=0.35 rise=5 > /dev/null
let ts = ea5 + 0.9e-9
meas tran va5 find v(p2a) at=$&ts > /dev/null
meas tran ea6 when v(diva)=0.35 rise=6 > /dev/null
let ts = ea6 + 0.9e-9
meas tran va6 find v(p2a) at=$&ts > /dev/null
meas tran ea7 when v(diva)=0.35 rise=7 > /dev/null
let ts = ea7 + 0.9e-9
meas tran va7 find v(p2a) at=$&ts > /dev/null
meas tran ea8 when v(diva)=0.35 rise=8 > /dev/null
let ts = ea8 + 0.9e-9
meas tran va8 find v(p2a) at=$&ts > /dev/null
meas tran ea9 when v(diva)=0.35 rise=9 > /dev/null
let ts = ea9 + 0.9e-9
meas tran va9 find v(p2a) at=$&ts > /dev/null
meas tran ea10 when v(diva)=0.35 rise=10 > /dev/null
let ts = ea10 + 0.9e-9
meas tran va10 find v(p2a) at=$&ts > /dev/null
let lat0 = 0
let lat1 = 0
let r = floor((ea4 - ea3) * 4.8e+09 + 0.5)
echo "ratio_19_20_150ps_3 = $&r"
let lat0 = lat0 + ((r - 19) ne (va3 gt 0.35))
let lat1 = lat1 + ((r - 19) ne (va2 gt 0.35))
let r = floor((ea5 - ea4) * 4.8e+09 + 0.5)
echo "ratio_19_20_150ps_4 = $&r"
let lat0 = lat0 + ((r - 19) ne (va4 gt 0.35))
let lat1 = lat1 + ((r - 19) ne (va3 gt 0.35))
let r = floor((ea6 - ea5) * 4.8e+09 + 0.5)
echo "ratio_19_20_150ps_5 = $&r"
let lat0 = lat0 + ((r - 19) ne (va5 gt 0.35))
let lat1 = lat1 + ((r - 19) ne (va4 gt 0.35))
let r = floor((ea7 - ea6) * 4.8e+09 + 0.5)
echo "ratio_19_20_150ps_6 = $&r"
let lat0 = lat0 + ((r - 19) ne (va6 gt 0.35))
let lat1 = lat1 + ((r - 19) ne (va5 gt 0.35))
let r = floor((ea8 - ea7) * 4.8e+09 + 0.5)
echo "ratio_19_20_150ps_7 = $&r"
let lat0 = lat0 + ((r - 19) ne (va7 gt 0.35))
let lat1 = lat1 + ((r - 19) ne (va6 gt 0.35))
let r = floor((ea9 - ea8) * 4.8e+09 + 0.5)
echo "ratio_19_20_150ps_8 = $&r"
let lat0 = lat0 + ((r - 19) ne (va8 gt 0.35))
let lat1 = lat1 + ((r - 19) ne (va7 gt 0.35))
let r = floor((ea10 - ea9) * 4.8e+09 + 0.5)
echo "ratio_19_20_150ps_9 = $&r"
let lat0 = lat0 + ((r - 19) ne (va9 gt 0.35))
let lat1 = lat1 + ((r - 19) ne (va8 gt 0.35))
echo "errors_same_cycle_19_20_150ps = $&lat0"
echo "errors_next_cycle_19_20_150ps = $&lat1"
meas tran tpa when v(p2a)=0.35 cross=1 td=$&ea5 > /dev/null
let pdel = (tpa - ea5) * 1e12
echo "p_delay_19_20_150ps_ps = $&pdel"

* divider b, ratio 19 and 20
meas tran eb1 when v(divb)=0.35 rise=1 > /dev/null
let ts = eb1 + 0.9e-9
meas tran vb1 find v(p2b) at=$&ts > /dev/null
meas tran eb2 when v(divb)=0.35 rise=2 > /dev/null
let ts = eb2 + 0.9e-9
meas tran vb2 find v(p2b) at=$&ts > /dev/null
meas tran eb3 when v(divb)=0.35 rise=3 > /dev/null
let ts = eb3 + 0.9e-9
meas tran vb3 find v(p2b) at=$&ts > /dev/null
meas tran eb4 when v(divb)=0.35 rise=4 > /dev/null
let ts = eb4 + 0.9e-9
meas tran vb4 find v(p2b) at=$&ts > /dev/null
meas tran eb5 when v(divb)=0.35 rise=5 > /dev/null
let ts = eb5 + 0.9e-9
meas tran vb5 find v(p2b) at=$&ts > /dev/null
meas tran eb6 when v(divb)=0.35 rise=6 > /dev/null
let ts = eb6 + 0.9e-9
meas tran vb6 find v(p2b) at=$&ts > /dev/null
meas tran eb7 when v(divb)=0.35 rise=7 > /dev/null
let ts = eb7 + 0.9e-9
meas tran vb7 find v(p2b) at=$&ts > /dev/null
meas tran eb8 when v(divb)=0.35 rise=8 > /dev/null
let ts = eb8 + 0.9e-9
meas tran vb8 find v(p2b) at=$&ts > /dev/null
meas tran eb9 when v(divb)=0.35 rise=9 > /dev/null
let ts = eb9 + 0.9e-9
meas tran vb9 find v(p2b) at=$&ts > /dev/null
meas tran eb10 when v(divb)=0.35 rise=10 > /dev/null
let ts = eb10 + 0.9e-9
meas tran vb10 find v(p2b) at=$&ts > /dev/null
let lat0 = 0
let lat1 = 0
let r = floor((eb4 - eb3) * 4.8e+09 + 0.5)
echo "ratio_19_20_400ps_3 = $&r"
let lat0 = lat0 + ((r - 19) ne (vb3 gt 0.35))
let lat1 = lat1 + ((r - 19) ne (vb2 gt 0.35))
let r = floor((eb5 - eb4) * 4.8e+09 + 0.5)
echo "ratio_19_20_400ps_4 = $&r"
let lat0 = lat0 + ((r - 19) ne (vb4 gt 0.35))
let lat1 = lat1 + ((r - 19) ne (vb3 gt 0.35))
let r = floor((eb6 - eb5) * 4.8e+09 + 0.5)
echo "ratio_19_20_400ps_5 = $&r"
let lat0 = lat0 + ((r - 19) ne (vb5 gt 0.35))
let lat1 = lat1 + ((r - 19) ne (vb4 gt 0.35))
let r = floor((eb7 - eb6) * 4.8e+09 + 0.5)
echo "ratio_19_20_400ps_6 = $&r"
let lat0 = lat0 + ((r - 19) ne (vb6 gt 0.35))
let lat1 = lat1 + ((r - 19) ne (vb5 gt 0.35))
let r = floor((eb8 - eb7) * 4.8e+09 + 0.5)
echo "ratio_19_20_400ps_7 = $&r"
let lat0 = lat0 + ((r - 19) ne (vb7 gt 0.35))
let lat1 = lat1 + ((r - 19) ne (vb6 gt 0.35))
let r = floor((eb9 - eb8) * 4.8e+09 + 0.5)
echo "ratio_19_20_400ps_8 = $&r"
let lat0 = lat0 + ((r - 19) ne (vb8 gt 0.35))
let lat1 = lat1 + ((r - 19) ne (vb7 gt 0.35))
let r = floor((eb10 - eb9) * 4.8e+09 + 0.5)
echo "ratio_19_20_400ps_9 = $&r"
let lat0 = lat0 + ((r - 19) ne (vb9 gt 0.35))
let lat1 = lat1 + ((r - 19) ne (vb8 gt 0.35))
echo "errors_same_cycle_19_20_400ps = $&lat0"
echo "errors_next_cycle_19_20_400ps = $&lat1"
meas tran tpb when v(p2b)=0.35 cross=1 td=$&eb5 > /dev/null
let pdel = (tpb - eb5) * 1e12
echo "p_delay_19_20_400ps_ps = $&pdel"

* divider c, ratio 9 and 10
meas tran ec1 when v(divc)=0.35 rise=1 > /dev/null
let ts = ec1 + 0.9e-9
meas tran vc1 find v(p1c) at=$&ts > /dev/null
meas tran ec2 when v(divc)=0.35 rise=2 > /dev/null
let ts = ec2 + 0.9e-9
meas tran vc2 find v(p1c) at=$&ts > /dev/null
meas tran ec3 when v(divc)=0.35 rise=3 > /dev/null
let ts = ec3 + 0.9e-9
meas tran vc3 find v(p1c) at=$&ts > /dev/null
meas tran ec4 when v(divc)=0.35 rise=4 > /dev/null
let ts = ec4 + 0.9e-9
meas tran vc4 find v(p1c) at=$&ts > /dev/null
meas tran ec5 when v(divc)=0.35 rise=5 > /dev/null
let ts = ec5 + 0.9e-9
meas tran vc5 find v(p1c) at=$&ts > /dev/null
meas tran ec6 when v(divc)=0.35 rise=6 > /dev/null
let ts = ec6 + 0.9e-9
meas tran vc6 find v(p1c) at=$&ts > /dev/null
meas tran ec7 when v(divc)=0.35 rise=7 > /dev/null
let ts = ec7 + 0.9e-9
meas tran vc7 find v(p1c) at=$&ts > /dev/null
meas tran ec8 when v(divc)=0.35 rise=8 > /dev/null
let ts = ec8 + 0.9e-9
meas tran vc8 find v(p1c) at=$&ts > /dev/null
meas tran ec9 when v(divc)=0.35 rise=9 > /dev/null
let ts = ec9 + 0.9e-9
meas tran vc9 find v(p1c) at=$&ts > /dev/null
meas tran ec10 when v(divc)=0.35 rise=10 > /dev/null
let ts = ec10 + 0.9e-9
meas tran vc10 find v(p1c) at=$&ts > /dev/null
let lat0 = 0
let lat1 = 0
let r = floor((ec4 - ec3) * 2.4e+09 + 0.5)
echo "ratio_9_10_150ps_3 = $&r"
let lat0 = lat0 + ((r - 9) ne (vc3 gt 0.35))
let lat1 = lat1 + ((r - 9) ne (vc2 gt 0.35))
let r = floor((ec5 - ec4) * 2.4e+09 + 0.5)
echo "ratio_9_10_150ps_4 = $&r"
let lat0 = lat0 + ((r - 9) ne (vc4 gt 0.35))
let lat1 = lat1 + ((r - 9) ne (vc3 gt 0.35))
let r = floor((ec6 - ec5) * 2.4e+09 + 0.5)
echo "ratio_9_10_150ps_5 = $&r"
let lat0 = lat0 + ((r - 9) ne (vc5 gt 0.35))
let lat1 = lat1 + ((r - 9) ne (vc4 gt 0.35))
let r = floor((ec7 - ec6) * 2.4e+09 + 0.5)
echo "ratio_9_10_150ps_6 = $&r"
let lat0 = lat0 + ((r - 9) ne (vc6 gt 0.35))
let lat1 = lat1 + ((r - 9) ne (vc5 gt 0.35))
let r = floor((ec8 - ec7) * 2.4e+09 + 0.5)
echo "ratio_9_10_150ps_7 = $&r"
let lat0 = lat0 + ((r - 9) ne (vc7 gt 0.35))
let lat1 = lat1 + ((r - 9) ne (vc6 gt 0.35))
let r = floor((ec9 - ec8) * 2.4e+09 + 0.5)
echo "ratio_9_10_150ps_8 = $&r"
let lat0 = lat0 + ((r - 9) ne (vc8 gt 0.35))
let lat1 = lat1 + ((r - 9) ne (vc7 gt 0.35))
let r = floor((ec10 - ec9) * 2.4e+09 + 0.5)
echo "ratio_9_10_150ps_9 = $&r"
let lat0 = lat0 + ((r - 9) ne (vc9 gt 0.35))
let lat1 = lat1 + ((r - 9) ne (vc8 gt 0.35))
echo "errors_same_cycle_9_10_150ps = $&lat0"
echo "errors_next_cycle_9_10_150ps = $&lat1"
meas tran tpc when v(p1c)=0.35 cross=1 td=$&ec5 > /dev/null
let pdel = (tpc - ec5) * 1e12
echo "p_delay_9_10_150ps_ps = $&pdel"

* divider d, ratio 9 and 10
meas tran ed1 when v(divd)=0.35 rise=1 > /dev/null
let ts = ed1 + 0.9e-9
meas tran vd1 find v(p1d) at=$&ts > /dev/null
meas tran ed2 when v(divd)=0.35 rise=2 > /dev/null
let ts = ed2 + 0.9e-9
meas tran vd2 find v(p1d) at=$&ts > /dev/null
meas tran ed3 when v(divd)=0.35 rise=3 > /dev/null
let ts = ed3 + 0.9e-9
meas tran vd3 find v(p1d) at=$&ts > /dev/null
meas tran ed4 when v(divd)=0.35 rise=4 > /dev/null
let ts = ed4 + 0.9e-9
meas tran vd4 find v(p1d) at=$&ts > /dev/null
meas tran ed5 when v(divd)=0.35 rise=5 > /dev/null
let ts = ed5 + 0.9e-9
meas tran vd5 find v(p1d) at=$&ts > /dev/null
meas tran ed6 when v(divd)=0.35 rise=6 > /dev/null
let ts = ed6 + 0.9e-9
meas tran vd6 find v(p1d) at=$&ts > /dev/null
meas tran ed7 when v(divd)=0.35 rise=7 > /dev/null
let ts = ed7 + 0.9e-9
meas tran vd7 find v(p1d) at=$&ts > /dev/null
meas tran ed8 when v(divd)=0.35 rise=8 > /dev/null
let ts = ed8 + 0.9e-9
meas tran vd8 find v(p1d) at=$&ts > /dev/null
meas tran ed9 when v(divd)=0.35 rise=9 > /dev/null
let ts = ed9 + 0.9e-9
meas tran vd9 find v(p1d) at=$&ts > /dev/null
meas tran ed10 when v(divd)=0.35 rise=10 > /dev/null
let ts = ed10 + 0.9e-9
meas tran vd10 find v(p1d) at=$&ts > /dev/null
let lat0 = 0
let lat1 = 0
let r = floor((ed4 - ed3) * 2.4e+09 + 0.5)
echo "ratio_9_10_400ps_3 = $&r"
let lat0 = lat0 + ((r - 9) ne (vd3 gt 0.35))
let lat1 = lat1 + ((r - 9) ne (vd2 gt 0.35))
let r = floor((ed5 - ed4) * 2.4e+09 + 0.5)
echo "ratio_9_10_400ps_4 = $&r"
let lat0 = lat0 + ((r - 9) ne (vd4 gt 0.35))
let lat1 = lat1 + ((r - 9) ne (vd3 gt 0.35))
let r = floor((ed6 - ed5) * 2.4e+09 + 0.5)
echo "ratio_9_10_400ps_5 = $&r"
let lat0 = lat0 + ((r - 9) ne (vd5 gt 0.35))
let lat1 = lat1 + ((r - 9) ne (vd4 gt 0.35))
let r = floor((ed7 - ed6) * 2.4e+09 + 0.5)
echo "ratio_9_10_400ps_6 = $&r"
let lat0 = lat0 + ((r - 9) ne (vd6 gt 0.35))
let lat1 = lat1 + ((r - 9) ne (vd5 gt 0.35))
let r = floor((ed8 - ed7) * 2.4e+09 + 0.5)
echo "ratio_9_10_400ps_7 = $&r"
let lat0 = lat0 + ((r - 9) ne (vd7 gt 0.35))
let lat1 = lat1 + ((r - 9) ne (vd6 gt 0.35))
let r = floor((ed9 - ed8) * 2.4e+09 + 0.5)
echo "ratio_9_10_400ps_8 = $&r"
let lat0 = lat0 + ((r - 9) ne (vd8 gt 0.35))
let lat1 = lat1 + ((r - 9) ne (vd7 gt 0.35))
let r = floor((ed10 - ed9) * 2.4e+09 + 0.5)
echo "ratio_9_10_400ps_9 = $&r"
let lat0 = lat0 + ((r - 9) ne (vd9 gt 0.35))
let lat1 = lat1 + ((r - 9) ne (vd8 gt 0.35))
echo "errors_same_cycle_9_10_400ps = $&lat0"
echo "errors_next_cycle_9_10_400ps = $&lat1"
meas tran tpd when v(p1d)=0.35 cross=1 td=$&ed5 > /dev/null
let pdel = (tpd - ed5) * 1e12
echo "p_delay_9_10_400ps_ps = $&pdel"

* fixed ratios 8 and 31
meas tran t1e when v(dive)=0.35 rise=2 > /dev/null
meas tran t2e when v(dive)=0.35 rise=4 > /dev/null
let r = floor((t2e - t1e) * 4.8e9 / 2 + 0.5)
echo "ratio_fixed_8 = $&r"
meas tran t1f when v(divf)=0.35 rise=2 > /dev/null
meas tran t2f when v(divf)=0.35 rise=4 > /dev/null
let r = floor((t2f - t1f) * 4.8e9 / 2 + 0.5)
echo "ratio_fixed_31 = $&r"

* clk to div, rising edges, divider a
meas tran tc when v(clka)=0.35 rise=1 td=10n > /dev/null
meas tran tdv when v(diva)=0.35 rise=1 td=10n > /dev/null
let per = 1 / 4.8e9
let dly = tdv - tc
let dly = (dly - floor(dly / per) * per) * 1e12
echo "clk_to_div_ps = $&dly"

* supply of divider a alone
meas tran ia avg i(Vdda) from=8n to=40n > /dev/null
meas tran va avg v(vdda) from=8n to=40n > /dev/null
let pw = -ia * va * 1e3
echo "power_mw = $&pw"
.endc
.end
