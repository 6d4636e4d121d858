* Multi-modulus divider 8 to 31

* TSPC front gates, transparent while clk is low. The clocked pmos sits next
* to x, so the stack node cannot share its charge onto x while clk is high.
.subckt mmd_nand2 a b clk x vdd vss
Npa pc a vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one gate load
Npb pc b vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one gate load
Nc x clk pc vdd pmos_lvt l=20n nfin=1 $ clocked pull-up
Nna x a na vss nmos_lvt l=20n nfin=1 $ two in series
Nnb na b vss vss nmos_lvt l=20n nfin=1 $ two in series
Cw_pc pc vss {0.15f*wire}
Cw_na na vss {0.15f*wire}
.ends mmd_nand2

.subckt mmd_nand3 a b c clk x vdd vss
Npa pc a vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one gate load
Npb pc b vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one gate load
Npc pc c vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one gate load
Nc x clk pc vdd pmos_lvt l=20n nfin=1 $ clocked pull-up
Nna x a na vss nmos_lvt l=20n nfin=2 $ three in series
Nnb na b nb vss nmos_lvt l=20n nfin=2 $ three in series
Nnc nb c vss vss nmos_lvt l=20n nfin=2 $ three in series
Cw_pc pc vss {0.15f*wire}
Cw_na na vss {0.15f*wire}
Cw_nb nb vss {0.15f*wire}
.ends mmd_nand3

.subckt mmd_nor2 a b clk x vdd vss
Npa pa a vdd vdd pmos_lvt l=20n nfin=1 $ slow cell, three in series
Npb pc b pa vdd pmos_lvt l=20n nfin=1 $ slow cell, three in series
Nc x clk pc vdd pmos_lvt l=20n nfin=1 $ slow cell, three in series
Nna x a vss vss nmos_lvt l=20n nfin=1 $ minimum pull-down
Nnb x b vss vss nmos_lvt l=20n nfin=1 $ minimum pull-down
Cw_pa pa vss {0.15f*wire}
Cw_pc pc vss {0.15f*wire}
.ends mmd_nor2

* x = not (p and (a or h))
.subckt mmd_oai21 p a h clk x vdd vss
Npp pc p vdd vdd pmos_lvt l=20n nfin=1 $ slow cell, minimum
Npa pa a vdd vdd pmos_lvt l=20n nfin=1 $ slow cell, minimum
Nph pc h pa vdd pmos_lvt l=20n nfin=1 $ slow cell, minimum
Nc x clk pc vdd pmos_lvt l=20n nfin=1 $ slow cell, minimum
Nnp x p na vss nmos_lvt l=20n nfin=1 $ slow cell, minimum
Nna na a vss vss nmos_lvt l=20n nfin=1 $ slow cell, minimum
Nnh na h vss vss nmos_lvt l=20n nfin=1 $ slow cell, minimum
Cw_pc pc vss {0.15f*wire}
Cw_pa pa vss {0.15f*wire}
Cw_na na vss {0.15f*wire}
.ends mmd_oai21

.subckt mmd_inv_clocked a clk x vdd vss
Np pc a vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nc x clk pc vdd pmos_lvt l=20n nfin=1 $ clocked pull-up
Nn x a vss vss nmos_lvt l=20n nfin=1 $ minimum
Cw_pc pc vss {0.15f*wire}
.ends mmd_inv_clocked

* TSPC back end, rising edge: q takes x when clk rises and floats while clk is low
.subckt mmd_back x clk q vdd vss nq=1
Np3 y clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge
Nn2 y x n2 vss nmos_lvt l=20n nfin=2 $ y falls before the q pull-down acts
Nn3 n2 clk vss vss nmos_lvt l=20n nfin=2 $ y falls before the q pull-down acts
Np4 q y vdd vdd pmos_lvt l=20n nfin={nq} $ output drive set per use
Nn4 q clk n3 vss nmos_lvt l=20n nfin=1 $ small, limits the dip of a high q at the edge
Nn5 n3 y vss vss nmos_lvt l=20n nfin=1 $ small, limits the dip of a high q at the edge
Cw_y y vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_n3 n3 vss {0.15f*wire}
.ends mmd_back

* Back end with keepers, for the slow cells whose clock phases last
* longer than about 0.5 ns. The y keeper returns through the clocked
* foot, so it never fights the precharge.
.subckt mmd_back_kept x clk q qb vdd vss
Np3 y clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge
Nn2 y x n2 vss nmos_lvt l=20n nfin=2 $ beats the y keeper
Nn3 n2 clk vss vss nmos_lvt l=20n nfin=2 $ beats the y keeper
Np4 q y vdd vdd pmos_lvt l=20n nfin=2 $ beats the q keeper
Nn4 q clk n3 vss nmos_lvt l=20n nfin=2 $ beats the q keeper
Nn5 n3 y vss vss nmos_lvt l=20n nfin=2 $ beats the q keeper
Nip qb q vdd vdd pmos_lvt l=20n nfin=2 $ next cell clock or logic load
Nin qb q vss vss nmos_lvt l=20n nfin=2 $ next cell clock or logic load
Nkqp q qb vdd vdd pmos_lvt l=60n nfin=1 $ weak keeper
Nkqn q qb vss vss nmos_lvt l=60n nfin=1 $ weak keeper
Nkyp y q vdd vdd pmos_lvt l=60n nfin=1 $ weak keeper
Nkyn y q n2 vss nmos_lvt l=160n nfin=1 $ very weak, so y cannot fall before q at the edge
Cw_y y vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_n3 n3 vss {0.15f*wire}
.ends mmd_back_kept

.subckt mmd_inv a y vdd vss np=1 nn=1
Np y a vdd vdd pmos_lvt l=20n nfin={np} $ size set per use
Nn y a vss vss nmos_lvt l=20n nfin={nn} $ size set per use
.ends mmd_inv

* 2/3 cell, first stage. a toggles on every clk edge, s adds one clk
* period once a cycle, m marks the cycle for the cell before.
.subckt mmd_cell_fast clk mi p a m mb vdd vss
Xga ab sb clk xa vdd vss mmd_nand2
Xfa xa clk ab vdd vss mmd_back nq=2
Xia ab a vdd vss mmd_inv np=3 nn=2
Xgs a mi p clk xs vdd vss mmd_nand3
Xfs xs clk sb vdd vss mmd_back nq=1
Xgm a mi clk xm vdd vss mmd_nand2
Xfm xm clk mb vdd vss mmd_back nq=2
Xim mb m vdd vss mmd_inv np=2 nn=2
Cw_xa xa vss {0.15f*wire}
Cw_ab ab vss {0.15f*wire}
Cw_xs xs vss {0.15f*wire}
Cw_sb sb vss {0.15f*wire}
Cw_xm xm vss {0.15f*wire}
.ends mmd_cell_fast

* 2/3 cell with kept nodes
.subckt mmd_cell clk mi p a m vdd vss
Xga ab sb clk xa vdd vss mmd_nand2
Xfa xa clk ab a vdd vss mmd_back_kept
Xgs a mi p clk xs vdd vss mmd_nand3
Xfs xs clk sb s vdd vss mmd_back_kept
Xgm a mi clk xm vdd vss mmd_nand2
Xfm xm clk mb m vdd vss mmd_back_kept
Cw_xa xa vss {0.15f*wire}
Cw_ab ab vss {0.15f*wire}
Cw_xs xs vss {0.15f*wire}
Cw_sb sb vss {0.15f*wire}
Cw_s s vss {0.15f*wire}
Cw_xm xm vss {0.15f*wire}
Cw_mb mb vss {0.15f*wire}
.ends mmd_cell

* Last cell. Its modulus input is always active. While hold is high (ratios
* 8 to 15) it sits in the state it has at the end of a 16-to-31 cycle, with
* the swallow flag following p, so it restarts in phase when p4 rises.
.subckt mmd_last clk p hold holdb mi vdd vss
Xga ab sb holdb clk xa vdd vss mmd_nand3
Xfa xa clk ab a vdd vss mmd_back_kept
Xgs p a hold clk xs vdd vss mmd_oai21
Xfs xs clk sb s vdd vss mmd_back_kept
Xgm a hold clk xm vdd vss mmd_nor2
Xfm xm clk mb m vdd vss mmd_back_kept
Nmp1 mi mb vdd vdd pmos_lvt l=20n nfin=1 $ static nand, one gate load
Nmp2 mi holdb vdd vdd pmos_lvt l=20n nfin=1 $ static nand, one gate load
Nmn1 mi mb mn vss nmos_lvt l=20n nfin=1 $ static nand, one gate load
Nmn2 mn holdb vss vss nmos_lvt l=20n nfin=1 $ static nand, one gate load
Cw_xa xa vss {0.15f*wire}
Cw_ab ab vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_xs xs vss {0.15f*wire}
Cw_sb sb vss {0.15f*wire}
Cw_s s vss {0.15f*wire}
Cw_xm xm vss {0.15f*wire}
Cw_mb mb vss {0.15f*wire}
Cw_m m vss {0.15f*wire}
Cw_mn mn vss {0.15f*wire}
.ends mmd_last

* Falling-edge TSPC flop, q = not d taken when clk falls
.subckt mmd_fall d clk q vdd vss
Np1 x d vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nc1 x clk k1 vss nmos_lvt l=20n nfin=1 $ clocked pull-down, next to x
Nn1 k1 d vss vss nmos_lvt l=20n nfin=1 $ minimum
Nc2 k2 clk vdd vdd pmos_lvt l=20n nfin=2 $ two pmos in series
Np2 y x k2 vdd pmos_lvt l=20n nfin=2 $ two pmos in series
Nd2 y clk vss vss nmos_lvt l=20n nfin=1 $ predischarge
Nc3 k3 clk vdd vdd pmos_lvt l=20n nfin=3 $ drives the output nand
Np3 q y k3 vdd pmos_lvt l=20n nfin=3 $ drives the output nand
Nn3 q y vss vss nmos_lvt l=20n nfin=2 $ drives the output nand
Cw_x x vss {0.15f*wire}
Cw_k1 k1 vss {0.15f*wire}
Cw_k2 k2 vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
Cw_k3 k3 vss {0.15f*wire}
.ends mmd_fall

.subckt mmd clk p0 p1 p2 p3 p4 div vdd vss
* chain of 2/3 cells, each clocked by the one before
Xc0 clk m1 p0 a0 m0 mb0 vdd vss mmd_cell_fast
Xc1 a0 m2 p1 a1 m1 vdd vss mmd_cell
Xc2 a1 mi2 p2 a2 m2 vdd vss mmd_cell
Xc3 a2 p3 hold holdb mi2 vdd vss mmd_last

* Register p4 on the cycle mark, as the cells take p0 to p3 at the
* same point, so that every bit acts with the same one-cycle latency.
Xg4 p4 m0 x4 vdd vss mmd_inv_clocked
Xf4 x4 m0 hold holdb vdd vss mmd_back_kept

* Stretch the mark to 1.5 clk periods. The falling-edge copy overlaps m0,
* so the output cannot glitch where the two meet.
Xfr m0 clk rfb vdd vss mmd_fall
Ndp1 div mb0 vdd vdd pmos_lvt l=20n nfin=4 $ detector inputs, logic pair and wire
Ndp2 div rfb vdd vdd pmos_lvt l=20n nfin=4 $ detector inputs, logic pair and wire
Ndn1 div mb0 dn vss nmos_lvt l=20n nfin=4 $ two in series
Ndn2 dn rfb vss vss nmos_lvt l=20n nfin=4 $ two in series

Cw_a0 a0 vss {0.15f*wire}
Cw_m0 m0 vss {0.15f*wire}
Cw_mb0 mb0 vss {0.15f*wire}
Cw_a1 a1 vss {0.15f*wire}
Cw_m1 m1 vss {0.15f*wire}
Cw_a2 a2 vss {0.15f*wire}
Cw_m2 m2 vss {0.15f*wire}
Cw_mi2 mi2 vss {0.15f*wire}
Cw_hold hold vss {0.15f*wire}
Cw_holdb holdb vss {0.15f*wire}
Cw_x4 x4 vss {0.15f*wire}
Cw_rfb rfb vss {0.15f*wire}
Cw_dn dn vss {0.15f*wire}
.ends mmd
