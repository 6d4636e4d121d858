* Loads that do not count

.subckt pair in out vdd vss
Rsmall in small {1k*rscale}
Rsupply small to_supply {1k*rscale}
Rcoupled to_supply coupled {1k*rscale}
Rout coupled out {1k*rscale}
Cw_small small vss {0.1f*wire}
Cw_to_supply to_supply vdd {0.15f*wire}
Cc_coupled coupled small {0.6f*wire}
Cbig coupled vss {2p*cscale}
.ends pair
