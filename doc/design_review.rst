Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below names the case that failed, how serious it was, the fix that went into the plan, and the test or run that now covers it. A second review of the plan added the cases R2-1 to R2-4. "Not covered yet" means that no test or run of the project exercises the case today.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 24 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-1
     - At N = 19.2 a DTC delay of +r VCO periods doubles the quantization error to about 167 ps instead of cancelling it, fld stays high and the gain walks to 0.
     - serious
     - The DTC delays by (1 - r) periods, code min(1023, floor((1 - r) G)), with r from the previous divider edge.
     - tests/rtl: tb_dtc_code (every residue at six gains) and tb_accumulator (each edge early by the residue). Loop bench, outside CI: the 150-cycle settling run locks with the transistor DTC (last 20 errors within 4.37 ps at tt), and a 20-cycle transistor run at tt corrected with the right sign in every cycle (README.md). Rows lock_typical and lock are open.
   * - DR-2
     - At N = 9.6 a code that changes while the edge is in the tap chain gives an extra PFD edge and a 4 ns slip.
     - serious
     - A pulse-forming input stage (chain idle from about 1.2 ns after the edge at ss) and the code loaded on the reference's falling edge.
     - Row dtc_clean_edges (dtc bench with the code sequence of N = 9.6). The code load on the falling edge: tb_dtc_code and benches/cosim_check.sp.
   * - DR-3
     - With fld held two cycles the loop returns to narrow mode too early and a 100 MHz hop misses 1 us.
     - serious
     - fld_hold holds wide for 64 reference cycles after the last fld, and switches on the reference's falling edge.
     - tests/rtl: tb_fld_hold. Loop bench: in the settling run at tt, fld was high in 8 cycles after the 100 ps step and wide held 73 cycles. Rows hop_lock and hop_speedup: not covered yet (model not built).
   * - DR-4
     - After a commanded hop the 8-of-64 rule declares loss of lock and a band search follows.
     - serious
     - No loss-of-lock judgement for 250 cycles after a CHANNEL write; a relock keeps band, G and vctrl.
     - Not covered yet: lock_detect and the sequencer are not built.
   * - DR-5
     - A 125-cycle transistor run can't meet its own lock test and takes 45 to 130 minutes a corner.
     - serious
     - A 150-cycle settling run with a behavioural ring and divider fitted at the corner, and 20 transistor cycles started in lock.
     - Loop bench (rows lock_typical and lock), run outside CI by make loop because it takes about 2.5 hours a corner. CPU times in README.md.
   * - DR-6
     - An unfiltered 10 uA mirror to the ring gives 14 to 27 ps of jitter.
     - serious
     - An RC filter of 100 kHz or lower on every mirror gate to the ring.
     - The filter is in circuits/bias.sp (64 kHz at tt, 99 kHz at ff). Row jitter: not covered yet (noise runs and model not built).
   * - DR-7
     - A bare V-to-I gives a local Kvco of 0.5 to 2 times its average, and the wide-mode margin falls to 37.7 degrees.
     - serious
     - A resistor-degenerated V-to-I on R_Z's resistor type.
     - The vco bench prints Kvco at three points: within 15 % of 0.9 GHz/V at tt, not at ss (0.68 to 0.71) or ff (1.10 to 1.30). Open, listed in signoff/pending. Row phase_margin: not covered yet.
   * - DR-8
     - The band plan's numbers end at 6.52 GHz and a resistor-set span against an iref-set step cuts the overlap to 0.227 at ss.
     - serious
     - tt range 1.75 to 6.4 GHz, and the DAC's unit current made as V/R on the V-to-I's resistor type.
     - Rows range_low, range_high and band_overlap (vco bench, three corners).
   * - DR-9
     - A plain binary search keeps the band below the target, and a count at 0.325 V alone can't tell a reachable channel from an unreachable one.
     - serious
     - Keep the nearest band, then count it at 0.20 and 0.45 V and report failure outside that reach.
     - Not covered yet: band_search is not built. Row prescaler_top: benches/vco_prescaler.sp gives no count error at tt, outside sign-off.
   * - DR-10
     - With 11 integer bits in G and a short DTC, LMS settles with clipped codes and cal_fail stays low.
     - moderate
     - G of 10 integer bits, code clipped at 1023, cal_fail after 256 cycles at a rail, DTC range of at least 512 ps at ff.
     - Rows dtc_range and dtc_gain_code (dtc bench: 570 ps and a share of 0.73 at ff). cal_fail: not covered yet (dtc_lms not built).
   * - DR-11
     - A falling-edge PFD against a rising-edge bang-bang flop aligns the wrong edges and LMS walks to a rail.
     - moderate
     - Every block acts on rising edges.
     - The pfd, dapd and bbpd benches use rising edges. The 20-cycle transistor run at tt corrected with the right sign (README.md).
   * - DR-12
     - The CI budget left out the loop bench's block runs, the mismatch seeds and the faults.
     - moderate
     - A core-minute table, with the block runs of one bench in parallel.
     - CI time recorded in README.md.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 24 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R2-1
     - The band search starts after 1 us, while the ring's filtered bias needs about 17 us to settle at tt (benches/bias.sp, ivco_startup_us = 16.7 at tt, 22.6 at ss). The first search step then counts a slow ring and keeps the wrong top bit.
     - serious
     - The sequencer must wait seven time constants of the slowest filter at ss (at least 25 us with the bias block as built) before the first count, or bypass the filter resistors during start-up. The model's cold start must include the bias settling.
     - The case holds for the bias block as built (bias bench at tt and ss). Not covered yet as a row: the sequencer and the model are not built, listed in signoff/pending.
   * - R2-2
     - On an integer channel the residue stays 0, so the DTC gain can't be observed, the bang-bang sign is constant and LMS walks G to a rail, raising cal_fail on a healthy loop.
     - serious
     - dtc_lms must freeze G while the fraction is zero (or within the tracking range of an integer), and the logic bench must hold an integer channel long and then hop to a fractional one.
     - Not covered yet: dtc_lms is not built, listed in signoff/pending.
   * - R2-3
     - A hop just beyond the current band's reach locks with vctrl above the control window, and no band search follows because the monitor count is right.
     - serious
     - On each CHANNEL write the sequencer compares the target with the band's stored counts at 0.20 and 0.45 V and starts a search when it lies outside, unless force_band is set.
     - Not covered yet: the sequencer is not built, listed in signoff/pending.
   * - R2-4
     - Threshold mismatch in the binary band DAC makes the step from band 15 to 16 vary from chip to chip, and the overlap can fall below 0.25 with no bench to see it.
     - moderate
     - A thermometer DAC of 31 equal units, and the mismatch bench reporting the least band overlap over its seeds.
     - The case holds at tt: with 10 mV of delvtrand on the 152 DAC units of bands 15 and 16, the least overlap over 12 fixed seeds is 0.244, and the step varies with a sigma of 27 % of its nominal 124.8 MHz (benches/vco_dac_mismatch.sp with seeds 1 to 12 written by scripts/dac_mismatch_seeds.py, schematic). The thermometer DAC and the mismatch bench are not built, listed in signoff/pending.
