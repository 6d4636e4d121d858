* Multi-modulus divider 8 to 31

* Static master-slave flop, rising edge. Dynamic storage leaks away in about
* 1 ns at ss and 125 C, and the last cells run near 150 MHz, so no TSPC here.
.subckt mmd_dff d clk q qb vdd vss nq=2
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
Nis1p q s1 vdd vdd pmos_lvt l=20n nfin={nq} $ output drive set per use
Nis1n q s1 vss vss nmos_lvt l=20n nfin={nq} $ output drive set per use
Nfs1p fs1a q vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper
Nfs2p s1 clk fs1a vdd pmos_lvt l=20n nfin=1 $ weak keeper
Nfs2n s1 ckb fs1b vss nmos_lvt l=20n nfin=1 $ weak keeper
Nfs1n fs1b q vss vss nmos_lvt l=20n nfin=1 $ weak keeper
* complement output
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=2 $ light logic load
Nqbn qb q vss vss nmos_lvt l=20n nfin=1 $ light logic load
Cw_ckb ckb vss {0.15f*wire}
Cw_m1 m1 vss {0.15f*wire}
Cw_m2 m2 vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
.ends mmd_dff

.subckt mmd_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ local gate load only
Nn y a vss vss nmos_lvt l=20n nfin=1 $ local gate load only
.ends mmd_inv

.subckt mmd_nor2 a b y vdd vss
Npa ya a vdd vdd pmos_lvt l=20n nfin=3 $ two in series
Npb y b ya vdd pmos_lvt l=20n nfin=3 $ two in series
Nna y a vss vss nmos_lvt l=20n nfin=1 $ single pull-down
Nnb y b vss vss nmos_lvt l=20n nfin=1 $ single pull-down
.ends mmd_nor2

.subckt mmd_nor3 a b c y vdd vss
Npa ya a vdd vdd pmos_lvt l=20n nfin=4 $ three in series
Npb yb b ya vdd pmos_lvt l=20n nfin=4 $ three in series
Npc y c yb vdd pmos_lvt l=20n nfin=4 $ three in series
Nna y a vss vss nmos_lvt l=20n nfin=1 $ single pull-down
Nnb y b vss vss nmos_lvt l=20n nfin=1 $ single pull-down
Nnc y c vss vss nmos_lvt l=20n nfin=1 $ single pull-down
.ends mmd_nor3

* 2/3 cell: a toggles every clk edge, s adds one clk period once a cycle,
* m marks the cycle for the cell before
.subckt mmd_cell clk mib pb a ab m mb vdd vss na=3 nm=2
Xna a s da vdd vss mmd_nor2
Xns ab mib pb ds vdd vss mmd_nor3
Xnm ab mib dm vdd vss mmd_nor2
Xfa da clk a ab vdd vss mmd_dff nq={na}
Xfs ds clk s sb vdd vss mmd_dff nq=2
Xfm dm clk m mb vdd vss mmd_dff nq={nm}
Cw_da da vss {0.15f*wire}
Cw_ds ds vss {0.15f*wire}
Cw_dm dm vss {0.15f*wire}
Cw_s s vss {0.15f*wire}
Cw_sb sb vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_ab ab vss {0.15f*wire}
Cw_m m vss {0.15f*wire}
Cw_mb mb vss {0.15f*wire}
.ends mmd_cell

* Last cell. Its modulus input is always active. While hold is high (ratios
* 8 to 15) it sits in the state it has at the end of a 16-to-31 cycle, with
* the swallow flag following p3, so it restarts in phase when p4 rises.
.subckt mmd_last clk hold pb m mb vdd vss
Xnu a hold u vdd vss mmd_nor2
Xns pb u ds vdd vss mmd_nor2
Xnm u dm vdd vss mmd_inv
Xna a s hold da vdd vss mmd_nor3
Xfa da clk a ab vdd vss mmd_dff nq=2
Xfs ds clk s sb vdd vss mmd_dff nq=2
Xfm dm clk m mb vdd vss mmd_dff nq=2
Cw_u u vss {0.15f*wire}
Cw_da da vss {0.15f*wire}
Cw_ds ds vss {0.15f*wire}
Cw_dm dm vss {0.15f*wire}
Cw_s s vss {0.15f*wire}
Cw_sb sb vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_ab ab vss {0.15f*wire}
.ends mmd_last

.subckt mmd clk p0 p1 p2 p3 p4 div vdd vss
* program inputs, inverted once
Xi0 p0 pb0 vdd vss mmd_inv
Xi1 p1 pb1 vdd vss mmd_inv
Xi2 p2 pb2 vdd vss mmd_inv
Xi3 p3 pb3 vdd vss mmd_inv
Xi4 p4 pb4 vdd vss mmd_inv

* chain of 2/3 cells, each clocked by the one before
Xc0 clk mb1 pb0 a0 ab0 m0 mb0 vdd vss mmd_cell na=4 nm=3
Xc1 a0 mb2 pb1 a1 ab1 m1 mb1 vdd vss mmd_cell na=4 nm=2
Xc2 a1 mib2 pb2 a2 ab2 m2 mb2 vdd vss mmd_cell na=4 nm=2
Xc3 a2 hold pb3 m3 mb3 vdd vss mmd_last

* Register p4 on the cycle mark, as the cells take p0 to p3 at the
* same point, so that every bit acts with the same one-cycle latency.
Xf4 pb4 m0 hold p4r vdd vss mmd_dff nq=2
Xnx m3 hold mib2 vdd vss mmd_nor2

* Stretch the mark to 1.5 clk periods. The falling-edge copy overlaps m0,
* so the output cannot glitch where the two meet.
Xck clk clkb vdd vss mmd_inv
Xfr m0 clkb rf rfb vdd vss mmd_dff nq=2
Xno m0 rf divb vdd vss mmd_nor2
Ndp div divb vdd vdd pmos_lvt l=20n nfin=8 $ six gate loads and wire
Ndn div divb vss vss nmos_lvt l=20n nfin=5 $ six gate loads and wire

Cw_pb0 pb0 vss {0.15f*wire}
Cw_pb1 pb1 vss {0.15f*wire}
Cw_pb2 pb2 vss {0.15f*wire}
Cw_pb3 pb3 vss {0.15f*wire}
Cw_pb4 pb4 vss {0.15f*wire}
Cw_a0 a0 vss {0.15f*wire}
Cw_ab0 ab0 vss {0.15f*wire}
Cw_m0 m0 vss {0.15f*wire}
Cw_mb0 mb0 vss {0.15f*wire}
Cw_a1 a1 vss {0.15f*wire}
Cw_ab1 ab1 vss {0.15f*wire}
Cw_m1 m1 vss {0.15f*wire}
Cw_mb1 mb1 vss {0.15f*wire}
Cw_a2 a2 vss {0.15f*wire}
Cw_ab2 ab2 vss {0.15f*wire}
Cw_m2 m2 vss {0.15f*wire}
Cw_mb2 mb2 vss {0.15f*wire}
Cw_m3 m3 vss {0.15f*wire}
Cw_mb3 mb3 vss {0.15f*wire}
Cw_mib2 mib2 vss {0.15f*wire}
Cw_hold hold vss {0.15f*wire}
Cw_p4r p4r vss {0.15f*wire}
Cw_clkb clkb vss {0.15f*wire}
Cw_rf rf vss {0.15f*wire}
Cw_rfb rfb vss {0.15f*wire}
Cw_divb divb vss {0.15f*wire}
.ends mmd
