* Charge pump
.subckt cp up upb dn dnb wide wideb ip0 ip1 ip2 ip3 icp vctrl vdd vss

* Bias diode, 10 uA for five units of 2 uA
Np_diode_en diode_en vss vdd vdd pmos_lvt l=20n nfin=10
Np_diode_sw diode_s vss diode_en vdd pmos_lvt l=20n nfin=10
Np_diode icp icp diode_s vdd pmos_lvt l=100n nfin=10 $ five units, long for matching
Cw_diode_en diode_en vss {0.15f*wire}
Cw_diode_s diode_s vss {0.15f*wire}

* Invert the code bits for the pmos switches
Xinv_ip0 ip0 ip0b vdd vss cp_inv wp=1 wn=1
Xinv_ip1 ip1 ip1b vdd vss cp_inv wp=1 wn=1
Xinv_ip2 ip2 ip2b vdd vss cp_inv wp=1 wn=1
Xinv_ip3 ip3 ip3b vdd vss cp_inv wp=1 wn=1
Cw_ip0b ip0b vss {0.15f*wire}
Cw_ip1b ip1b vss {0.15f*wire}
Cw_ip2b ip2b vss {0.15f*wire}
Cw_ip3b ip3b vss {0.15f*wire}

* Wide enables per bit
Xnand_w0 wide ip0 w0b vdd vss cp_nand2
Xinv_w0 w0b w0 vdd vss cp_inv wp=1 wn=1
Xnand_w1 wide ip1 w1b vdd vss cp_nand2
Xinv_w1 w1b w1 vdd vss cp_inv wp=1 wn=1
Xnand_w2 wide ip2 w2b vdd vss cp_nand2
Xinv_w2 w2b w2 vdd vss cp_inv wp=1 wn=1
Xnand_w3 wide ip3 w3b vdd vss cp_nand2
Xinv_w3 w3b w3 vdd vss cp_inv wp=1 wn=1
Cw_w0b w0b vss {0.15f*wire}
Cw_w0 w0 vss {0.15f*wire}
Cw_w1b w1b vss {0.15f*wire}
Cw_w1 w1 vss {0.15f*wire}
Cw_w2b w2b vss {0.15f*wire}
Cw_w2 w2 vss {0.15f*wire}
Cw_w3b w3b vss {0.15f*wire}
Cw_w3 w3 vss {0.15f*wire}

* Select source gates: bias when enabled, rail when off
* Off units then have both the code switch and the source off in series, which keeps their
* leakage at 125 C well below the 2 uA unit.
Xsel_up_n0 ip0 ip0b icp g_up_n0 vdd vss cp_select_p
Xsel_up_n1 ip1 ip1b icp g_up_n1 vdd vss cp_select_p
Xsel_up_n2 ip2 ip2b icp g_up_n2 vdd vss cp_select_p
Xsel_up_n3 ip3 ip3b icp g_up_n3 vdd vss cp_select_p
Xsel_up_wb wide wideb icp g_up_wb vdd vss cp_select_p
Xsel_up_w0 w0 w0b icp g_up_w0 vdd vss cp_select_p
Xsel_up_w1 w1 w1b icp g_up_w1 vdd vss cp_select_p
Xsel_up_w2 w2 w2b icp g_up_w2 vdd vss cp_select_p
Xsel_up_w3 w3 w3b icp g_up_w3 vdd vss cp_select_p
Xsel_dn_n0 ip0 ip0b vbn g_dn_n0 vdd vss cp_select_n
Xsel_dn_n1 ip1 ip1b vbn g_dn_n1 vdd vss cp_select_n
Xsel_dn_n2 ip2 ip2b vbn g_dn_n2 vdd vss cp_select_n
Xsel_dn_n3 ip3 ip3b vbn g_dn_n3 vdd vss cp_select_n
Xsel_dn_wb wide wideb vbn g_dn_wb vdd vss cp_select_n
Xsel_dn_w0 w0 w0b vbn g_dn_w0 vdd vss cp_select_n
Xsel_dn_w1 w1 w1b vbn g_dn_w1 vdd vss cp_select_n
Xsel_dn_w2 w2 w2b vbn g_dn_w2 vdd vss cp_select_n
Xsel_dn_w3 w3 w3b vbn g_dn_w3 vdd vss cp_select_n
Cw_g_up_n0 g_up_n0 vss {0.15f*wire}
Cw_g_up_n1 g_up_n1 vss {0.15f*wire}
Cw_g_up_n2 g_up_n2 vss {0.15f*wire}
Cw_g_up_n3 g_up_n3 vss {0.15f*wire}
Cw_g_up_wb g_up_wb vss {0.15f*wire}
Cw_g_up_w0 g_up_w0 vss {0.15f*wire}
Cw_g_up_w1 g_up_w1 vss {0.15f*wire}
Cw_g_up_w2 g_up_w2 vss {0.15f*wire}
Cw_g_up_w3 g_up_w3 vss {0.15f*wire}
Cw_g_dn_n0 g_dn_n0 vss {0.15f*wire}
Cw_g_dn_n1 g_dn_n1 vss {0.15f*wire}
Cw_g_dn_n2 g_dn_n2 vss {0.15f*wire}
Cw_g_dn_n3 g_dn_n3 vss {0.15f*wire}
Cw_g_dn_wb g_dn_wb vss {0.15f*wire}
Cw_g_dn_w0 g_dn_w0 vss {0.15f*wire}
Cw_g_dn_w1 g_dn_w1 vss {0.15f*wire}
Cw_g_dn_w2 g_dn_w2 vss {0.15f*wire}
Cw_g_dn_w3 g_dn_w3 vss {0.15f*wire}

* Buffer the pfd outputs
Xbuf_up up up_i vdd vss cp_inv wp=4 wn=4
Xbuf_upb upb upb_i vdd vss cp_inv wp=4 wn=4
Xbuf_dn dn dn_i vdd vss cp_inv wp=4 wn=4
Xbuf_dnb dnb dnb_i vdd vss cp_inv wp=4 wn=4
Cw_up_i up_i vss {0.15f*wire}
Cw_upb_i upb_i vss {0.15f*wire}
Cw_dn_i dn_i vss {0.15f*wire}
Cw_dnb_i dnb_i vss {0.15f*wire}

* Drive the steering switches through gates that park the wide branch on the dummy side
* While wide is low the wide up and down switches stay off and their dummies on, so the wide
* branch leaves no charge on vctrl. The narrow gates have the same stacks with the enable tied on,
* so both branches switch alike and the charge of a locked cycle scales with the current.
Xgate_upb_n upb_i vdd upb_gn vdd vss cp_nand2 wp=2 wn=4 $ smallest with the nmos stack matched
Xgate_up_n up_i vss up_gn vdd vss cp_nor2 wp=4 wn=2
Xgate_dn_n dn_i vss dn_gn vdd vss cp_nor2 wp=4 wn=2
Xgate_dnb_n dnb_i vdd dnb_gn vdd vss cp_nand2 wp=2 wn=4
Xgate_upb_w upb_i wide upb_gw vdd vss cp_nand2 wp=20 wn=40 $ ten times narrow, for its wire
Xgate_up_w up_i wideb up_gw vdd vss cp_nor2 wp=40 wn=20
Xgate_dn_w dn_i wideb dn_gw vdd vss cp_nor2 wp=40 wn=20
Xgate_dnb_w dnb_i wide dnb_gw vdd vss cp_nand2 wp=20 wn=40
Cw_upb_gn upb_gn vss {0.15f*wire}
Cw_up_gn up_gn vss {0.15f*wire}
Cw_dn_gn dn_gn vss {0.15f*wire}
Cw_dnb_gn dnb_gn vss {0.15f*wire}
Cw_upb_gw upb_gw vss {0.15f*wire}
Cw_up_gw up_gw vss {0.15f*wire}
Cw_dn_gw dn_gw vss {0.15f*wire}
Cw_dnb_gw dnb_gw vss {0.15f*wire}

* Up sources, narrow: one unit always on, then 1, 2, 4 and 8 units
* Code switches sit at the supply side, where they cost only a few millivolts of headroom.
* Every unit, the bias diode and the replica carry the same two-switch stack, because its drop
* degenerates the source and would otherwise skew the mirror ratio by several percent.
Np_nen_base up_nbase_en vss vdd vdd pmos_lvt l=20n nfin=2
Np_nsw_base up_nbase vss up_nbase_en vdd pmos_lvt l=20n nfin=2
Np_nsrc_base up_narrow icp up_nbase vdd pmos_lvt l=100n nfin=2 $ unit of 2 uA
Np_nen_0 up_n0_en vss vdd vdd pmos_lvt l=20n nfin=2
Np_nsw_0 up_n0 ip0b up_n0_en vdd pmos_lvt l=20n nfin=2
Np_nsrc_0 up_narrow g_up_n0 up_n0 vdd pmos_lvt l=100n nfin=2
Np_nen_1 up_n1_en vss vdd vdd pmos_lvt l=20n nfin=4
Np_nsw_1 up_n1 ip1b up_n1_en vdd pmos_lvt l=20n nfin=4
Np_nsrc_1 up_narrow g_up_n1 up_n1 vdd pmos_lvt l=100n nfin=4
Np_nen_2 up_n2_en vss vdd vdd pmos_lvt l=20n nfin=8
Np_nsw_2 up_n2 ip2b up_n2_en vdd pmos_lvt l=20n nfin=8
Np_nsrc_2 up_narrow g_up_n2 up_n2 vdd pmos_lvt l=100n nfin=8
Np_nen_3 up_n3_en vss vdd vdd pmos_lvt l=20n nfin=16
Np_nsw_3 up_n3 ip3b up_n3_en vdd pmos_lvt l=20n nfin=16
Np_nsrc_3 up_narrow g_up_n3 up_n3 vdd pmos_lvt l=100n nfin=16
Cw_up_nbase_en up_nbase_en vss {0.15f*wire}
Cw_up_nbase up_nbase vss {0.15f*wire}
Cw_up_n0_en up_n0_en vss {0.15f*wire}
Cw_up_n0 up_n0 vss {0.15f*wire}
Cw_up_n1_en up_n1_en vss {0.15f*wire}
Cw_up_n1 up_n1 vss {0.15f*wire}
Cw_up_n2_en up_n2_en vss {0.15f*wire}
Cw_up_n2 up_n2 vss {0.15f*wire}
Cw_up_n3_en up_n3_en vss {0.15f*wire}
Cw_up_n3 up_n3 vss {0.15f*wire}
Cw_up_narrow up_narrow vss {0.15f*wire}

* Up sources, wide: eight times each narrow segment, enabled by wide
Np_wen_base up_wbase_en wideb vdd vdd pmos_lvt l=20n nfin=16
Np_wsw_base up_wbase vss up_wbase_en vdd pmos_lvt l=20n nfin=16
Np_wsrc_base up_wide g_up_wb up_wbase vdd pmos_lvt l=100n nfin=16
Np_wen_0 up_w0_en wideb vdd vdd pmos_lvt l=20n nfin=16
Np_wsw_0 up_w0 ip0b up_w0_en vdd pmos_lvt l=20n nfin=16
Np_wsrc_0 up_wide g_up_w0 up_w0 vdd pmos_lvt l=100n nfin=16
Np_wen_1 up_w1_en wideb vdd vdd pmos_lvt l=20n nfin=32
Np_wsw_1 up_w1 ip1b up_w1_en vdd pmos_lvt l=20n nfin=32
Np_wsrc_1 up_wide g_up_w1 up_w1 vdd pmos_lvt l=100n nfin=32
Np_wen_2 up_w2_en wideb vdd vdd pmos_lvt l=20n nfin=64
Np_wsw_2 up_w2 ip2b up_w2_en vdd pmos_lvt l=20n nfin=64
Np_wsrc_2 up_wide g_up_w2 up_w2 vdd pmos_lvt l=100n nfin=64
Np_wen_3 up_w3_en wideb vdd vdd pmos_lvt l=20n nfin=128
Np_wsw_3 up_w3 ip3b up_w3_en vdd pmos_lvt l=20n nfin=128
Np_wsrc_3 up_wide g_up_w3 up_w3 vdd pmos_lvt l=100n nfin=128
Cw_up_wbase_en up_wbase_en vss {0.15f*wire}
Cw_up_wbase up_wbase vss {0.15f*wire}
Cw_up_w0_en up_w0_en vss {0.15f*wire}
Cw_up_w1_en up_w1_en vss {0.15f*wire}
Cw_up_w2_en up_w2_en vss {0.15f*wire}
Cw_up_w3_en up_w3_en vss {0.15f*wire}
Cw_up_w0 up_w0 vss {0.15f*wire}
Cw_up_w1 up_w1 vss {0.15f*wire}
Cw_up_w2 up_w2 vss {0.15f*wire}
Cw_up_w3 up_w3 vss {0.15f*wire}
Cw_up_wide up_wide vss {0.15f*wire}

* Down sinks, narrow
Nn_nsrc_base dn_narrow vbn dn_nbase vss nmos_lvt l=100n nfin=2 $ unit of 2 uA
Nn_nsw_base dn_nbase vdd dn_nbase_en vss nmos_lvt l=20n nfin=2
Nn_nen_base dn_nbase_en vdd vss vss nmos_lvt l=20n nfin=2
Nn_nsrc_0 dn_narrow g_dn_n0 dn_n0 vss nmos_lvt l=100n nfin=2
Nn_nsw_0 dn_n0 ip0 dn_n0_en vss nmos_lvt l=20n nfin=2
Nn_nen_0 dn_n0_en vdd vss vss nmos_lvt l=20n nfin=2
Nn_nsrc_1 dn_narrow g_dn_n1 dn_n1 vss nmos_lvt l=100n nfin=4
Nn_nsw_1 dn_n1 ip1 dn_n1_en vss nmos_lvt l=20n nfin=4
Nn_nen_1 dn_n1_en vdd vss vss nmos_lvt l=20n nfin=4
Nn_nsrc_2 dn_narrow g_dn_n2 dn_n2 vss nmos_lvt l=100n nfin=8
Nn_nsw_2 dn_n2 ip2 dn_n2_en vss nmos_lvt l=20n nfin=8
Nn_nen_2 dn_n2_en vdd vss vss nmos_lvt l=20n nfin=8
Nn_nsrc_3 dn_narrow g_dn_n3 dn_n3 vss nmos_lvt l=100n nfin=16
Nn_nsw_3 dn_n3 ip3 dn_n3_en vss nmos_lvt l=20n nfin=16
Nn_nen_3 dn_n3_en vdd vss vss nmos_lvt l=20n nfin=16
Cw_dn_nbase_en dn_nbase_en vss {0.15f*wire}
Cw_dn_nbase dn_nbase vss {0.15f*wire}
Cw_dn_n0_en dn_n0_en vss {0.15f*wire}
Cw_dn_n0 dn_n0 vss {0.15f*wire}
Cw_dn_n1_en dn_n1_en vss {0.15f*wire}
Cw_dn_n1 dn_n1 vss {0.15f*wire}
Cw_dn_n2_en dn_n2_en vss {0.15f*wire}
Cw_dn_n2 dn_n2 vss {0.15f*wire}
Cw_dn_n3_en dn_n3_en vss {0.15f*wire}
Cw_dn_n3 dn_n3 vss {0.15f*wire}
Cw_dn_narrow dn_narrow vss {0.15f*wire}

* Down sinks, wide
Nn_wsrc_base dn_wide g_dn_wb dn_wbase vss nmos_lvt l=100n nfin=16
Nn_wsw_base dn_wbase vdd dn_wbase_en vss nmos_lvt l=20n nfin=16
Nn_wen_base dn_wbase_en wide vss vss nmos_lvt l=20n nfin=16
Nn_wsrc_0 dn_wide g_dn_w0 dn_w0 vss nmos_lvt l=100n nfin=16
Nn_wsw_0 dn_w0 ip0 dn_w0_en vss nmos_lvt l=20n nfin=16
Nn_wen_0 dn_w0_en wide vss vss nmos_lvt l=20n nfin=16
Nn_wsrc_1 dn_wide g_dn_w1 dn_w1 vss nmos_lvt l=100n nfin=32
Nn_wsw_1 dn_w1 ip1 dn_w1_en vss nmos_lvt l=20n nfin=32
Nn_wen_1 dn_w1_en wide vss vss nmos_lvt l=20n nfin=32
Nn_wsrc_2 dn_wide g_dn_w2 dn_w2 vss nmos_lvt l=100n nfin=64
Nn_wsw_2 dn_w2 ip2 dn_w2_en vss nmos_lvt l=20n nfin=64
Nn_wen_2 dn_w2_en wide vss vss nmos_lvt l=20n nfin=64
Nn_wsrc_3 dn_wide g_dn_w3 dn_w3 vss nmos_lvt l=100n nfin=128
Nn_wsw_3 dn_w3 ip3 dn_w3_en vss nmos_lvt l=20n nfin=128
Nn_wen_3 dn_w3_en wide vss vss nmos_lvt l=20n nfin=128
Cw_dn_wbase_en dn_wbase_en vss {0.15f*wire}
Cw_dn_wbase dn_wbase vss {0.15f*wire}
Cw_dn_w0_en dn_w0_en vss {0.15f*wire}
Cw_dn_w1_en dn_w1_en vss {0.15f*wire}
Cw_dn_w2_en dn_w2_en vss {0.15f*wire}
Cw_dn_w3_en dn_w3_en vss {0.15f*wire}
Cw_dn_w0 dn_w0 vss {0.15f*wire}
Cw_dn_w1 dn_w1 vss {0.15f*wire}
Cw_dn_w2 dn_w2 vss {0.15f*wire}
Cw_dn_w3 dn_w3 vss {0.15f*wire}
Cw_dn_wide dn_wide vss {0.15f*wire}

* Clamp the source node of every off unit to the far rail
* The off source then sees its gate and its source reversed by 0.2 V or more, which stops the
* stacked leakage that otherwise reaches vctrl at 125 C and upsets the match at low codes.
Nn_clamp_up_n0 up_n0 ip0b vss vss nmos_lvt l=20n nfin=1
Nn_clamp_up_n1 up_n1 ip1b vss vss nmos_lvt l=20n nfin=1
Nn_clamp_up_n2 up_n2 ip2b vss vss nmos_lvt l=20n nfin=1
Nn_clamp_up_n3 up_n3 ip3b vss vss nmos_lvt l=20n nfin=1
Nn_clamp_up_wbase up_wbase wideb vss vss nmos_lvt l=20n nfin=1
Nn_clamp_up_w0 up_w0 w0b vss vss nmos_lvt l=20n nfin=1
Nn_clamp_up_w1 up_w1 w1b vss vss nmos_lvt l=20n nfin=1
Nn_clamp_up_w2 up_w2 w2b vss vss nmos_lvt l=20n nfin=1
Nn_clamp_up_w3 up_w3 w3b vss vss nmos_lvt l=20n nfin=1
Np_clamp_dn_n0 dn_n0 ip0 vdd vdd pmos_lvt l=20n nfin=1
Np_clamp_dn_n1 dn_n1 ip1 vdd vdd pmos_lvt l=20n nfin=1
Np_clamp_dn_n2 dn_n2 ip2 vdd vdd pmos_lvt l=20n nfin=1
Np_clamp_dn_n3 dn_n3 ip3 vdd vdd pmos_lvt l=20n nfin=1
Np_clamp_dn_wbase dn_wbase wide vdd vdd pmos_lvt l=20n nfin=1
Np_clamp_dn_w0 dn_w0 w0 vdd vdd pmos_lvt l=20n nfin=1
Np_clamp_dn_w1 dn_w1 w1 vdd vdd pmos_lvt l=20n nfin=1
Np_clamp_dn_w2 dn_w2 w2 vdd vdd pmos_lvt l=20n nfin=1
Np_clamp_dn_w3 dn_w3 w3 vdd vdd pmos_lvt l=20n nfin=1

* Steer each current to vctrl or to the dummy node
* Switches at the output end act as cascodes near the window edges and keep the sources saturated
Np_up_narrow vctrl upb_gn up_narrow vdd pmos_lvt l=20n nfin=12 $ about 15 mV drop at 20 uA
Np_updum_narrow vdum up_gn up_narrow vdd pmos_lvt l=20n nfin=12
Nn_dn_narrow vctrl dn_gn dn_narrow vss nmos_lvt l=20n nfin=12
Nn_dndum_narrow vdum dnb_gn dn_narrow vss nmos_lvt l=20n nfin=12
Np_up_wide vctrl upb_gw up_wide vdd pmos_lvt l=20n nfin=96 $ same drop per unit as narrow
Np_updum_wide vdum up_gw up_wide vdd pmos_lvt l=20n nfin=96
Nn_dn_wide vctrl dn_gw dn_wide vss nmos_lvt l=20n nfin=96
Nn_dndum_wide vdum dnb_gw dn_wide vss nmos_lvt l=20n nfin=96

* Hold the dummy node at vctrl
Xbuf_dummy vctrl vdum vdum vdd vss cp_amp rtail=10k
Cdum vdum vss {2p*cscale} $ holds vdum through one-sided pulses
Cw_vdum vdum vss {0.15f*wire}

* Replica unit at vctrl
* The amplifier trims the sink bias until the replica's up and down currents are equal.
Np_rep_en rep_en vss vdd vdd pmos_lvt l=20n nfin=2
Np_rep_sw rep_s vss rep_en vdd pmos_lvt l=20n nfin=2
Np_rep_src rep_p icp rep_s vdd pmos_lvt l=100n nfin=2
Np_rep_steer vrep vss rep_p vdd pmos_lvt l=20n nfin=1 $ scaled like the narrow switches
Nn_rep_steer vrep vdd rep_n vss nmos_lvt l=20n nfin=1
Nn_rep_src rep_n vbn rep_ns vss nmos_lvt l=100n nfin=2
Nn_rep_sw rep_ns vdd rep_nen vss nmos_lvt l=20n nfin=2
Nn_rep_en rep_nen vdd vss vss nmos_lvt l=20n nfin=2
Cw_rep_en rep_en vss {0.15f*wire}
Cw_rep_nen rep_nen vss {0.15f*wire}
Xamp_rep vrep vctrl vbn vdd vss cp_amp rtail=20k
Cvbn vbn vss {2p*cscale} $ dominant pole of the replica loop
Cw_rep_s rep_s vss {0.15f*wire}
Cw_rep_p rep_p vss {0.15f*wire}
Cw_vrep vrep vss {0.15f*wire}
Cw_rep_n rep_n vss {0.15f*wire}
Cw_rep_ns rep_ns vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
.ends cp

* Inverter
.subckt cp_inv in out vdd vss wp=1 wn=1
Np out in vdd vdd pmos_lvt l=20n nfin={wp}
Nn out in vss vss nmos_lvt l=20n nfin={wn}
.ends cp_inv

* Nand gate
.subckt cp_nand2 a b out vdd vss wp=1 wn=2
Np_a out a vdd vdd pmos_lvt l=20n nfin={wp}
Np_b out b vdd vdd pmos_lvt l=20n nfin={wp}
Nn_a out a mid vss nmos_lvt l=20n nfin={wn}
Nn_b mid b vss vss nmos_lvt l=20n nfin={wn}
Cw_mid mid vss {0.15f*wire}
.ends cp_nand2

* Nor gate, input b nearest the rail
.subckt cp_nor2 a b out vdd vss wp=2 wn=1
Np_b mid b vdd vdd pmos_lvt l=20n nfin={wp}
Np_a out a mid vdd pmos_lvt l=20n nfin={wp}
Nn_a out a vss vss nmos_lvt l=20n nfin={wn}
Nn_b out b vss vss nmos_lvt l=20n nfin={wn}
Cw_mid mid vss {0.15f*wire}
.ends cp_nor2

* Gate selector for pmos sources
.subckt cp_select_p en enb bias gate vdd vss
Nn_pass gate en bias vss nmos_lvt l=20n nfin=2
Np_pass gate enb bias vdd pmos_lvt l=20n nfin=2
Np_off gate en vdd vdd pmos_lvt l=20n nfin=1
.ends cp_select_p

* Gate selector for nmos sinks
.subckt cp_select_n en enb bias gate vdd vss
Nn_pass gate en bias vss nmos_lvt l=20n nfin=2
Np_pass gate enb bias vdd pmos_lvt l=20n nfin=2
Nn_off gate enb vss vss nmos_lvt l=20n nfin=1
.ends cp_select_n

* Low-headroom amplifier, out rises with inp
* A resistor tail keeps the pmos pair working with its inputs at 0.45 V on a 0.7 V supply
.subckt cp_amp inp inn out vdd vss rtail=20k
Rtail vdd tail {rtail*rscale}
Np_in mirror inp tail vdd pmos_lvt l=40n nfin=8 $ wide pair for a small gate-source drop
Np_out out inn tail vdd pmos_lvt l=40n nfin=8
Nn_diode mirror mirror vss vss nmos_lvt l=40n nfin=4
Nn_out out mirror vss vss nmos_lvt l=40n nfin=4
Cw_tail tail vss {0.15f*wire}
Cw_mirror mirror vss {0.15f*wire}
.ends cp_amp
