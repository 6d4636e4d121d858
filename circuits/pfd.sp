* Phase-frequency detector
.subckt pfd ref div up upb dn dnb vdd vss
Xref ref rst upq vdd vss pfd_register
Xdiv div rst dnq vdd vss pfd_register

* NAND reset, stacks mirrored so up and dn see the same load
Np_nand_a rstb upq vdd vdd pmos_lvt l=20n nfin=1
Np_nand_b rstb dnq vdd vdd pmos_lvt l=20n nfin=1
Nn_nand_a rstb upq nand_mid_a vss nmos_lvt l=20n nfin=1
Nn_nand_b nand_mid_a dnq vss vss nmos_lvt l=20n nfin=1
Nn_nand_c rstb dnq nand_mid_b vss nmos_lvt l=20n nfin=1
Nn_nand_d nand_mid_b upq vss vss nmos_lvt l=20n nfin=1
Cw_rstb rstb vss {0.15f*wire}
Cw_nand_mid_a nand_mid_a vss {0.15f*wire}
Cw_nand_mid_b nand_mid_b vss {0.15f*wire}

* Delay the reset so both outputs pulse for at least 30 ps
Xdelay1 rstb rst_d1 vdd vss pfd_slow_inverter
Xdelay2 rst_d1 rst_d2 vdd vss pfd_slow_inverter
Np_rst rst rst_d2 vdd vdd pmos_lvt l=20n nfin=2
Nn_rst rst rst_d2 vss vss nmos_lvt l=20n nfin=2
Cw_rst_d1 rst_d1 vss {0.15f*wire}
Cw_rst_d2 rst_d2 vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}

* Drive the pump switches
Xup_out upq up upb vdd vss pfd_output
Xdn_out dnq dn dnb vdd vss pfd_output
Cw_upq upq vss {0.15f*wire}
Cw_dnq dnq vss {0.15f*wire}
.ends pfd

* Half-transparent register, set on the rising edge of in, cleared by rst
.subckt pfd_register in rst q vdd vss
* precharge x while in is low and rst is low
Np_pre_in pre in vdd vdd pmos_lvt l=20n nfin=2 $ small load on ref and div
Np_pre_rst x rst pre vdd pmos_lvt l=20n nfin=2
Nn_clear x rst vss vss nmos_lvt l=20n nfin=2

* Keep x static, since it floats for most of the cycle
Np_xinv xb x vdd vdd pmos_lvt l=20n nfin=1
Nn_xinv xb x vss vss nmos_lvt l=20n nfin=1
Np_xkeep x xb vdd vdd pmos_lvt l=40n nfin=1 $ weak, overridden by the clear
Nn_xkeep x xb vss vss nmos_lvt l=40n nfin=1 $ weak, overridden by the precharge

* evaluate y on the rising edge
Np_eval y x vdd vdd pmos_lvt l=20n nfin=2
Nn_eval_in y in mid vss nmos_lvt l=20n nfin=2 $ small load on ref and div
Nn_eval_x mid x vss vss nmos_lvt l=20n nfin=2

* Invert y and keep it
Np_q q y vdd vdd pmos_lvt l=20n nfin=2
Nn_q q y vss vss nmos_lvt l=20n nfin=2
Np_ykeep y q vdd vdd pmos_lvt l=40n nfin=1 $ weak, overridden by the evaluate stack
Nn_ykeep y q vss vss nmos_lvt l=40n nfin=1 $ weak, overridden by the pull-up

Cw_pre pre vss {0.15f*wire}
Cw_x x vss {0.15f*wire}
Cw_xb xb vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
.ends pfd_register

* Reset delay stage
.subckt pfd_slow_inverter in out vdd vss
Np out in vdd vdd pmos_lvt l=40n nfin=1 $ long gate sets the reset width
Nn out in vss vss nmos_lvt l=40n nfin=1
.ends pfd_slow_inverter

* Complementary outputs with matched delay
.subckt pfd_output q out outb vdd vss
* inverter path to out, pass-gate path to outb
Np_inv qb q vdd vdd pmos_lvt l=20n nfin=2
Nn_inv qb q vss vss nmos_lvt l=20n nfin=2
Np_pass qd vss q vdd pmos_lvt l=20n nfin=2 $ stands in for the inverter delay
Nn_pass qd vdd q vss nmos_lvt l=20n nfin=2

* Tie the two paths so out and outb cross together
Np_tie_a qb qd vdd vdd pmos_lvt l=20n nfin=1
Nn_tie_a qb qd vss vss nmos_lvt l=20n nfin=1
Np_tie_b qd qb vdd vdd pmos_lvt l=20n nfin=1
Nn_tie_b qd qb vss vss nmos_lvt l=20n nfin=1

* Drive 1.5 fF of switch gate plus wire
Np_out out qb vdd vdd pmos_lvt l=20n nfin=4
Nn_out out qb vss vss nmos_lvt l=20n nfin=4
Np_outb outb qd vdd vdd pmos_lvt l=20n nfin=4
Nn_outb outb qd vss vss nmos_lvt l=20n nfin=4

Cw_qb qb vss {0.15f*wire}
Cw_qd qd vss {0.15f*wire}
.ends pfd_output
