* Bias and preset levels

.subckt bias iref pre0 pre1 fast icp ivco ibuf idtc vpre vdd vss

* reference diode and 10 uA sinks
Nref iref iref vss vss nmos_lvt l=40n nfin=4
Ncp icp iref vss vss nmos_lvt l=40n nfin=4
Ndtc idtc iref vss vss nmos_lvt l=40n nfin=4

* buffer tail line, 25 uA in the reference device
Nbuf_sink pbuf iref vss vss nmos_lvt l=40n nfin=10 $ 2.5 times the reference
Nbuf_pd pbuf pbuf vdd vdd pmos_lvt l=40n nfin=8
Nbuf_pm nbuf pbuf vdd vdd pmos_lvt l=40n nfin=8
Nbuf_dio nbuf nbuf vss vss nmos_lvt l=40n nfin=4 $ reference device for the buffer tails
Rbuf nbuf ibuf {20k*rscale}
Cbuf ibuf vss {2p*cscale}
Cw_pbuf pbuf vss {0.15f*wire}
Cw_nbuf nbuf vss {0.15f*wire}

* ring unit current as V/R
* Two followers one Vgs below va and vb; their difference (va - vb)/R cancels the Vgs and its temperature drift.
Rdiv_top vdd va {25k*rscale}
Rdiv_mid va vb {20k*rscale}
Rdiv_bot vb vss {25k*rscale}
Nunit_ain ay va ax vss nmos_lvt l=20n nfin=64
Runit_abias vdd ay {600k*rscale}
Nunit_afb ax ay vdd vdd pmos_lvt l=40n nfin=24
Runit_a ax vss {34.2k*rscale}
Nunit_aout ud ay vdd vdd pmos_lvt l=40n nfin=24
Nunit_bin by vb bx vss nmos_lvt l=20n nfin=64
Runit_bbias vdd by {600k*rscale}
Nunit_bfb bx by vdd vdd pmos_lvt l=40n nfin=24
Runit_b bx vss {34.2k*rscale}
Nunit_bout bd by vdd vdd pmos_lvt l=40n nfin=24
Nunit_bdio bd bd vss vss nmos_lvt l=40n nfin=8
Nunit_bsink ud bd vss vss nmos_lvt l=40n nfin=8
* Diode of four quarter units, so a 16-fin ring unit carries the whole (va - vb)/R.
Nunit_d1 ud ud vss vss nmos_lvt l=40n nfin=4
Nunit_d2 ud ud vss vss nmos_lvt l=40n nfin=4
Nunit_d3 ud ud vss vss nmos_lvt l=40n nfin=4
Nunit_d4 ud ud vss vss nmos_lvt l=40n nfin=4
* Filter the ring's mirror gate by its noise, not its corner: the resistor's share of the jitter goes as
* 1/(C sqrt(R)), and 56 pF on 1 Mohm keeps C sqrt(R / 1 Mohm) at 40 pF with ff's passives, where tt's
* 40 pF gave the mirror gate's part 0.75 ps. The corner then lies near
* 3 kHz, so the bypass gate below shorts the resistor while fast is high and the filter charges in well
* under 1 us.
Rvco_filt ud ivco {1meg*rscale}
Cvco_filt ivco vss {56p*cscale}

* filter bypass while fast is high
Nfast_p fastb fast vdd vdd pmos_lvt l=20n nfin=2
Nfast_n fastb fast vss vss nmos_lvt l=20n nfin=2
Nbypass_n ud fast ivco vss nmos_lvt l=20n nfin=4
Nbypass_p ud fastb ivco vdd pmos_lvt l=20n nfin=4
Cw_fastb fastb vss {0.15f*wire}
Cw_va va vss {0.15f*wire}
Cw_vb vb vss {0.15f*wire}
Cw_ax ax vss {0.15f*wire}
Cw_ay ay vss {0.15f*wire}
Cw_bx bx vss {0.15f*wire}
Cw_by by vss {0.15f*wire}
Cw_bd bd vss {0.15f*wire}
Cw_ud ud vss {0.15f*wire}

* preset ladder, 0.20 0.325 0.45 V at 0.7 V
* The ladder is kept near 11 kohm, so vpre settles the loop filter's 10.7 pF within 0.4 us.
Rlad1 vss l20 {3.2k*rscale}
Rlad2 l20 l325 {2k*rscale}
Rlad3 l325 l45 {2k*rscale}
Rlad4 l45 vdd {4k*rscale}
Cw_l20 l20 vss {0.15f*wire}
Cw_l325 l325 vss {0.15f*wire}
Cw_l45 l45 vss {0.15f*wire}

* level select decode
Npre0_p pre0b pre0 vdd vdd pmos_lvt l=20n nfin=2
Npre0_n pre0b pre0 vss vss nmos_lvt l=20n nfin=2
Npre1_p pre1b pre1 vdd vdd pmos_lvt l=20n nfin=2
Npre1_n pre1b pre1 vss vss nmos_lvt l=20n nfin=2
Nsel20_p1 s20m pre1 vdd vdd pmos_lvt l=20n nfin=4
Nsel20_p2 s20 pre0 s20m vdd pmos_lvt l=20n nfin=4
Nsel20_n1 s20 pre1 vss vss nmos_lvt l=20n nfin=2
Nsel20_n2 s20 pre0 vss vss nmos_lvt l=20n nfin=2
Nsel325_p1 s325m pre1 vdd vdd pmos_lvt l=20n nfin=4
Nsel325_p2 s325 pre0b s325m vdd pmos_lvt l=20n nfin=4
Nsel325_n1 s325 pre1 vss vss nmos_lvt l=20n nfin=2
Nsel325_n2 s325 pre0b vss vss nmos_lvt l=20n nfin=2
Ns20b_p s20b s20 vdd vdd pmos_lvt l=20n nfin=2
Ns20b_n s20b s20 vss vss nmos_lvt l=20n nfin=2
Ns325b_p s325b s325 vdd vdd pmos_lvt l=20n nfin=2
Ns325b_n s325b s325 vss vss nmos_lvt l=20n nfin=2
Cw_pre0b pre0b vss {0.15f*wire}
Cw_pre1b pre1b vss {0.15f*wire}
Cw_s20m s20m vss {0.15f*wire}
Cw_s20 s20 vss {0.15f*wire}
Cw_s325m s325m vss {0.15f*wire}
Cw_s325 s325 vss {0.15f*wire}
Cw_s20b s20b vss {0.15f*wire}
Cw_s325b s325b vss {0.15f*wire}

* transmission gates to vpre
Ntg20_n vpre s20 l20 vss nmos_lvt l=20n nfin=8
Ntg20_p vpre s20b l20 vdd pmos_lvt l=20n nfin=8
Ntg325_n vpre s325 l325 vss nmos_lvt l=20n nfin=8
Ntg325_p vpre s325b l325 vdd pmos_lvt l=20n nfin=8
Ntg45_n vpre pre1 l45 vss nmos_lvt l=20n nfin=8
Ntg45_p vpre pre1b l45 vdd pmos_lvt l=20n nfin=8
.ends bias
