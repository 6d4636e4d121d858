* Ring band overlap under tail DAC mismatch

* The ring vco_mm, with its own threshold shift on every DAC FinFET, and the measurement
* are written by scripts/dac_mismatch.py from the netlist.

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
Xbias iref 0 0 0 icp ivco ibuf idtc vpre vdd 0 bias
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

* Start every cell of the ring from one state of its cycle, so only the last cell switches first. With only
* the last cell's outputs held, the wider ring's operating point did not solve at ff in bands 2 and 14.
.ic v(outp)={vdd} v(outn)={vdd-0.3} v(xvco.o1p)={vdd-0.3} v(xvco.o1n)={vdd} v(xvco.o2p)={vdd-0.3} v(xvco.o2n)={vdd}
+ v(xvco.o3p)={vdd-0.3} v(xvco.o3n)={vdd}
.options method=trap
.save v(outp) v(outn) v(vdd) i(vdd)
.end
