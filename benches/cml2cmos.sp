* CML to CMOS buffer swing across the ring's range

* Ring output levels, about the smallest swing the ring runs at its ends (mmd bench ring runs)
.param cm_drop=0.15 amplitude=0.13 f_low=0.95g f_mid=2.4g

Vdd vdd 0 {vdd}

* Bias block from the chip's 10 uA reference, presets low
Iref 0 iref 10u
Rref_source iref 0 10Meg
Vpre pre_src 0 0
Rpre0 pre_src pre0 {300*rscale}
Rpre1 pre_src pre1 {300*rscale}
Xbias iref pre0 pre1 0 icp ivco ibuf idtc vpre vdd 0 bias
* Start near the mirror's levels, as the dtc bench does at ff and -40 C.
.nodeset v(iref)=0.32 v(idtc)=0.28
Cw_iref iref 0 {1f*wire}
Cw_pre0 pre0 0 {0.6f*wire}
Cw_pre1 pre1 0 {0.6f*wire}
Cw_vpre vpre 0 {0.6f*wire}
Cw_ibuf ibuf 0 {0.6f*wire}

* Pump and DTC input diodes and one ring tail unit on the other bias outputs
Nicp_load icp icp vdd vdd pmos_lvt l=100n nfin=10
Nidtc_load idtc idtc vdd vdd pmos_lvt l=44n nfin=2
Nunit_load unit_d ivco 0 0 nmos_lvt l=40n nfin=16
Runit_load vdd unit_d {10k*rscale}
Cw_icp icp 0 {0.6f*wire}
Cw_idtc idtc 0 {0.6f*wire}
Cw_ivco ivco 0 {0.6f*wire}
Cw_unit_d unit_d 0 {0.15f*wire}

* Ring output through the ring's load impedance, both buffers, divider and prescaler as in synth_ring
.subckt ring_buffers ibuf clk out vdd vss f=1g
Vp sp vss sin({vdd-cm_drop} {amplitude} {f} 0 0 0)
Vn sn vss sin({vdd-cm_drop} {amplitude} {f} 0 0 180)
* The ring's loads and next cell's gates, ten times the first cut's, keep the same time constant.
Rp sp outp {30*rscale}
Rn sn outn {30*rscale}
* gates of the ring's next cell
Cring_p outp vss 200f
Cring_n outn vss 200f
Cw_outp outp vss {1f*wire}
Cw_outn outn vss {1f*wire}
Xbuf_mmd outp outn ibuf clk vdd vss cml2cmos
Xbuf_out outp outn ibuf out vdd vss cml2cmos
Xmmd clk p0 p1 p2 p3 p4 div vdd vss mmd
Xpresc out presc vdd vss prescaler
Cw_clk clk vss {0.6f*wire}
Cw_out out vss {0.6f*wire}
* ratio 19, held by the logic's bit drivers
Rp0 vdd p0 {2k*rscale}
Rp1 vdd p1 {2k*rscale}
Rp2 vss p2 {2k*rscale}
Rp3 vss p3 {2k*rscale}
Rp4 vdd p4 {2k*rscale}
Cw_p0 p0 vss {0.6f*wire}
Cw_p1 p1 vss {0.6f*wire}
Cw_p2 p2 vss {0.6f*wire}
Cw_p3 p3 vss {0.6f*wire}
Cw_p4 p4 vss {0.6f*wire}
* PFD, discriminator and bang-bang inputs on div, the monitor counter on presc
Cdiv_load div vss 1.4f
Cw_div div vss {0.6f*wire}
Cpresc_load presc vss 1f
Cw_presc presc vss {0.6f*wire}
.ends ring_buffers

Xlow ibuf clk_low out_low vdd 0 ring_buffers f={f_low}
Xmid ibuf clk_mid out_mid vdd 0 ring_buffers f={f_mid}

* The dividers' nodes swing far less charge than ngspice's default chgtol, so the step is
* shortened at each edge only with a tighter one (mmd bench). A 10 ps maximum step stopped
* at ff with timestep too small in the first 15 ps.
.options method=trap chgtol=1e-16 rshunt=1e9
.save v(clk_low) v(out_low) v(clk_mid) v(out_mid)
+ v(xlow.xbuf_mmd.sa) v(xlow.xbuf_out.sa) v(xmid.xbuf_mmd.sa) v(xmid.xbuf_out.sa)

.control
tran 1p 10.5n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata buffer.dat v(clk_low) v(out_low) v(clk_mid) v(out_mid) v(xlow.xbuf_mmd.sa) v(xlow.xbuf_out.sa) v(xmid.xbuf_mmd.sa) v(xmid.xbuf_out.sa)
rusage time
echo cml2cmos bench done
.endc
.end
