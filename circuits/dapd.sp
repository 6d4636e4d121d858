* Discriminator for the phase detector
.subckt dapd ref div fld vdd vss
* Delay each input by tau_AD
Xref_delay ref ref_late vdd vss dapd_delay
Xdiv_delay div div_late vdd vss dapd_delay
Cw_ref_late ref_late vss {0.15f*wire}
Cw_div_late div_late vss {0.15f*wire}

* div late by more than tau_AD
Xlate ref_late div late_up late_upb late_dn late_dnb vdd vss pfd
* div early by more than tau_AD
Xearly ref div_late early_up early_upb early_dn early_dnb vdd vss pfd
Cw_late_up late_up vss {0.15f*wire}
Cw_late_upb late_upb vss {0.15f*wire}
Cw_late_dn late_dn vss {0.15f*wire}
Cw_late_dnb late_dnb vss {0.15f*wire}
Cw_early_up early_up vss {0.15f*wire}
Cw_early_upb early_upb vss {0.15f*wire}
Cw_early_dn early_dn vss {0.15f*wire}
Cw_early_dnb early_dnb vss {0.15f*wire}

* Glitch filter. Each flop samples one output on the rising edge of the
* other, so only the order of the two edges reaches fld and the reset
* pulse never does.
Xlate_flop late_up late_dn late_q vdd vss dapd_flop
Xearly_flop early_dn early_up early_q vdd vss dapd_flop
Cw_late_q late_q vss {0.15f*wire}
Cw_early_q early_q vss {0.15f*wire}

* Flag either sign
Np_nor_a nor_mid late_q vdd vdd pmos_lvt l=20n nfin=2
Np_nor_b fldb early_q nor_mid vdd pmos_lvt l=20n nfin=2
Nn_nor_a fldb late_q vss vss nmos_lvt l=20n nfin=1
Nn_nor_b fldb early_q vss vss nmos_lvt l=20n nfin=1
Np_fld fld fldb vdd vdd pmos_lvt l=20n nfin=2
Nn_fld fld fldb vss vss nmos_lvt l=20n nfin=2
Cw_nor_mid nor_mid vss {0.15f*wire}
Cw_fldb fldb vss {0.15f*wire}
.ends dapd

* Inverter chain for tau_AD, so the delay tracks the PFD across corners
.subckt dapd_delay in out vdd vss
Np1 n1 in vdd vdd pmos_lvt l=20n nfin=1 $ small load on ref and div
Nn1 n1 in vss vss nmos_lvt l=20n nfin=1
Np2 n2 n1 vdd vdd pmos_lvt l=40n nfin=1 $ long gates for delay per stage
Nn2 n2 n1 vss vss nmos_lvt l=40n nfin=1
Np3 n3 n2 vdd vdd pmos_lvt l=40n nfin=1
Nn3 n3 n2 vss vss nmos_lvt l=40n nfin=1
Np_load n3_load n3 vdd vdd pmos_lvt l=20n nfin=2 $ gate load trims tau_AD
Nn_load n3_load n3 vss vss nmos_lvt l=20n nfin=2
Np4 n4 n3 vdd vdd pmos_lvt l=40n nfin=1
Nn4 n4 n3 vss vss nmos_lvt l=40n nfin=1
Np5 n5 n4 vdd vdd pmos_lvt l=40n nfin=1
Nn5 n5 n4 vss vss nmos_lvt l=40n nfin=1
Np6 out n5 vdd vdd pmos_lvt l=20n nfin=2 $ sharp edge into the PFD
Nn6 out n5 vss vss nmos_lvt l=20n nfin=2
Cw_n1 n1 vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_n3 n3 vss {0.15f*wire}
Cw_n4 n4 vss {0.15f*wire}
Cw_n5 n5 vss {0.15f*wire}
Cw_n3_load n3_load vss {0.15f*wire}
.ends dapd_delay

* TSPC flop on the rising edge of clk, with a kept output
.subckt dapd_flop d clk q vdd vss
* input latch, open while clk is low
Np_d_a s1 d vdd vdd pmos_lvt l=20n nfin=2
Np_d_b n1 clk s1 vdd pmos_lvt l=20n nfin=2
Nn_d n1 d vss vss nmos_lvt l=20n nfin=1

* precharged stage
Np_pre n2 clk vdd vdd pmos_lvt l=20n nfin=1
Nn_eval_a n2 n1 s2 vss nmos_lvt l=20n nfin=2
Nn_eval_b s2 clk vss vss nmos_lvt l=20n nfin=2

* Open the output latch only after n2 has settled, so q cannot glitch
* high while n2 is still discharging
Np_clk_a clkb clk vdd vdd pmos_lvt l=20n nfin=1
Nn_clk_a clkb clk vss vss nmos_lvt l=20n nfin=1
Np_clk_b clk_late clkb vdd vdd pmos_lvt l=40n nfin=1
Nn_clk_b clk_late clkb vss vss nmos_lvt l=40n nfin=1

* output latch, open while clk and clk_late are high
Np_out_a qb n2 vdd vdd pmos_lvt l=20n nfin=2
Nn_out_a qb clk s3 vss nmos_lvt l=20n nfin=3
Nn_out_b s3 clk_late s4 vss nmos_lvt l=20n nfin=3
Nn_out_c s4 n2 vss vss nmos_lvt l=20n nfin=3

* Keep qb while clk is low for most of the cycle
Np_q q qb vdd vdd pmos_lvt l=20n nfin=1
Nn_q q qb vss vss nmos_lvt l=20n nfin=1
Np_keep qb q vdd vdd pmos_lvt l=40n nfin=1 $ weak, overridden by the latch
Nn_keep qb q vss vss nmos_lvt l=40n nfin=1

Cw_s1 s1 vss {0.15f*wire}
Cw_n1 n1 vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
Cw_s4 s4 vss {0.15f*wire}
Cw_clkb clkb vss {0.15f*wire}
Cw_clk_late clk_late vss {0.15f*wire}
.ends dapd_flop
