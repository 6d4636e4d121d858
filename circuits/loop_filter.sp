* Loop filter
.subckt loop_filter vctrl wide wideb preset vpre vdd vss

* Zero and pole
Rz vctrl zero {21k*rscale}
Cl zero vss {10p*cscale}
Cf vctrl vss {0.67p*cscale}

* Wide mode: R_Z/2 across R_Z
* The resistor is 250 ohm short of R_Z/2 to absorb the gate's own resistance (200 to 310 ohm over the window).
Nn_wide vctrl wide shunt vss nmos_lvt l=20n nfin=32
Np_wide vctrl wideb shunt vdd pmos_lvt l=20n nfin=32
Rshunt shunt zero {10.5k*rscale-250}
Cw_shunt shunt vss {0.15f*wire}
Cw_zero zero vss {0.15f*wire}

* Preset to vpre
* Both ends of the filter are preset, so C_L does not have to charge through R_Z.
Np_preset_inv presetb preset vdd vdd pmos_lvt l=20n nfin=1
Nn_preset_inv presetb preset vss vss nmos_lvt l=20n nfin=1
Nn_preset vctrl preset vpre vss nmos_lvt l=20n nfin=4
Np_preset vctrl presetb vpre vdd pmos_lvt l=20n nfin=4
Nn_preset_zero zero preset vpre vss nmos_lvt l=20n nfin=4
Np_preset_zero zero presetb vpre vdd pmos_lvt l=20n nfin=4
Cw_presetb presetb vss {0.15f*wire}
.ends loop_filter
