* Divide-by-8 prescaler

* Static master-slave flop, rising edge. Dynamic storage leaks away in about
* 1 ns at ss and 125 C, and the last stage runs near 160 MHz in band 0.
.subckt pre_dff d clk q qb vdd vss nq=2
* local inverted clock
Nckp ckb clk vdd vdd pmos_lvt l=20n nfin=2 $ sharp local clock edge
Nckn ckb clk vss vss nmos_lvt l=20n nfin=1 $ nmos twice as strong per fin
* master, open while clk is low
Ntm1n d ckb m1 vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Ntm1p d clk m1 vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nim1p m2 m1 vdd vdd pmos_lvt l=20n nfin=2 $ drives the slave pass gate
Nim1n m2 m1 vss vss nmos_lvt l=20n nfin=1 $ balanced with 2-fin pmos
Nfm1p fm1a m2 vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper
Nfm2p m1 ckb fm1a vdd pmos_lvt l=20n nfin=1 $ weak keeper
Nfm2n m1 clk fm1b vss nmos_lvt l=20n nfin=1 $ weak keeper
Nfm1n fm1b m2 vss vss nmos_lvt l=20n nfin=1 $ weak keeper
* slave, open while clk is high
Nts1n m2 clk s1 vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nts1p m2 ckb s1 vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nis1p q s1 vdd vdd pmos_lvt l=20n nfin={nq} $ drives the next stage clock
Nis1n q s1 vss vss nmos_lvt l=20n nfin={nq} $ drives the next stage clock
Nfs1p fs1a q vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper
Nfs2p s1 clk fs1a vdd pmos_lvt l=20n nfin=1 $ weak keeper
Nfs2n s1 ckb fs1b vss nmos_lvt l=20n nfin=1 $ weak keeper
Nfs1n fs1b q vss vss nmos_lvt l=20n nfin=1 $ weak keeper
* complement output
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=2 $ feedback and output buffer only
Nqbn qb q vss vss nmos_lvt l=20n nfin=1 $ feedback and output buffer only
Cw_ckb ckb vss {0.15f*wire}
Cw_m1 m1 vss {0.15f*wire}
Cw_m2 m2 vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_fm1a fm1a vss {0.15f*wire}
Cw_fm1b fm1b vss {0.15f*wire}
Cw_fs1a fs1a vss {0.15f*wire}
Cw_fs1b fs1b vss {0.15f*wire}
.ends pre_dff

.subckt prescaler in out vdd vss
* three toggle stages
X1 q1b in q1 q1b vdd vss pre_dff nq=3
X2 q2b q1 q2 q2b vdd vss pre_dff nq=3
X3 q3b q2 q3 q3b vdd vss pre_dff nq=2

* output buffer
Nop out q3b vdd vdd pmos_lvt l=20n nfin=4 $ logic clock input and wire
Non out q3b vss vss nmos_lvt l=20n nfin=3 $ logic clock input and wire

Cw_q1 q1 vss {0.15f*wire}
Cw_q1b q1b vss {0.15f*wire}
Cw_q2 q2 vss {0.15f*wire}
Cw_q2b q2b vss {0.15f*wire}
Cw_q3 q3 vss {0.15f*wire}
Cw_q3b q3b vss {0.15f*wire}
.ends prescaler
