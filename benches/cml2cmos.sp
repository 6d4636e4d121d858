* CML to CMOS buffer testbench

.options method=trap

* supplies, the 4.8 GHz pair of buffers on its own for power
Vdd vdd 0 {vdd}
Vdd48 vdd48 0 {vdd}

* bias line, as the bias block's reference diode
Iref vdd ibuf 25u
Rref vdd ibuf {1meg*rscale}
Nref ibuf ibuf 0 0 nmos_lvt l=40n nfin=4
Cw_ibuf ibuf 0 {0.6f*wire}

* Ring outputs: top near vdd, 0.35 V swing per side, behind 300 ohm.
* Buffer one drives the divider clock input, buffer two the prescaler and the pin.
.subckt tb ibuf vbuf vdd vss inp inn o1 o2 f=4.8g
Vp sp vss sin({vdd-0.175} 0.175 {f} 0 0 0)
Vn sn vss sin({vdd-0.175} 0.175 {f} 0 0 180)
Rp sp inp {300*rscale}
Rn sn inn {300*rscale}
Cw_inp inp vss {1f*wire}
Cw_inn inn vss {1f*wire}
X1 inp inn ibuf o1 vbuf vss cml2cmos
X2 inp inn ibuf o2 vbuf vss cml2cmos
* divider clock input: three flops and an inverter, 24 fins
Nlp ld o1 vdd vdd pmos_lvt l=20n nfin=12
Nln ld o1 vss vss nmos_lvt l=20n nfin=12
Cw_o1 o1 vss {0.6f*wire}
Xpre o2 pout vdd vss prescaler
Cpin o2 vss {2f*cscale}
Cw_o2 o2 vss {0.6f*wire}
Cw_pout pout vss {0.6f*wire}
.ends tb

Xa ibuf vdd48 vdd 0 ina inb oa1 oa2 tb f=4.8g
Xb ibuf vdd vdd 0 inc ind ob1 ob2 tb f=6.4g
Xc ibuf vdd vdd 0 ine inf oc1 oc2 tb f=9.7g

.tran 1p 8n 0 1p uic

.control
run

* duty cycle and input-to-output delay of each buffer

meas tran r1a1 when v(oa1)=0.35 rise=1 td=5n > /dev/null
meas tran f1a1 when v(oa1)=0.35 fall=1 td=$&r1a1 > /dev/null
meas tran r2a1 when v(oa1)=0.35 rise=1 td=$&f1a1 > /dev/null
let duty = (f1a1 - r1a1) / (r2a1 - r1a1) * 100
echo "duty_4p8ghz_buffer1_pct = $&duty"
meas tran tia1 when v(ina)=v(inb) rise=1 td=5n > /dev/null
meas tran toa1 when v(oa1)=0.35 rise=1 td=$&tia1 > /dev/null
let dly = (toa1 - tia1) * 1e12
echo "delay_4p8ghz_buffer1_ps = $&dly"
meas tran hia1 max v(oa1) from=5n to=8n > /dev/null
meas tran loa1 min v(oa1) from=5n to=8n > /dev/null
let swing = hia1 - loa1
echo "swing_4p8ghz_buffer1_v = $&swing"

meas tran r1a2 when v(oa2)=0.35 rise=1 td=5n > /dev/null
meas tran f1a2 when v(oa2)=0.35 fall=1 td=$&r1a2 > /dev/null
meas tran r2a2 when v(oa2)=0.35 rise=1 td=$&f1a2 > /dev/null
let duty = (f1a2 - r1a2) / (r2a2 - r1a2) * 100
echo "duty_4p8ghz_buffer2_pct = $&duty"
meas tran tia2 when v(ina)=v(inb) rise=1 td=5n > /dev/null
meas tran toa2 when v(oa2)=0.35 rise=1 td=$&tia2 > /dev/null
let dly = (toa2 - tia2) * 1e12
echo "delay_4p8ghz_buffer2_ps = $&dly"
meas tran hia2 max v(oa2) from=5n to=8n > /dev/null
meas tran loa2 min v(oa2) from=5n to=8n > /dev/null
let swing = hia2 - loa2
echo "swing_4p8ghz_buffer2_v = $&swing"

meas tran r1b1 when v(ob1)=0.35 rise=1 td=5n > /dev/null
meas tran f1b1 when v(ob1)=0.35 fall=1 td=$&r1b1 > /dev/null
meas tran r2b1 when v(ob1)=0.35 rise=1 td=$&f1b1 > /dev/null
let duty = (f1b1 - r1b1) / (r2b1 - r1b1) * 100
echo "duty_6p4ghz_buffer1_pct = $&duty"
meas tran tib1 when v(inc)=v(ind) rise=1 td=5n > /dev/null
meas tran tob1 when v(ob1)=0.35 rise=1 td=$&tib1 > /dev/null
let dly = (tob1 - tib1) * 1e12
echo "delay_6p4ghz_buffer1_ps = $&dly"
meas tran hib1 max v(ob1) from=5n to=8n > /dev/null
meas tran lob1 min v(ob1) from=5n to=8n > /dev/null
let swing = hib1 - lob1
echo "swing_6p4ghz_buffer1_v = $&swing"

meas tran r1b2 when v(ob2)=0.35 rise=1 td=5n > /dev/null
meas tran f1b2 when v(ob2)=0.35 fall=1 td=$&r1b2 > /dev/null
meas tran r2b2 when v(ob2)=0.35 rise=1 td=$&f1b2 > /dev/null
let duty = (f1b2 - r1b2) / (r2b2 - r1b2) * 100
echo "duty_6p4ghz_buffer2_pct = $&duty"
meas tran tib2 when v(inc)=v(ind) rise=1 td=5n > /dev/null
meas tran tob2 when v(ob2)=0.35 rise=1 td=$&tib2 > /dev/null
let dly = (tob2 - tib2) * 1e12
echo "delay_6p4ghz_buffer2_ps = $&dly"
meas tran hib2 max v(ob2) from=5n to=8n > /dev/null
meas tran lob2 min v(ob2) from=5n to=8n > /dev/null
let swing = hib2 - lob2
echo "swing_6p4ghz_buffer2_v = $&swing"

meas tran r1c1 when v(oc1)=0.35 rise=1 td=5n > /dev/null
meas tran f1c1 when v(oc1)=0.35 fall=1 td=$&r1c1 > /dev/null
meas tran r2c1 when v(oc1)=0.35 rise=1 td=$&f1c1 > /dev/null
let duty = (f1c1 - r1c1) / (r2c1 - r1c1) * 100
echo "duty_9p7ghz_buffer1_pct = $&duty"
meas tran tic1 when v(ine)=v(inf) rise=1 td=5n > /dev/null
meas tran toc1 when v(oc1)=0.35 rise=1 td=$&tic1 > /dev/null
let dly = (toc1 - tic1) * 1e12
echo "delay_9p7ghz_buffer1_ps = $&dly"
meas tran hic1 max v(oc1) from=5n to=8n > /dev/null
meas tran loc1 min v(oc1) from=5n to=8n > /dev/null
let swing = hic1 - loc1
echo "swing_9p7ghz_buffer1_v = $&swing"

meas tran r1c2 when v(oc2)=0.35 rise=1 td=5n > /dev/null
meas tran f1c2 when v(oc2)=0.35 fall=1 td=$&r1c2 > /dev/null
meas tran r2c2 when v(oc2)=0.35 rise=1 td=$&f1c2 > /dev/null
let duty = (f1c2 - r1c2) / (r2c2 - r1c2) * 100
echo "duty_9p7ghz_buffer2_pct = $&duty"
meas tran tic2 when v(ine)=v(inf) rise=1 td=5n > /dev/null
meas tran toc2 when v(oc2)=0.35 rise=1 td=$&tic2 > /dev/null
let dly = (toc2 - tic2) * 1e12
echo "delay_9p7ghz_buffer2_ps = $&dly"
meas tran hic2 max v(oc2) from=5n to=8n > /dev/null
meas tran loc2 min v(oc2) from=5n to=8n > /dev/null
let swing = hic2 - loc2
echo "swing_9p7ghz_buffer2_v = $&swing"

* both buffers at 4.8 GHz
meas tran ib avg i(Vdd48) from=4n to=8n > /dev/null
meas tran vb avg v(vdd48) from=4n to=8n > /dev/null
let pw = -ib * vb * 1e3
echo "power_two_buffers_4p8ghz_mw = $&pw"
.endc
.end
