* Divide-by-8 prescaler testbench

.options method=trap

* supplies, the 4.8 GHz prescaler on its own for power
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* input driver, as the buffer's output stage, with the output pin load
.subckt drv in out vdd vss
Rs in n1 {200*rscale}
Np1 n2 n1 vdd vdd pmos_lvt l=20n nfin=2
Nn1 n2 n1 vss vss nmos_lvt l=20n nfin=2
Np2 out n2 vdd vdd pmos_lvt l=20n nfin=8
Nn2 out n2 vss vss nmos_lvt l=20n nfin=8
Cw_n2 n2 vss {0.15f*wire}
Cw_out out vss {0.6f*wire}
Cpin out vss {2f*cscale}
.ends drv

* monitor counter clock input
.subckt cntload in vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=4
Nn out in vss vss nmos_lvt l=20n nfin=4
Cw_in in vss {0.6f*wire}
.ends cntload

* band 0 at ss, 4.8 GHz, band 31 at tt plus 10 %, band 31 at ff plus 10 %
Vsa sa 0 pulse(0 {vdd} 0 15p 15p {0.5/1.3e+09-15p} {1/1.3e+09})
Vsb sb 0 pulse(0 {vdd} 0 15p 15p {0.5/4.8e+09-15p} {1/4.8e+09})
Vsc sc 0 pulse(0 {vdd} 0 15p 15p {0.5/7.04e+09-15p} {1/7.04e+09})
Vsd sd 0 pulse(0 {vdd} 0 15p 15p {0.5/9.7e+09-15p} {1/9.7e+09})
Xda sa ina vdd 0 drv
Xpa ina outa vdd 0 prescaler
Xla outa vdd 0 cntload
Xdb sb inb vdd 0 drv
Xpb inb outb vddb 0 prescaler
Xlb outb vdd 0 cntload
Xdc sc inc vdd 0 drv
Xpc inc outc vdd 0 prescaler
Xlc outc vdd 0 cntload
Xdd sd ind vdd 0 drv
Xpd ind outd vdd 0 prescaler
Xld outd vdd 0 cntload

.tran 1p 30n 0 1p uic

.control
run

* Compare output cycles over a fixed window with input cycles over 8.
* A count error of 0 means no cycle missed or added.
meas tran taa when v(outa)=0.35 rise=2 > /dev/null
meas tran tba when v(outa)=0.35 rise=6 > /dev/null
let err = 4 - floor((tba - taa) * 1.3e+09 + 0.5) / 8
echo "count_error_1p3ghz = $&err"
meas tran tab when v(outb)=0.35 rise=2 > /dev/null
meas tran tbb when v(outb)=0.35 rise=18 > /dev/null
let err = 16 - floor((tbb - tab) * 4.8e+09 + 0.5) / 8
echo "count_error_4p8ghz = $&err"
meas tran tac when v(outc)=0.35 rise=2 > /dev/null
meas tran tbc when v(outc)=0.35 rise=18 > /dev/null
let err = 16 - floor((tbc - tac) * 7.04e+09 + 0.5) / 8
echo "count_error_7p04ghz = $&err"
meas tran tad when v(outd)=0.35 rise=2 > /dev/null
meas tran tbd when v(outd)=0.35 rise=18 > /dev/null
let err = 16 - floor((tbd - tad) * 9.7e+09 + 0.5) / 8
echo "count_error_9p7ghz = $&err"

* supply of the 4.8 GHz prescaler
meas tran ip avg i(Vddb) from=5n to=30n > /dev/null
meas tran vp avg v(vddb) from=5n to=30n > /dev/null
let pw = -ip * vp * 1e3
echo "power_4p8ghz_mw = $&pw"
.endc
.end
