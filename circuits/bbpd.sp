* Bang-bang retiming flop
.subckt bbpd ref div early t0 t1 t2 t3 vdd vss
* Buffer both inputs. A dummy gate slows the data path to cancel the
* flop's window, in which div can still rise after clk and be taken as early.
Np_ref_a refb ref vdd vdd pmos_lvt l=20n nfin=2 $ small load on ref
Nn_ref_a refb ref vss vss nmos_lvt l=20n nfin=2
Np_ref_b clk refb vdd vdd pmos_lvt l=20n nfin=4 $ drives the flop's clock gates
Nn_ref_b clk refb vss vss nmos_lvt l=20n nfin=4
Np_div_a divb div vdd vdd pmos_lvt l=20n nfin=2 $ same load as ref
Nn_div_a divb div vss vss nmos_lvt l=20n nfin=2
Np_div_b data divb vdd vdd pmos_lvt l=20n nfin=1
Nn_div_b data divb vss vss nmos_lvt l=20n nfin=1
Np_dummy data_dummy data vdd vdd pmos_lvt l=20n nfin=4 $ gate load sets the data delay
Nn_dummy data_dummy data vss vss nmos_lvt l=20n nfin=4
Np_data_load vdd data vdd vdd pmos_lvt l=100n nfin=3 $ 1.5 trim units on the weaker data driver, so code 4 lands near the untrimmed threshold
Cw_data_dummy data_dummy vss {0.15f*wire}
Cw_refb refb vss {0.15f*wire}
Cw_clk clk vss {0.15f*wire}
Cw_divb divb vss {0.15f*wire}
Cw_data data vss {0.15f*wire}

* Threshold trim
* Each varactor's source and drain form a plate at its bit's level. A high plate keeps the channel
* inverted through the lower half of the clock's rise, where the flop's clock gates switch, and a low
* plate leaves it off, so each high bit delays clk and raises the threshold.
Np_bit0 t0b t0 vdd vdd pmos_lvt l=20n nfin=1 $ static code line
Nn_bit0 t0b t0 vss vss nmos_lvt l=20n nfin=1
Np_plate0 plate0 t0b vdd vdd pmos_lvt l=20n nfin=1 $ scaled with the weight, so every unit sees the same plate bounce
Nn_plate0 plate0 t0b vss vss nmos_lvt l=20n nfin=1
Np_trim0 plate0 clk plate0 vdd pmos_lvt l=100n nfin=2 $ unit of about 1 ps, which tracks the corner through the inversion point
Cw_t0b t0b vss {0.15f*wire}
Cw_plate0 plate0 vss {0.15f*wire}
Np_bit1 t1b t1 vdd vdd pmos_lvt l=20n nfin=1 $ static code line
Nn_bit1 t1b t1 vss vss nmos_lvt l=20n nfin=1
Np_plate1 plate1 t1b vdd vdd pmos_lvt l=20n nfin=2 $ scaled with the weight, so every unit sees the same plate bounce
Nn_plate1 plate1 t1b vss vss nmos_lvt l=20n nfin=2
Np_trim1 plate1 clk plate1 vdd pmos_lvt l=100n nfin=4 $ 2 units
Cw_t1b t1b vss {0.15f*wire}
Cw_plate1 plate1 vss {0.15f*wire}
Np_bit2 t2b t2 vdd vdd pmos_lvt l=20n nfin=1 $ static code line
Nn_bit2 t2b t2 vss vss nmos_lvt l=20n nfin=1
Np_plate2 plate2 t2b vdd vdd pmos_lvt l=20n nfin=4 $ scaled with the weight, so every unit sees the same plate bounce
Nn_plate2 plate2 t2b vss vss nmos_lvt l=20n nfin=4
Np_trim2 plate2 clk plate2 vdd pmos_lvt l=100n nfin=8 $ 4 units
Cw_t2b t2b vss {0.15f*wire}
Cw_plate2 plate2 vss {0.15f*wire}
Np_bit3 t3b t3 vdd vdd pmos_lvt l=20n nfin=1 $ static code line
Nn_bit3 t3b t3 vss vss nmos_lvt l=20n nfin=1
Np_plate3 plate3 t3b vdd vdd pmos_lvt l=20n nfin=8 $ scaled with the weight, so every unit sees the same plate bounce
Nn_plate3 plate3 t3b vss vss nmos_lvt l=20n nfin=8
Np_trim3 plate3 clk plate3 vdd pmos_lvt l=100n nfin=16 $ 8 units
Cw_t3b t3b vss {0.15f*wire}
Cw_plate3 plate3 vss {0.15f*wire}

Xflop data clk q vdd vss bbpd_flop
Cw_q q vss {0.15f*wire}

* output buffer to the logic
Np_out_a qb q vdd vdd pmos_lvt l=20n nfin=1
Nn_out_a qb q vss vss nmos_lvt l=20n nfin=1
Np_out_b early qb vdd vdd pmos_lvt l=20n nfin=2
Nn_out_b early qb vss vss nmos_lvt l=20n nfin=2
Cw_qb qb vss {0.15f*wire}
.ends bbpd

* TSPC flop on the rising edge of clk, with a kept output
.subckt bbpd_flop d clk q vdd vss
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
.ends bbpd_flop
