* Bias outputs and preset levels

* supply and reference current
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Rref iref 0 1meg

* preset select through the logic's source impedance
Vpre0 pre0_src 0 0
Vpre1 pre1_src 0 dc 0 pwl(0 0 10n 0 10.02n {vdd})
Rpre0 pre0_src pre0 300
Rpre1 pre1_src pre1 300

Xbias iref pre0 pre1 0 icp ivco ibuf idtc vpre vdd 0 bias

* pump and DTC diode loads
Vicp_meas vdd icp_ld 0
Nicp_ld icp icp icp_ld vdd pmos_lvt l=40n nfin=4
Vidtc_meas vdd idtc_ld 0
Nidtc_ld idtc idtc idtc_ld vdd pmos_lvt l=40n nfin=4

* two buffer tails, each twice the reference device
Vbuf1_meas vdd buf1 0.35
Nbuf1 buf1 ibuf 0 0 nmos_lvt l=40n nfin=8
Vbuf2_meas vdd buf2 0.35
Nbuf2 buf2 ibuf 0 0 nmos_lvt l=40n nfin=8

* one ring tail unit
Nunit unit_d ivco 0 0 nmos_lvt l=40n nfin=16
Vunit_d unit_d 0 0.3

* second bias copy powered up by a ramp for the start-up time
Vdd_start vdd_start 0 pwl(0 0 100n {vdd})
Iref_start 0 iref_start pwl(0 0 100n 10u)
Rref_start iref_start 0 1meg
Xbias_start iref_start 0 0 0 icp_start ivco_start ibuf_start idtc_start vpre_start vdd_start 0 bias
Vcp_start vdd_start icp_start 0.3
Vdtc_start vdd_start idtc_start 0.3
Nunit_start unit_start ivco_start 0 0 nmos_lvt l=40n nfin=16
Vunit_start unit_start 0 0.3

* loop filter stood in by its capacitors behind the preset switch
Rsw vpre vlf 500
Clf vlf 0 {10.7p*cscale}

Cw_icp icp 0 {0.6f*wire}
Cw_idtc idtc 0 {0.6f*wire}
Cw_ibuf ibuf 0 {0.6f*wire}
Cw_ivco ivco 0 {0.6f*wire}
Cw_vpre vpre 0 {0.6f*wire}

.options method=trap

.control
* static outputs for each preset code
op
let icp_ua = i(vicp_meas)*1e6
let idtc_ua = i(vidtc_meas)*1e6
let ibuf_ua = i(vbuf1_meas)*1e6/2
let ivco_unit_ua = -i(vunit_d)*1e6
let bias_power_uw = -i(vdd)*vdd*1e6
let vpre_00_v = v(vpre)
print icp_ua
print idtc_ua
print ibuf_ua
print ivco_unit_ua
print bias_power_uw
print vpre_00_v
alter vpre0 dc = 0.7
op
let vpre_01_v = v(vpre)
print vpre_01_v
alter vpre1 dc = 0.7
op
let vpre_11_v = v(vpre)
print vpre_11_v
alter vpre0 dc = 0
op
let vpre_10_v = v(vpre)
print vpre_10_v
alter vpre1 dc = 0

* preset step 0.20 V to 0.45 V and start-up of the ramped copy
tran 2n 40u 0 2n
meas tran vend find v(vlf) at=2u
let vtol = vend - 0.001
meas tran tset when v(vlf)=vtol rise=1
let vpre_settle_ns = (tset - 10n)*1e9
meas tran iunit_end find i(vunit_start) at=40u
let i99 = 0.99*iunit_end
meas tran t99 when i(vunit_start)=i99 cross=1
let ivco_startup_us = t99*1e6
print vpre_settle_ns
print ivco_startup_us
rusage time
echo bias bench done
.endc
.end
