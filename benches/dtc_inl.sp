* DTC code sweep for INL and DNL

* Supplies
Vdd vdd 0 {vdd}
Vdtc vdd_dtc 0 {vdd}

* Reference through a source resistor and a driver pair
* It runs at 500 MHz to shorten the sweep. This holds at tt only, where the chain is idle about
* 1.1 ns after each edge and the code changes 1.6 ns after it.
Vref ref_src 0 pulse(0 {vdd} 0.291n 18p 18p 0.982n 2.0n)
Rref ref_src ref_r {300*rscale}
Np_ref1 ref_b ref_r vdd vdd pmos_lvt l=20n nfin=2
Nn_ref1 ref_b ref_r 0 0 nmos_lvt l=20n nfin=2
Np_ref2 in ref_b vdd vdd pmos_lvt l=20n nfin=4
Nn_ref2 in ref_b 0 0 nmos_lvt l=20n nfin=4
Cw_ref_b ref_b 0 {0.15f*wire}
Cw_in in 0 {1f*wire}

* Code bits, changed late in each cycle through inverter pairs
Vc0 c0_src 0 pwl(0 {vdd*0} 1.900n {vdd*0} 1.920n {vdd*0} 3.900n {vdd*0} 3.920n {vdd*0} 5.900n {vdd*0} 5.920n {vdd*0} 7.900n {vdd*0} 7.920n {vdd*0} 9.900n {vdd*0} 9.920n {vdd*0} 11.900n {vdd*0} 11.920n {vdd*0} 13.900n {vdd*0} 13.920n {vdd*0} 15.900n {vdd*0} 15.920n {vdd*0} 17.900n {vdd*0} 17.920n {vdd*0} 19.900n {vdd*0} 19.920n {vdd*0} 21.900n {vdd*0} 21.920n {vdd*0} 23.900n {vdd*0} 23.920n {vdd*0} 25.900n {vdd*0} 25.920n {vdd*0} 27.900n {vdd*0} 27.920n {vdd*0} 29.900n {vdd*0} 29.920n {vdd*0} 31.900n {vdd*0} 31.920n {vdd*0} 33.900n {vdd*0} 33.920n {vdd*0} 35.900n {vdd*0} 35.920n {vdd*0} 37.900n {vdd*0} 37.920n {vdd*0} 39.900n {vdd*0} 39.920n {vdd*0} 41.900n {vdd*0} 41.920n {vdd*0} 43.900n {vdd*0} 43.920n {vdd*0} 45.900n {vdd*0} 45.920n {vdd*0} 47.900n {vdd*0} 47.920n {vdd*0} 49.900n {vdd*0} 49.920n {vdd*0} 51.900n {vdd*0} 51.920n {vdd*0} 53.900n {vdd*0} 53.920n {vdd*0} 55.900n {vdd*0} 55.920n {vdd*0} 57.900n {vdd*0} 57.920n {vdd*0} 59.900n {vdd*0} 59.920n {vdd*0} 61.900n {vdd*0} 61.920n {vdd*0} 63.900n {vdd*0} 63.920n {vdd*1} 65.900n {vdd*1} 65.920n {vdd*1} 67.900n {vdd*1} 67.920n {vdd*0} 69.900n {vdd*0} 69.920n {vdd*1} 71.900n {vdd*1} 71.920n {vdd*0} 73.900n {vdd*0} 73.920n {vdd*1} 75.900n {vdd*1} 75.920n {vdd*0} 77.900n {vdd*0} 77.920n {vdd*1} 79.900n {vdd*1} 79.920n {vdd*0} 81.900n {vdd*0} 81.920n {vdd*1} 83.900n {vdd*1} 83.920n {vdd*0} 85.900n {vdd*0} 85.920n {vdd*1} 87.900n {vdd*1} 87.920n {vdd*0} 89.900n {vdd*0} 89.920n {vdd*1} 91.900n {vdd*1} 91.920n {vdd*0} 93.900n {vdd*0} 93.920n {vdd*1} 95.900n {vdd*1} 95.920n {vdd*0} 97.900n {vdd*0} 97.920n {vdd*1} 99.900n {vdd*1} 99.920n {vdd*0} 101.900n {vdd*0} 101.920n {vdd*1} 103.900n {vdd*1} 103.920n {vdd*0} 105.900n {vdd*0} 105.920n {vdd*1} 107.900n {vdd*1} 107.920n {vdd*0} 109.900n {vdd*0} 109.920n {vdd*1} 111.900n {vdd*1} 111.920n {vdd*0} 113.900n {vdd*0} 113.920n {vdd*1} 115.900n {vdd*1} 115.920n {vdd*0} 117.900n {vdd*0} 117.920n {vdd*1} 119.900n {vdd*1} 119.920n {vdd*0} 121.900n {vdd*0} 121.920n {vdd*1} 123.900n {vdd*1} 123.920n {vdd*0} 125.900n {vdd*0} 125.920n {vdd*1})
Rc0 c0_src c0_r {300*rscale}
Np_c0a c0_b c0_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c0a c0_b c0_r 0 0 nmos_lvt l=20n nfin=2
Np_c0b c0 c0_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c0b c0 c0_b 0 0 nmos_lvt l=20n nfin=2
Cw_c0_b c0_b 0 {0.15f*wire}
Cw_c0 c0 0 {0.6f*wire}
Vc1 c1_src 0 pwl(0 {vdd*0} 1.900n {vdd*0} 1.920n {vdd*0} 3.900n {vdd*0} 3.920n {vdd*0} 5.900n {vdd*0} 5.920n {vdd*0} 7.900n {vdd*0} 7.920n {vdd*0} 9.900n {vdd*0} 9.920n {vdd*0} 11.900n {vdd*0} 11.920n {vdd*0} 13.900n {vdd*0} 13.920n {vdd*0} 15.900n {vdd*0} 15.920n {vdd*0} 17.900n {vdd*0} 17.920n {vdd*0} 19.900n {vdd*0} 19.920n {vdd*0} 21.900n {vdd*0} 21.920n {vdd*0} 23.900n {vdd*0} 23.920n {vdd*0} 25.900n {vdd*0} 25.920n {vdd*0} 27.900n {vdd*0} 27.920n {vdd*0} 29.900n {vdd*0} 29.920n {vdd*0} 31.900n {vdd*0} 31.920n {vdd*0} 33.900n {vdd*0} 33.920n {vdd*0} 35.900n {vdd*0} 35.920n {vdd*0} 37.900n {vdd*0} 37.920n {vdd*0} 39.900n {vdd*0} 39.920n {vdd*0} 41.900n {vdd*0} 41.920n {vdd*0} 43.900n {vdd*0} 43.920n {vdd*0} 45.900n {vdd*0} 45.920n {vdd*0} 47.900n {vdd*0} 47.920n {vdd*0} 49.900n {vdd*0} 49.920n {vdd*0} 51.900n {vdd*0} 51.920n {vdd*0} 53.900n {vdd*0} 53.920n {vdd*0} 55.900n {vdd*0} 55.920n {vdd*0} 57.900n {vdd*0} 57.920n {vdd*0} 59.900n {vdd*0} 59.920n {vdd*0} 61.900n {vdd*0} 61.920n {vdd*0} 63.900n {vdd*0} 63.920n {vdd*1} 65.900n {vdd*1} 65.920n {vdd*0} 67.900n {vdd*0} 67.920n {vdd*1} 69.900n {vdd*1} 69.920n {vdd*1} 71.900n {vdd*1} 71.920n {vdd*0} 73.900n {vdd*0} 73.920n {vdd*0} 75.900n {vdd*0} 75.920n {vdd*1} 77.900n {vdd*1} 77.920n {vdd*1} 79.900n {vdd*1} 79.920n {vdd*0} 81.900n {vdd*0} 81.920n {vdd*0} 83.900n {vdd*0} 83.920n {vdd*1} 85.900n {vdd*1} 85.920n {vdd*1} 87.900n {vdd*1} 87.920n {vdd*0} 89.900n {vdd*0} 89.920n {vdd*0} 91.900n {vdd*0} 91.920n {vdd*1} 93.900n {vdd*1} 93.920n {vdd*1} 95.900n {vdd*1} 95.920n {vdd*0} 97.900n {vdd*0} 97.920n {vdd*0} 99.900n {vdd*0} 99.920n {vdd*1} 101.900n {vdd*1} 101.920n {vdd*1} 103.900n {vdd*1} 103.920n {vdd*0} 105.900n {vdd*0} 105.920n {vdd*0} 107.900n {vdd*0} 107.920n {vdd*1} 109.900n {vdd*1} 109.920n {vdd*1} 111.900n {vdd*1} 111.920n {vdd*0} 113.900n {vdd*0} 113.920n {vdd*0} 115.900n {vdd*0} 115.920n {vdd*1} 117.900n {vdd*1} 117.920n {vdd*1} 119.900n {vdd*1} 119.920n {vdd*0} 121.900n {vdd*0} 121.920n {vdd*0} 123.900n {vdd*0} 123.920n {vdd*1} 125.900n {vdd*1} 125.920n {vdd*1})
Rc1 c1_src c1_r {300*rscale}
Np_c1a c1_b c1_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c1a c1_b c1_r 0 0 nmos_lvt l=20n nfin=2
Np_c1b c1 c1_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c1b c1 c1_b 0 0 nmos_lvt l=20n nfin=2
Cw_c1_b c1_b 0 {0.15f*wire}
Cw_c1 c1 0 {0.6f*wire}
Vc2 c2_src 0 pwl(0 {vdd*0} 1.900n {vdd*0} 1.920n {vdd*0} 3.900n {vdd*0} 3.920n {vdd*0} 5.900n {vdd*0} 5.920n {vdd*0} 7.900n {vdd*0} 7.920n {vdd*0} 9.900n {vdd*0} 9.920n {vdd*0} 11.900n {vdd*0} 11.920n {vdd*0} 13.900n {vdd*0} 13.920n {vdd*0} 15.900n {vdd*0} 15.920n {vdd*0} 17.900n {vdd*0} 17.920n {vdd*0} 19.900n {vdd*0} 19.920n {vdd*0} 21.900n {vdd*0} 21.920n {vdd*0} 23.900n {vdd*0} 23.920n {vdd*0} 25.900n {vdd*0} 25.920n {vdd*0} 27.900n {vdd*0} 27.920n {vdd*0} 29.900n {vdd*0} 29.920n {vdd*0} 31.900n {vdd*0} 31.920n {vdd*0} 33.900n {vdd*0} 33.920n {vdd*0} 35.900n {vdd*0} 35.920n {vdd*0} 37.900n {vdd*0} 37.920n {vdd*0} 39.900n {vdd*0} 39.920n {vdd*0} 41.900n {vdd*0} 41.920n {vdd*0} 43.900n {vdd*0} 43.920n {vdd*0} 45.900n {vdd*0} 45.920n {vdd*0} 47.900n {vdd*0} 47.920n {vdd*0} 49.900n {vdd*0} 49.920n {vdd*0} 51.900n {vdd*0} 51.920n {vdd*0} 53.900n {vdd*0} 53.920n {vdd*0} 55.900n {vdd*0} 55.920n {vdd*0} 57.900n {vdd*0} 57.920n {vdd*0} 59.900n {vdd*0} 59.920n {vdd*0} 61.900n {vdd*0} 61.920n {vdd*0} 63.900n {vdd*0} 63.920n {vdd*1} 65.900n {vdd*1} 65.920n {vdd*0} 67.900n {vdd*0} 67.920n {vdd*0} 69.900n {vdd*0} 69.920n {vdd*0} 71.900n {vdd*0} 71.920n {vdd*1} 73.900n {vdd*1} 73.920n {vdd*1} 75.900n {vdd*1} 75.920n {vdd*1} 77.900n {vdd*1} 77.920n {vdd*1} 79.900n {vdd*1} 79.920n {vdd*0} 81.900n {vdd*0} 81.920n {vdd*0} 83.900n {vdd*0} 83.920n {vdd*0} 85.900n {vdd*0} 85.920n {vdd*0} 87.900n {vdd*0} 87.920n {vdd*1} 89.900n {vdd*1} 89.920n {vdd*1} 91.900n {vdd*1} 91.920n {vdd*1} 93.900n {vdd*1} 93.920n {vdd*1} 95.900n {vdd*1} 95.920n {vdd*0} 97.900n {vdd*0} 97.920n {vdd*0} 99.900n {vdd*0} 99.920n {vdd*0} 101.900n {vdd*0} 101.920n {vdd*0} 103.900n {vdd*0} 103.920n {vdd*1} 105.900n {vdd*1} 105.920n {vdd*1} 107.900n {vdd*1} 107.920n {vdd*1} 109.900n {vdd*1} 109.920n {vdd*1} 111.900n {vdd*1} 111.920n {vdd*0} 113.900n {vdd*0} 113.920n {vdd*0} 115.900n {vdd*0} 115.920n {vdd*0} 117.900n {vdd*0} 117.920n {vdd*0} 119.900n {vdd*0} 119.920n {vdd*1} 121.900n {vdd*1} 121.920n {vdd*1} 123.900n {vdd*1} 123.920n {vdd*1} 125.900n {vdd*1} 125.920n {vdd*1})
Rc2 c2_src c2_r {300*rscale}
Np_c2a c2_b c2_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c2a c2_b c2_r 0 0 nmos_lvt l=20n nfin=2
Np_c2b c2 c2_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c2b c2 c2_b 0 0 nmos_lvt l=20n nfin=2
Cw_c2_b c2_b 0 {0.15f*wire}
Cw_c2 c2 0 {0.6f*wire}
Vc3 c3_src 0 pwl(0 {vdd*0} 1.900n {vdd*0} 1.920n {vdd*0} 3.900n {vdd*0} 3.920n {vdd*0} 5.900n {vdd*0} 5.920n {vdd*0} 7.900n {vdd*0} 7.920n {vdd*0} 9.900n {vdd*0} 9.920n {vdd*0} 11.900n {vdd*0} 11.920n {vdd*0} 13.900n {vdd*0} 13.920n {vdd*0} 15.900n {vdd*0} 15.920n {vdd*0} 17.900n {vdd*0} 17.920n {vdd*0} 19.900n {vdd*0} 19.920n {vdd*0} 21.900n {vdd*0} 21.920n {vdd*0} 23.900n {vdd*0} 23.920n {vdd*0} 25.900n {vdd*0} 25.920n {vdd*0} 27.900n {vdd*0} 27.920n {vdd*0} 29.900n {vdd*0} 29.920n {vdd*0} 31.900n {vdd*0} 31.920n {vdd*0} 33.900n {vdd*0} 33.920n {vdd*0} 35.900n {vdd*0} 35.920n {vdd*0} 37.900n {vdd*0} 37.920n {vdd*0} 39.900n {vdd*0} 39.920n {vdd*0} 41.900n {vdd*0} 41.920n {vdd*0} 43.900n {vdd*0} 43.920n {vdd*0} 45.900n {vdd*0} 45.920n {vdd*0} 47.900n {vdd*0} 47.920n {vdd*0} 49.900n {vdd*0} 49.920n {vdd*0} 51.900n {vdd*0} 51.920n {vdd*0} 53.900n {vdd*0} 53.920n {vdd*0} 55.900n {vdd*0} 55.920n {vdd*0} 57.900n {vdd*0} 57.920n {vdd*0} 59.900n {vdd*0} 59.920n {vdd*0} 61.900n {vdd*0} 61.920n {vdd*0} 63.900n {vdd*0} 63.920n {vdd*1} 65.900n {vdd*1} 65.920n {vdd*0} 67.900n {vdd*0} 67.920n {vdd*0} 69.900n {vdd*0} 69.920n {vdd*0} 71.900n {vdd*0} 71.920n {vdd*0} 73.900n {vdd*0} 73.920n {vdd*0} 75.900n {vdd*0} 75.920n {vdd*0} 77.900n {vdd*0} 77.920n {vdd*0} 79.900n {vdd*0} 79.920n {vdd*1} 81.900n {vdd*1} 81.920n {vdd*1} 83.900n {vdd*1} 83.920n {vdd*1} 85.900n {vdd*1} 85.920n {vdd*1} 87.900n {vdd*1} 87.920n {vdd*1} 89.900n {vdd*1} 89.920n {vdd*1} 91.900n {vdd*1} 91.920n {vdd*1} 93.900n {vdd*1} 93.920n {vdd*1} 95.900n {vdd*1} 95.920n {vdd*0} 97.900n {vdd*0} 97.920n {vdd*0} 99.900n {vdd*0} 99.920n {vdd*0} 101.900n {vdd*0} 101.920n {vdd*0} 103.900n {vdd*0} 103.920n {vdd*0} 105.900n {vdd*0} 105.920n {vdd*0} 107.900n {vdd*0} 107.920n {vdd*0} 109.900n {vdd*0} 109.920n {vdd*0} 111.900n {vdd*0} 111.920n {vdd*1} 113.900n {vdd*1} 113.920n {vdd*1} 115.900n {vdd*1} 115.920n {vdd*1} 117.900n {vdd*1} 117.920n {vdd*1} 119.900n {vdd*1} 119.920n {vdd*1} 121.900n {vdd*1} 121.920n {vdd*1} 123.900n {vdd*1} 123.920n {vdd*1} 125.900n {vdd*1} 125.920n {vdd*1})
Rc3 c3_src c3_r {300*rscale}
Np_c3a c3_b c3_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c3a c3_b c3_r 0 0 nmos_lvt l=20n nfin=2
Np_c3b c3 c3_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c3b c3 c3_b 0 0 nmos_lvt l=20n nfin=2
Cw_c3_b c3_b 0 {0.15f*wire}
Cw_c3 c3 0 {0.6f*wire}
Vc4 c4_src 0 pwl(0 {vdd*0} 1.900n {vdd*0} 1.920n {vdd*0} 3.900n {vdd*0} 3.920n {vdd*0} 5.900n {vdd*0} 5.920n {vdd*0} 7.900n {vdd*0} 7.920n {vdd*0} 9.900n {vdd*0} 9.920n {vdd*0} 11.900n {vdd*0} 11.920n {vdd*0} 13.900n {vdd*0} 13.920n {vdd*0} 15.900n {vdd*0} 15.920n {vdd*0} 17.900n {vdd*0} 17.920n {vdd*0} 19.900n {vdd*0} 19.920n {vdd*0} 21.900n {vdd*0} 21.920n {vdd*0} 23.900n {vdd*0} 23.920n {vdd*0} 25.900n {vdd*0} 25.920n {vdd*0} 27.900n {vdd*0} 27.920n {vdd*0} 29.900n {vdd*0} 29.920n {vdd*0} 31.900n {vdd*0} 31.920n {vdd*0} 33.900n {vdd*0} 33.920n {vdd*0} 35.900n {vdd*0} 35.920n {vdd*0} 37.900n {vdd*0} 37.920n {vdd*0} 39.900n {vdd*0} 39.920n {vdd*0} 41.900n {vdd*0} 41.920n {vdd*0} 43.900n {vdd*0} 43.920n {vdd*0} 45.900n {vdd*0} 45.920n {vdd*0} 47.900n {vdd*0} 47.920n {vdd*0} 49.900n {vdd*0} 49.920n {vdd*0} 51.900n {vdd*0} 51.920n {vdd*0} 53.900n {vdd*0} 53.920n {vdd*0} 55.900n {vdd*0} 55.920n {vdd*0} 57.900n {vdd*0} 57.920n {vdd*0} 59.900n {vdd*0} 59.920n {vdd*0} 61.900n {vdd*0} 61.920n {vdd*0} 63.900n {vdd*0} 63.920n {vdd*1} 65.900n {vdd*1} 65.920n {vdd*0} 67.900n {vdd*0} 67.920n {vdd*0} 69.900n {vdd*0} 69.920n {vdd*0} 71.900n {vdd*0} 71.920n {vdd*0} 73.900n {vdd*0} 73.920n {vdd*0} 75.900n {vdd*0} 75.920n {vdd*0} 77.900n {vdd*0} 77.920n {vdd*0} 79.900n {vdd*0} 79.920n {vdd*0} 81.900n {vdd*0} 81.920n {vdd*0} 83.900n {vdd*0} 83.920n {vdd*0} 85.900n {vdd*0} 85.920n {vdd*0} 87.900n {vdd*0} 87.920n {vdd*0} 89.900n {vdd*0} 89.920n {vdd*0} 91.900n {vdd*0} 91.920n {vdd*0} 93.900n {vdd*0} 93.920n {vdd*0} 95.900n {vdd*0} 95.920n {vdd*1} 97.900n {vdd*1} 97.920n {vdd*1} 99.900n {vdd*1} 99.920n {vdd*1} 101.900n {vdd*1} 101.920n {vdd*1} 103.900n {vdd*1} 103.920n {vdd*1} 105.900n {vdd*1} 105.920n {vdd*1} 107.900n {vdd*1} 107.920n {vdd*1} 109.900n {vdd*1} 109.920n {vdd*1} 111.900n {vdd*1} 111.920n {vdd*1} 113.900n {vdd*1} 113.920n {vdd*1} 115.900n {vdd*1} 115.920n {vdd*1} 117.900n {vdd*1} 117.920n {vdd*1} 119.900n {vdd*1} 119.920n {vdd*1} 121.900n {vdd*1} 121.920n {vdd*1} 123.900n {vdd*1} 123.920n {vdd*1} 125.900n {vdd*1} 125.920n {vdd*1})
Rc4 c4_src c4_r {300*rscale}
Np_c4a c4_b c4_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c4a c4_b c4_r 0 0 nmos_lvt l=20n nfin=2
Np_c4b c4 c4_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c4b c4 c4_b 0 0 nmos_lvt l=20n nfin=2
Cw_c4_b c4_b 0 {0.15f*wire}
Cw_c4 c4 0 {0.6f*wire}
Vc5 c5_src 0 pwl(0 {vdd*0} 1.900n {vdd*0} 1.920n {vdd*1} 3.900n {vdd*1} 3.920n {vdd*0} 5.900n {vdd*0} 5.920n {vdd*1} 7.900n {vdd*1} 7.920n {vdd*0} 9.900n {vdd*0} 9.920n {vdd*1} 11.900n {vdd*1} 11.920n {vdd*0} 13.900n {vdd*0} 13.920n {vdd*1} 15.900n {vdd*1} 15.920n {vdd*0} 17.900n {vdd*0} 17.920n {vdd*1} 19.900n {vdd*1} 19.920n {vdd*0} 21.900n {vdd*0} 21.920n {vdd*1} 23.900n {vdd*1} 23.920n {vdd*0} 25.900n {vdd*0} 25.920n {vdd*1} 27.900n {vdd*1} 27.920n {vdd*0} 29.900n {vdd*0} 29.920n {vdd*1} 31.900n {vdd*1} 31.920n {vdd*0} 33.900n {vdd*0} 33.920n {vdd*1} 35.900n {vdd*1} 35.920n {vdd*0} 37.900n {vdd*0} 37.920n {vdd*1} 39.900n {vdd*1} 39.920n {vdd*0} 41.900n {vdd*0} 41.920n {vdd*1} 43.900n {vdd*1} 43.920n {vdd*0} 45.900n {vdd*0} 45.920n {vdd*1} 47.900n {vdd*1} 47.920n {vdd*0} 49.900n {vdd*0} 49.920n {vdd*1} 51.900n {vdd*1} 51.920n {vdd*0} 53.900n {vdd*0} 53.920n {vdd*1} 55.900n {vdd*1} 55.920n {vdd*0} 57.900n {vdd*0} 57.920n {vdd*1} 59.900n {vdd*1} 59.920n {vdd*0} 61.900n {vdd*0} 61.920n {vdd*1} 63.900n {vdd*1} 63.920n {vdd*1} 65.900n {vdd*1} 65.920n {vdd*0} 67.900n {vdd*0} 67.920n {vdd*0} 69.900n {vdd*0} 69.920n {vdd*0} 71.900n {vdd*0} 71.920n {vdd*0} 73.900n {vdd*0} 73.920n {vdd*0} 75.900n {vdd*0} 75.920n {vdd*0} 77.900n {vdd*0} 77.920n {vdd*0} 79.900n {vdd*0} 79.920n {vdd*0} 81.900n {vdd*0} 81.920n {vdd*0} 83.900n {vdd*0} 83.920n {vdd*0} 85.900n {vdd*0} 85.920n {vdd*0} 87.900n {vdd*0} 87.920n {vdd*0} 89.900n {vdd*0} 89.920n {vdd*0} 91.900n {vdd*0} 91.920n {vdd*0} 93.900n {vdd*0} 93.920n {vdd*0} 95.900n {vdd*0} 95.920n {vdd*0} 97.900n {vdd*0} 97.920n {vdd*0} 99.900n {vdd*0} 99.920n {vdd*0} 101.900n {vdd*0} 101.920n {vdd*0} 103.900n {vdd*0} 103.920n {vdd*0} 105.900n {vdd*0} 105.920n {vdd*0} 107.900n {vdd*0} 107.920n {vdd*0} 109.900n {vdd*0} 109.920n {vdd*0} 111.900n {vdd*0} 111.920n {vdd*0} 113.900n {vdd*0} 113.920n {vdd*0} 115.900n {vdd*0} 115.920n {vdd*0} 117.900n {vdd*0} 117.920n {vdd*0} 119.900n {vdd*0} 119.920n {vdd*0} 121.900n {vdd*0} 121.920n {vdd*0} 123.900n {vdd*0} 123.920n {vdd*0} 125.900n {vdd*0} 125.920n {vdd*0})
Rc5 c5_src c5_r {300*rscale}
Np_c5a c5_b c5_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c5a c5_b c5_r 0 0 nmos_lvt l=20n nfin=2
Np_c5b c5 c5_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c5b c5 c5_b 0 0 nmos_lvt l=20n nfin=2
Cw_c5_b c5_b 0 {0.15f*wire}
Cw_c5 c5 0 {0.6f*wire}
Vc6 c6_src 0 pwl(0 {vdd*0} 1.900n {vdd*0} 1.920n {vdd*0} 3.900n {vdd*0} 3.920n {vdd*1} 5.900n {vdd*1} 5.920n {vdd*1} 7.900n {vdd*1} 7.920n {vdd*0} 9.900n {vdd*0} 9.920n {vdd*0} 11.900n {vdd*0} 11.920n {vdd*1} 13.900n {vdd*1} 13.920n {vdd*1} 15.900n {vdd*1} 15.920n {vdd*0} 17.900n {vdd*0} 17.920n {vdd*0} 19.900n {vdd*0} 19.920n {vdd*1} 21.900n {vdd*1} 21.920n {vdd*1} 23.900n {vdd*1} 23.920n {vdd*0} 25.900n {vdd*0} 25.920n {vdd*0} 27.900n {vdd*0} 27.920n {vdd*1} 29.900n {vdd*1} 29.920n {vdd*1} 31.900n {vdd*1} 31.920n {vdd*0} 33.900n {vdd*0} 33.920n {vdd*0} 35.900n {vdd*0} 35.920n {vdd*1} 37.900n {vdd*1} 37.920n {vdd*1} 39.900n {vdd*1} 39.920n {vdd*0} 41.900n {vdd*0} 41.920n {vdd*0} 43.900n {vdd*0} 43.920n {vdd*1} 45.900n {vdd*1} 45.920n {vdd*1} 47.900n {vdd*1} 47.920n {vdd*0} 49.900n {vdd*0} 49.920n {vdd*0} 51.900n {vdd*0} 51.920n {vdd*1} 53.900n {vdd*1} 53.920n {vdd*1} 55.900n {vdd*1} 55.920n {vdd*0} 57.900n {vdd*0} 57.920n {vdd*0} 59.900n {vdd*0} 59.920n {vdd*1} 61.900n {vdd*1} 61.920n {vdd*1} 63.900n {vdd*1} 63.920n {vdd*1} 65.900n {vdd*1} 65.920n {vdd*0} 67.900n {vdd*0} 67.920n {vdd*0} 69.900n {vdd*0} 69.920n {vdd*0} 71.900n {vdd*0} 71.920n {vdd*0} 73.900n {vdd*0} 73.920n {vdd*0} 75.900n {vdd*0} 75.920n {vdd*0} 77.900n {vdd*0} 77.920n {vdd*0} 79.900n {vdd*0} 79.920n {vdd*0} 81.900n {vdd*0} 81.920n {vdd*0} 83.900n {vdd*0} 83.920n {vdd*0} 85.900n {vdd*0} 85.920n {vdd*0} 87.900n {vdd*0} 87.920n {vdd*0} 89.900n {vdd*0} 89.920n {vdd*0} 91.900n {vdd*0} 91.920n {vdd*0} 93.900n {vdd*0} 93.920n {vdd*0} 95.900n {vdd*0} 95.920n {vdd*0} 97.900n {vdd*0} 97.920n {vdd*0} 99.900n {vdd*0} 99.920n {vdd*0} 101.900n {vdd*0} 101.920n {vdd*0} 103.900n {vdd*0} 103.920n {vdd*0} 105.900n {vdd*0} 105.920n {vdd*0} 107.900n {vdd*0} 107.920n {vdd*0} 109.900n {vdd*0} 109.920n {vdd*0} 111.900n {vdd*0} 111.920n {vdd*0} 113.900n {vdd*0} 113.920n {vdd*0} 115.900n {vdd*0} 115.920n {vdd*0} 117.900n {vdd*0} 117.920n {vdd*0} 119.900n {vdd*0} 119.920n {vdd*0} 121.900n {vdd*0} 121.920n {vdd*0} 123.900n {vdd*0} 123.920n {vdd*0} 125.900n {vdd*0} 125.920n {vdd*0})
Rc6 c6_src c6_r {300*rscale}
Np_c6a c6_b c6_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c6a c6_b c6_r 0 0 nmos_lvt l=20n nfin=2
Np_c6b c6 c6_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c6b c6 c6_b 0 0 nmos_lvt l=20n nfin=2
Cw_c6_b c6_b 0 {0.15f*wire}
Cw_c6 c6 0 {0.6f*wire}
Vc7 c7_src 0 pwl(0 {vdd*0} 1.900n {vdd*0} 1.920n {vdd*0} 3.900n {vdd*0} 3.920n {vdd*0} 5.900n {vdd*0} 5.920n {vdd*0} 7.900n {vdd*0} 7.920n {vdd*1} 9.900n {vdd*1} 9.920n {vdd*1} 11.900n {vdd*1} 11.920n {vdd*1} 13.900n {vdd*1} 13.920n {vdd*1} 15.900n {vdd*1} 15.920n {vdd*0} 17.900n {vdd*0} 17.920n {vdd*0} 19.900n {vdd*0} 19.920n {vdd*0} 21.900n {vdd*0} 21.920n {vdd*0} 23.900n {vdd*0} 23.920n {vdd*1} 25.900n {vdd*1} 25.920n {vdd*1} 27.900n {vdd*1} 27.920n {vdd*1} 29.900n {vdd*1} 29.920n {vdd*1} 31.900n {vdd*1} 31.920n {vdd*0} 33.900n {vdd*0} 33.920n {vdd*0} 35.900n {vdd*0} 35.920n {vdd*0} 37.900n {vdd*0} 37.920n {vdd*0} 39.900n {vdd*0} 39.920n {vdd*1} 41.900n {vdd*1} 41.920n {vdd*1} 43.900n {vdd*1} 43.920n {vdd*1} 45.900n {vdd*1} 45.920n {vdd*1} 47.900n {vdd*1} 47.920n {vdd*0} 49.900n {vdd*0} 49.920n {vdd*0} 51.900n {vdd*0} 51.920n {vdd*0} 53.900n {vdd*0} 53.920n {vdd*0} 55.900n {vdd*0} 55.920n {vdd*1} 57.900n {vdd*1} 57.920n {vdd*1} 59.900n {vdd*1} 59.920n {vdd*1} 61.900n {vdd*1} 61.920n {vdd*1} 63.900n {vdd*1} 63.920n {vdd*1} 65.900n {vdd*1} 65.920n {vdd*0} 67.900n {vdd*0} 67.920n {vdd*0} 69.900n {vdd*0} 69.920n {vdd*0} 71.900n {vdd*0} 71.920n {vdd*0} 73.900n {vdd*0} 73.920n {vdd*0} 75.900n {vdd*0} 75.920n {vdd*0} 77.900n {vdd*0} 77.920n {vdd*0} 79.900n {vdd*0} 79.920n {vdd*0} 81.900n {vdd*0} 81.920n {vdd*0} 83.900n {vdd*0} 83.920n {vdd*0} 85.900n {vdd*0} 85.920n {vdd*0} 87.900n {vdd*0} 87.920n {vdd*0} 89.900n {vdd*0} 89.920n {vdd*0} 91.900n {vdd*0} 91.920n {vdd*0} 93.900n {vdd*0} 93.920n {vdd*0} 95.900n {vdd*0} 95.920n {vdd*0} 97.900n {vdd*0} 97.920n {vdd*0} 99.900n {vdd*0} 99.920n {vdd*0} 101.900n {vdd*0} 101.920n {vdd*0} 103.900n {vdd*0} 103.920n {vdd*0} 105.900n {vdd*0} 105.920n {vdd*0} 107.900n {vdd*0} 107.920n {vdd*0} 109.900n {vdd*0} 109.920n {vdd*0} 111.900n {vdd*0} 111.920n {vdd*0} 113.900n {vdd*0} 113.920n {vdd*0} 115.900n {vdd*0} 115.920n {vdd*0} 117.900n {vdd*0} 117.920n {vdd*0} 119.900n {vdd*0} 119.920n {vdd*0} 121.900n {vdd*0} 121.920n {vdd*0} 123.900n {vdd*0} 123.920n {vdd*0} 125.900n {vdd*0} 125.920n {vdd*0})
Rc7 c7_src c7_r {300*rscale}
Np_c7a c7_b c7_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c7a c7_b c7_r 0 0 nmos_lvt l=20n nfin=2
Np_c7b c7 c7_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c7b c7 c7_b 0 0 nmos_lvt l=20n nfin=2
Cw_c7_b c7_b 0 {0.15f*wire}
Cw_c7 c7 0 {0.6f*wire}
Vc8 c8_src 0 pwl(0 {vdd*0} 1.900n {vdd*0} 1.920n {vdd*0} 3.900n {vdd*0} 3.920n {vdd*0} 5.900n {vdd*0} 5.920n {vdd*0} 7.900n {vdd*0} 7.920n {vdd*0} 9.900n {vdd*0} 9.920n {vdd*0} 11.900n {vdd*0} 11.920n {vdd*0} 13.900n {vdd*0} 13.920n {vdd*0} 15.900n {vdd*0} 15.920n {vdd*1} 17.900n {vdd*1} 17.920n {vdd*1} 19.900n {vdd*1} 19.920n {vdd*1} 21.900n {vdd*1} 21.920n {vdd*1} 23.900n {vdd*1} 23.920n {vdd*1} 25.900n {vdd*1} 25.920n {vdd*1} 27.900n {vdd*1} 27.920n {vdd*1} 29.900n {vdd*1} 29.920n {vdd*1} 31.900n {vdd*1} 31.920n {vdd*0} 33.900n {vdd*0} 33.920n {vdd*0} 35.900n {vdd*0} 35.920n {vdd*0} 37.900n {vdd*0} 37.920n {vdd*0} 39.900n {vdd*0} 39.920n {vdd*0} 41.900n {vdd*0} 41.920n {vdd*0} 43.900n {vdd*0} 43.920n {vdd*0} 45.900n {vdd*0} 45.920n {vdd*0} 47.900n {vdd*0} 47.920n {vdd*1} 49.900n {vdd*1} 49.920n {vdd*1} 51.900n {vdd*1} 51.920n {vdd*1} 53.900n {vdd*1} 53.920n {vdd*1} 55.900n {vdd*1} 55.920n {vdd*1} 57.900n {vdd*1} 57.920n {vdd*1} 59.900n {vdd*1} 59.920n {vdd*1} 61.900n {vdd*1} 61.920n {vdd*1} 63.900n {vdd*1} 63.920n {vdd*1} 65.900n {vdd*1} 65.920n {vdd*0} 67.900n {vdd*0} 67.920n {vdd*0} 69.900n {vdd*0} 69.920n {vdd*0} 71.900n {vdd*0} 71.920n {vdd*0} 73.900n {vdd*0} 73.920n {vdd*0} 75.900n {vdd*0} 75.920n {vdd*0} 77.900n {vdd*0} 77.920n {vdd*0} 79.900n {vdd*0} 79.920n {vdd*0} 81.900n {vdd*0} 81.920n {vdd*0} 83.900n {vdd*0} 83.920n {vdd*0} 85.900n {vdd*0} 85.920n {vdd*0} 87.900n {vdd*0} 87.920n {vdd*0} 89.900n {vdd*0} 89.920n {vdd*0} 91.900n {vdd*0} 91.920n {vdd*0} 93.900n {vdd*0} 93.920n {vdd*0} 95.900n {vdd*0} 95.920n {vdd*0} 97.900n {vdd*0} 97.920n {vdd*0} 99.900n {vdd*0} 99.920n {vdd*0} 101.900n {vdd*0} 101.920n {vdd*0} 103.900n {vdd*0} 103.920n {vdd*0} 105.900n {vdd*0} 105.920n {vdd*0} 107.900n {vdd*0} 107.920n {vdd*0} 109.900n {vdd*0} 109.920n {vdd*0} 111.900n {vdd*0} 111.920n {vdd*0} 113.900n {vdd*0} 113.920n {vdd*0} 115.900n {vdd*0} 115.920n {vdd*0} 117.900n {vdd*0} 117.920n {vdd*0} 119.900n {vdd*0} 119.920n {vdd*0} 121.900n {vdd*0} 121.920n {vdd*0} 123.900n {vdd*0} 123.920n {vdd*0} 125.900n {vdd*0} 125.920n {vdd*0})
Rc8 c8_src c8_r {300*rscale}
Np_c8a c8_b c8_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c8a c8_b c8_r 0 0 nmos_lvt l=20n nfin=2
Np_c8b c8 c8_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c8b c8 c8_b 0 0 nmos_lvt l=20n nfin=2
Cw_c8_b c8_b 0 {0.15f*wire}
Cw_c8 c8 0 {0.6f*wire}
Vc9 c9_src 0 pwl(0 {vdd*0} 1.900n {vdd*0} 1.920n {vdd*0} 3.900n {vdd*0} 3.920n {vdd*0} 5.900n {vdd*0} 5.920n {vdd*0} 7.900n {vdd*0} 7.920n {vdd*0} 9.900n {vdd*0} 9.920n {vdd*0} 11.900n {vdd*0} 11.920n {vdd*0} 13.900n {vdd*0} 13.920n {vdd*0} 15.900n {vdd*0} 15.920n {vdd*0} 17.900n {vdd*0} 17.920n {vdd*0} 19.900n {vdd*0} 19.920n {vdd*0} 21.900n {vdd*0} 21.920n {vdd*0} 23.900n {vdd*0} 23.920n {vdd*0} 25.900n {vdd*0} 25.920n {vdd*0} 27.900n {vdd*0} 27.920n {vdd*0} 29.900n {vdd*0} 29.920n {vdd*0} 31.900n {vdd*0} 31.920n {vdd*1} 33.900n {vdd*1} 33.920n {vdd*1} 35.900n {vdd*1} 35.920n {vdd*1} 37.900n {vdd*1} 37.920n {vdd*1} 39.900n {vdd*1} 39.920n {vdd*1} 41.900n {vdd*1} 41.920n {vdd*1} 43.900n {vdd*1} 43.920n {vdd*1} 45.900n {vdd*1} 45.920n {vdd*1} 47.900n {vdd*1} 47.920n {vdd*1} 49.900n {vdd*1} 49.920n {vdd*1} 51.900n {vdd*1} 51.920n {vdd*1} 53.900n {vdd*1} 53.920n {vdd*1} 55.900n {vdd*1} 55.920n {vdd*1} 57.900n {vdd*1} 57.920n {vdd*1} 59.900n {vdd*1} 59.920n {vdd*1} 61.900n {vdd*1} 61.920n {vdd*1} 63.900n {vdd*1} 63.920n {vdd*1} 65.900n {vdd*1} 65.920n {vdd*0} 67.900n {vdd*0} 67.920n {vdd*0} 69.900n {vdd*0} 69.920n {vdd*0} 71.900n {vdd*0} 71.920n {vdd*0} 73.900n {vdd*0} 73.920n {vdd*0} 75.900n {vdd*0} 75.920n {vdd*0} 77.900n {vdd*0} 77.920n {vdd*0} 79.900n {vdd*0} 79.920n {vdd*0} 81.900n {vdd*0} 81.920n {vdd*0} 83.900n {vdd*0} 83.920n {vdd*0} 85.900n {vdd*0} 85.920n {vdd*0} 87.900n {vdd*0} 87.920n {vdd*0} 89.900n {vdd*0} 89.920n {vdd*0} 91.900n {vdd*0} 91.920n {vdd*0} 93.900n {vdd*0} 93.920n {vdd*0} 95.900n {vdd*0} 95.920n {vdd*0} 97.900n {vdd*0} 97.920n {vdd*0} 99.900n {vdd*0} 99.920n {vdd*0} 101.900n {vdd*0} 101.920n {vdd*0} 103.900n {vdd*0} 103.920n {vdd*0} 105.900n {vdd*0} 105.920n {vdd*0} 107.900n {vdd*0} 107.920n {vdd*0} 109.900n {vdd*0} 109.920n {vdd*0} 111.900n {vdd*0} 111.920n {vdd*0} 113.900n {vdd*0} 113.920n {vdd*0} 115.900n {vdd*0} 115.920n {vdd*0} 117.900n {vdd*0} 117.920n {vdd*0} 119.900n {vdd*0} 119.920n {vdd*0} 121.900n {vdd*0} 121.920n {vdd*0} 123.900n {vdd*0} 123.920n {vdd*0} 125.900n {vdd*0} 125.920n {vdd*0})
Rc9 c9_src c9_r {300*rscale}
Np_c9a c9_b c9_r vdd vdd pmos_lvt l=20n nfin=2
Nn_c9a c9_b c9_r 0 0 nmos_lvt l=20n nfin=2
Np_c9b c9 c9_b vdd vdd pmos_lvt l=20n nfin=2
Nn_c9b c9 c9_b 0 0 nmos_lvt l=20n nfin=2
Cw_c9_b c9_b 0 {0.15f*wire}
Cw_c9 c9 0 {0.6f*wire}

* Bias block from the chip's 10 uA reference, presets low
Iref 0 iref 10u
Rref_source iref 0 10Meg
Vpre pre_src 0 0
Rpre0 pre_src pre0 {300*rscale}
Rpre1 pre_src pre1 {300*rscale}
Xbias iref pre0 pre1 0 icp ivco ibuf idtc vpre vdd 0 bias
* Start the operating point near the mirror's levels, because at ff and -40 C every
* stepping method fails on this deck from a cold start.
.nodeset v(iref)=0.32 v(idtc)=0.28
Cw_iref iref 0 {1f*wire}
Cw_pre0 pre0 0 {0.6f*wire}
Cw_pre1 pre1 0 {0.6f*wire}
Cw_idtc idtc 0 {0.6f*wire}
Cw_vpre vpre 0 {0.6f*wire}

* Pump input diode and one ring tail unit on the other bias outputs
Nicp_load icp icp vdd vdd pmos_lvt l=100n nfin=10
Nunit_load unit_d ivco 0 0 nmos_lvt l=40n nfin=16
Runit_load vdd unit_d {10k*rscale}
Cw_icp icp 0 {0.6f*wire}
Cw_ivco ivco 0 {0.6f*wire}
Cw_ibuf ibuf 0 {0.6f*wire}
Cw_unit_d unit_d 0 {0.15f*wire}


* Device under test
Xdtc in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 idtc out vdd_dtc 0 dtc

* Load: about 6 fF of gates and the wire
Nn_load0 load0 out 0 0 nmos_lvt l=20n nfin=15
Np_load0 load0 out vdd vdd pmos_lvt l=20n nfin=15
Cw_load0 load0 0 {0.15f*wire}
Nn_load1 load1 out 0 0 nmos_lvt l=20n nfin=15
Np_load1 load1 out vdd vdd pmos_lvt l=20n nfin=15
Cw_load1 load1 0 {0.15f*wire}
Nn_load2 load2 out 0 0 nmos_lvt l=20n nfin=15
Np_load2 load2 out vdd vdd pmos_lvt l=20n nfin=15
Cw_load2 load2 0 {0.15f*wire}
Nn_load3 load3 out 0 0 nmos_lvt l=20n nfin=15
Np_load3 load3 out vdd vdd pmos_lvt l=20n nfin=15
Cw_load3 load3 0 {0.15f*wire}
Nn_load4 load4 out 0 0 nmos_lvt l=20n nfin=15
Np_load4 load4 out vdd vdd pmos_lvt l=20n nfin=15
Cw_load4 load4 0 {0.15f*wire}
Cw_out out 0 {0.6f*wire}

.options method=trap
.control
tran 1p 127.90n 0 2p
let half = mean(v(vdd))/2
echo code delay_ps
meas tran d0 trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
let dps = d0 * 1e12
echo sweep 0 $&dps
meas tran d1 trig v(in) val=$&half rise=2 targ v(out) val=$&half rise=2
let dps = d1 * 1e12
echo sweep 32 $&dps
meas tran d2 trig v(in) val=$&half rise=3 targ v(out) val=$&half rise=3
let dps = d2 * 1e12
echo sweep 64 $&dps
meas tran d3 trig v(in) val=$&half rise=4 targ v(out) val=$&half rise=4
let dps = d3 * 1e12
echo sweep 96 $&dps
meas tran d4 trig v(in) val=$&half rise=5 targ v(out) val=$&half rise=5
let dps = d4 * 1e12
echo sweep 128 $&dps
meas tran d5 trig v(in) val=$&half rise=6 targ v(out) val=$&half rise=6
let dps = d5 * 1e12
echo sweep 160 $&dps
meas tran d6 trig v(in) val=$&half rise=7 targ v(out) val=$&half rise=7
let dps = d6 * 1e12
echo sweep 192 $&dps
meas tran d7 trig v(in) val=$&half rise=8 targ v(out) val=$&half rise=8
let dps = d7 * 1e12
echo sweep 224 $&dps
meas tran d8 trig v(in) val=$&half rise=9 targ v(out) val=$&half rise=9
let dps = d8 * 1e12
echo sweep 256 $&dps
meas tran d9 trig v(in) val=$&half rise=10 targ v(out) val=$&half rise=10
let dps = d9 * 1e12
echo sweep 288 $&dps
meas tran d10 trig v(in) val=$&half rise=11 targ v(out) val=$&half rise=11
let dps = d10 * 1e12
echo sweep 320 $&dps
meas tran d11 trig v(in) val=$&half rise=12 targ v(out) val=$&half rise=12
let dps = d11 * 1e12
echo sweep 352 $&dps
meas tran d12 trig v(in) val=$&half rise=13 targ v(out) val=$&half rise=13
let dps = d12 * 1e12
echo sweep 384 $&dps
meas tran d13 trig v(in) val=$&half rise=14 targ v(out) val=$&half rise=14
let dps = d13 * 1e12
echo sweep 416 $&dps
meas tran d14 trig v(in) val=$&half rise=15 targ v(out) val=$&half rise=15
let dps = d14 * 1e12
echo sweep 448 $&dps
meas tran d15 trig v(in) val=$&half rise=16 targ v(out) val=$&half rise=16
let dps = d15 * 1e12
echo sweep 480 $&dps
meas tran d16 trig v(in) val=$&half rise=17 targ v(out) val=$&half rise=17
let dps = d16 * 1e12
echo sweep 512 $&dps
meas tran d17 trig v(in) val=$&half rise=18 targ v(out) val=$&half rise=18
let dps = d17 * 1e12
echo sweep 544 $&dps
meas tran d18 trig v(in) val=$&half rise=19 targ v(out) val=$&half rise=19
let dps = d18 * 1e12
echo sweep 576 $&dps
meas tran d19 trig v(in) val=$&half rise=20 targ v(out) val=$&half rise=20
let dps = d19 * 1e12
echo sweep 608 $&dps
meas tran d20 trig v(in) val=$&half rise=21 targ v(out) val=$&half rise=21
let dps = d20 * 1e12
echo sweep 640 $&dps
meas tran d21 trig v(in) val=$&half rise=22 targ v(out) val=$&half rise=22
let dps = d21 * 1e12
echo sweep 672 $&dps
meas tran d22 trig v(in) val=$&half rise=23 targ v(out) val=$&half rise=23
let dps = d22 * 1e12
echo sweep 704 $&dps
meas tran d23 trig v(in) val=$&half rise=24 targ v(out) val=$&half rise=24
let dps = d23 * 1e12
echo sweep 736 $&dps
meas tran d24 trig v(in) val=$&half rise=25 targ v(out) val=$&half rise=25
let dps = d24 * 1e12
echo sweep 768 $&dps
meas tran d25 trig v(in) val=$&half rise=26 targ v(out) val=$&half rise=26
let dps = d25 * 1e12
echo sweep 800 $&dps
meas tran d26 trig v(in) val=$&half rise=27 targ v(out) val=$&half rise=27
let dps = d26 * 1e12
echo sweep 832 $&dps
meas tran d27 trig v(in) val=$&half rise=28 targ v(out) val=$&half rise=28
let dps = d27 * 1e12
echo sweep 864 $&dps
meas tran d28 trig v(in) val=$&half rise=29 targ v(out) val=$&half rise=29
let dps = d28 * 1e12
echo sweep 896 $&dps
meas tran d29 trig v(in) val=$&half rise=30 targ v(out) val=$&half rise=30
let dps = d29 * 1e12
echo sweep 928 $&dps
meas tran d30 trig v(in) val=$&half rise=31 targ v(out) val=$&half rise=31
let dps = d30 * 1e12
echo sweep 960 $&dps
meas tran d31 trig v(in) val=$&half rise=32 targ v(out) val=$&half rise=32
let dps = d31 * 1e12
echo sweep 992 $&dps
meas tran d32 trig v(in) val=$&half rise=33 targ v(out) val=$&half rise=33
let dps = d32 * 1e12
echo sweep 1023 $&dps
meas tran d33 trig v(in) val=$&half rise=34 targ v(out) val=$&half rise=34
let dps = d33 * 1e12
echo sweep 1 $&dps
meas tran d34 trig v(in) val=$&half rise=35 targ v(out) val=$&half rise=35
let dps = d34 * 1e12
echo sweep 2 $&dps
meas tran d35 trig v(in) val=$&half rise=36 targ v(out) val=$&half rise=36
let dps = d35 * 1e12
echo sweep 3 $&dps
meas tran d36 trig v(in) val=$&half rise=37 targ v(out) val=$&half rise=37
let dps = d36 * 1e12
echo sweep 4 $&dps
meas tran d37 trig v(in) val=$&half rise=38 targ v(out) val=$&half rise=38
let dps = d37 * 1e12
echo sweep 5 $&dps
meas tran d38 trig v(in) val=$&half rise=39 targ v(out) val=$&half rise=39
let dps = d38 * 1e12
echo sweep 6 $&dps
meas tran d39 trig v(in) val=$&half rise=40 targ v(out) val=$&half rise=40
let dps = d39 * 1e12
echo sweep 7 $&dps
meas tran d40 trig v(in) val=$&half rise=41 targ v(out) val=$&half rise=41
let dps = d40 * 1e12
echo sweep 8 $&dps
meas tran d41 trig v(in) val=$&half rise=42 targ v(out) val=$&half rise=42
let dps = d41 * 1e12
echo sweep 9 $&dps
meas tran d42 trig v(in) val=$&half rise=43 targ v(out) val=$&half rise=43
let dps = d42 * 1e12
echo sweep 10 $&dps
meas tran d43 trig v(in) val=$&half rise=44 targ v(out) val=$&half rise=44
let dps = d43 * 1e12
echo sweep 11 $&dps
meas tran d44 trig v(in) val=$&half rise=45 targ v(out) val=$&half rise=45
let dps = d44 * 1e12
echo sweep 12 $&dps
meas tran d45 trig v(in) val=$&half rise=46 targ v(out) val=$&half rise=46
let dps = d45 * 1e12
echo sweep 13 $&dps
meas tran d46 trig v(in) val=$&half rise=47 targ v(out) val=$&half rise=47
let dps = d46 * 1e12
echo sweep 14 $&dps
meas tran d47 trig v(in) val=$&half rise=48 targ v(out) val=$&half rise=48
let dps = d47 * 1e12
echo sweep 15 $&dps
meas tran d48 trig v(in) val=$&half rise=49 targ v(out) val=$&half rise=49
let dps = d48 * 1e12
echo sweep 16 $&dps
meas tran d49 trig v(in) val=$&half rise=50 targ v(out) val=$&half rise=50
let dps = d49 * 1e12
echo sweep 17 $&dps
meas tran d50 trig v(in) val=$&half rise=51 targ v(out) val=$&half rise=51
let dps = d50 * 1e12
echo sweep 18 $&dps
meas tran d51 trig v(in) val=$&half rise=52 targ v(out) val=$&half rise=52
let dps = d51 * 1e12
echo sweep 19 $&dps
meas tran d52 trig v(in) val=$&half rise=53 targ v(out) val=$&half rise=53
let dps = d52 * 1e12
echo sweep 20 $&dps
meas tran d53 trig v(in) val=$&half rise=54 targ v(out) val=$&half rise=54
let dps = d53 * 1e12
echo sweep 21 $&dps
meas tran d54 trig v(in) val=$&half rise=55 targ v(out) val=$&half rise=55
let dps = d54 * 1e12
echo sweep 22 $&dps
meas tran d55 trig v(in) val=$&half rise=56 targ v(out) val=$&half rise=56
let dps = d55 * 1e12
echo sweep 23 $&dps
meas tran d56 trig v(in) val=$&half rise=57 targ v(out) val=$&half rise=57
let dps = d56 * 1e12
echo sweep 24 $&dps
meas tran d57 trig v(in) val=$&half rise=58 targ v(out) val=$&half rise=58
let dps = d57 * 1e12
echo sweep 25 $&dps
meas tran d58 trig v(in) val=$&half rise=59 targ v(out) val=$&half rise=59
let dps = d58 * 1e12
echo sweep 26 $&dps
meas tran d59 trig v(in) val=$&half rise=60 targ v(out) val=$&half rise=60
let dps = d59 * 1e12
echo sweep 27 $&dps
meas tran d60 trig v(in) val=$&half rise=61 targ v(out) val=$&half rise=61
let dps = d60 * 1e12
echo sweep 28 $&dps
meas tran d61 trig v(in) val=$&half rise=62 targ v(out) val=$&half rise=62
let dps = d61 * 1e12
echo sweep 29 $&dps
meas tran d62 trig v(in) val=$&half rise=63 targ v(out) val=$&half rise=63
let dps = d62 * 1e12
echo sweep 30 $&dps
meas tran d63 trig v(in) val=$&half rise=64 targ v(out) val=$&half rise=64
let dps = d63 * 1e12
echo sweep 31 $&dps
let high_out = v(out) gt half
let high_in = v(in) gt half
let n = length(high_out)
let rises_out = mean(high_out[1,n-1] * (1 - high_out[0,n-2])) * (n - 1)
let rises_in = mean(high_in[1,n-1] * (1 - high_in[0,n-2])) * (n - 1)
echo edges $&rises_in $&rises_out
meas tran supply avg i(Vdtc)
rusage time
.endc
.end
