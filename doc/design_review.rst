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
     - tests/rtl: tb_dtc_code (every residue at six gains) and tb_accumulator (each edge early by the residue). Loop bench in CI: at tt the settling run on the transistor front end settles (last 20 errors within 1.53 ps) and the ten-cycle transistor run answers the 8 ps reference step with charge against it, so row lock_typical is met. Row lock is open at ss and ff (signoff/pending).
   * - DR-2
     - At N = 9.6 a code that changes while the edge is in the tap chain gives an extra PFD edge and a 4 ns slip.
     - serious
     - A pulse-forming input stage (chain idle from about 1.2 ns after the edge at ss) and the code loaded on the reference's falling edge.
     - Row dtc_clean_edges (dtc bench with the code sequence of N = 9.6). The code load on the falling edge: tb_dtc_code and benches/cosim_check.sp.
   * - DR-3
     - With fld held two cycles the loop returns to narrow mode too early and a 100 MHz hop misses 1 us.
     - serious
     - fld_hold holds wide for 64 reference cycles after the last fld, and switches on the reference's falling edge.
     - tests/rtl: tb_fld_hold. Loop bench in CI: in the settling run at tt, fld was high in 6 cycles after the 100 ps step and wide held 39 cycles. Row hop_lock (model bench, CI run of commit 64e9edb): 0.416, 0.856 and 0.396 us at tt, ss and ff. Stretch row hop_speedup: 0.411 and 0.458 at tt and ff, 0.585 at ss, where it is missed.
   * - DR-4
     - After a commanded hop the 8-of-64 rule declares loss of lock and a band search follows.
     - serious
     - No loss-of-lock judgement for 250 cycles after a CHANNEL write; a relock keeps band, G and vctrl.
     - tests/rtl: tb_lock_detect (loss judged again 250 cycles after a CHANNEL write). Logic bench in sign-off, case hop_no_false_loss: a 100 MHz hop at 3.6 GHz locks in 0.352 us with loss_of_lock 0, no band search and the band unchanged (CI run of commit 64e9edb, model with the tt parameters).
   * - DR-5
     - A 125-cycle transistor run can't meet its own lock test and takes 45 to 130 minutes a corner.
     - serious
     - A settling run of at most 150 cycles with a behavioural ring and divider fitted at the corner, and transistor cycles started in lock (ten since R3-1).
     - Loop bench in sign-off (rows lock_typical and lock): 5,562 core-seconds and 64 minutes of wall time at tt. CPU times in README.md.
   * - DR-6
     - An unfiltered 10 uA mirror to the ring gives 14 to 27 ps of jitter.
     - serious
     - An RC filter of 100 kHz or lower on every mirror gate to the ring.
     - The filter is in circuits/bias.sp (64 kHz at tt, 99 kHz at ff). Row jitter: the model bench's noise runs (scripts/noise_runs.py) take the bias path's .noise at ivco and the V-to-I's output into the model, and the estimate is missed at every corner (12.47, 11.93 and 16.42 ps at tt, ss and ff by `signoff sim`, model from schematic noise runs), with the bias path leading: the filter's 1 Mohm resistor puts about 130 nV/rtHz on the mirror gate below the corner, and the ring moves 87.7 GHz/V with it at tt. A smaller resistor with a larger capacitor is the fix left open (signoff/pending, jitter).
   * - DR-7
     - A bare V-to-I gives a local Kvco of 0.5 to 2 times its average, and the wide-mode margin falls to 37.7 degrees.
     - serious
     - A resistor-degenerated V-to-I on R_Z's resistor type.
     - The vco bench prints Kvco at three points: within 15 % of 0.9 GHz/V at tt, not at ss (0.68 to 0.71) or ff (1.10 to 1.30). Open, listed in signoff/pending. Row phase_margin (model bench with the table of every band, CI run of commit 64e9edb): at least 51.06 degrees at every corner.
   * - DR-8
     - The band plan's numbers end at 6.52 GHz and a resistor-set span against an iref-set step cuts the overlap to 0.227 at ss.
     - serious
     - tt range 1.75 to 6.4 GHz, and the DAC's unit current made as V/R on the V-to-I's resistor type.
     - Rows range_low, range_high and band_overlap (vco bench, three corners).
   * - DR-9
     - A plain binary search keeps the band below the target, and a count at 0.325 V alone can't tell a reachable channel from an unreachable one.
     - serious
     - Keep the nearest band, then count it at 0.20 and 0.45 V and report failure outside that reach.
     - tests/rtl: tb_band_search (targets between band centres, band 31's reach just inside and just beyond). Logic bench, cases cold_start_2g4, cold_start_3g6 and cold_start_4g8 (the nearest band found, bands 4, 11 and 20 at tt) and search_unreachable (search_fail for N = 24.66, beyond band 31 at 0.45 V), CI run of commit 64e9edb. A channel below band 0's reach would need N under 8, which the divider does not take. Row prescaler_top: the vco bench gives no count error at tt, ss and ff in CI.
   * - DR-10
     - With 11 integer bits in G and a short DTC, LMS settles with clipped codes and cal_fail stays low.
     - moderate
     - G of 10 integer bits, code clipped at 1023, cal_fail after 256 cycles at a rail, DTC range of at least 512 ps at ff.
     - Rows dtc_range and dtc_gain_code (dtc bench: 570 ps and a share of 0.73 at ff). tests/rtl: tb_dtc_lms (both rails, cal_fail after 256 cycles). Logic bench, cases dtc_short and dtc_short_preset_high: a DTC of 95 % of one VCO period raises cal_fail from the reset preset and from a preset 5 % under the rail (CI run of commit 64e9edb). The first case failed until G was let adapt in an unlocked loop (doc/failures.rst).
   * - DR-11
     - A falling-edge PFD against a rising-edge bang-bang flop aligns the wrong edges and LMS walks to a rail.
     - moderate
     - Every block acts on rising edges.
     - The pfd, dapd and bbpd benches use rising edges. The ten-cycle transistor run at tt answers the reference step with charge against it (loop bench in CI).
   * - DR-12
     - The CI budget left out the loop bench's block runs, the mismatch seeds and the faults.
     - moderate
     - A core-minute table, with the block runs of one bench in parallel.
     - CI time recorded in README.md: 3,478 s of wall time and 312 core-minutes for the CI run of commit 1e45ea8 (3,460 s and 313 for commit 64e9edb).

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
     - BIAS_WAIT resets to 8,192 cycles (32.8 us), against 22.6 us for the ring's bias at ss (bias bench). The model does not simulate the bias filter, so its cold starts in the logic bench and the monitor row wait those cycles with the ring already settled.
   * - R2-2
     - On an integer channel the residue stays 0, so the DTC gain can't be observed, the bang-bang sign is constant and LMS walks G to a rail, raising cal_fail on a healthy loop.
     - serious
     - dtc_lms must freeze G while the fraction is zero (or within the tracking range of an integer), and the logic bench must hold an integer channel long and then hop to a fractional one.
     - tests/rtl: tb_dtc_lms (G frozen for 400 cycles on an integer channel). Logic bench, case integer_dwell: G is unchanged over 5,000 cycles at N = 19 and the hop to N = 19.4 locks in 0.392 us without a loss of lock (CI run of commit 64e9edb).
   * - R2-3
     - A hop just beyond the current band's reach locks with vctrl above the control window, and no band search follows because the monitor count is right.
     - serious
     - On each CHANNEL write the sequencer compares the target with the band's stored counts at 0.20 and 0.45 V and starts a search when it lies outside, unless force_band is set.
     - Logic bench, case out_of_reach_search: a channel 100 MHz beyond the band's count at 0.45 V starts a band search, which finds band 13 and locks again (CI run of commit 64e9edb).
   * - R2-4
     - Threshold mismatch in the binary band DAC makes the step from band 15 to 16 vary from chip to chip, and the overlap can fall below 0.25 with no bench to see it.
     - moderate
     - A thermometer DAC of 31 equal units, and the mismatch bench reporting the least band overlap over its seeds.
     - The case holds at tt: with 10 mV of delvtrand on the 152 DAC units of bands 15 and 16, the least overlap over 12 fixed seeds is 0.244, and the step varies with a sigma of 27 % of its nominal 124.8 MHz (benches/vco_dac_mismatch.sp with seeds 1 to 12 written by scripts/dac_mismatch_seeds.py, since replaced by scripts/dac_mismatch.py, schematic). These seeds ran on the DAC of seven fixed units. On the five-unit DAC, seeds 1 to 12 (drawn anew, since the deck has fewer units) give a least overlap of 0.188 (seed 5, a step of 211 MHz), and the step has a mean of 122 MHz and a sigma of 33 %. The seven-unit ring with the same draws on its shared units gives 0.198 for seed 5, so the carry's exposure comes from the binary DAC, not from the lower plan. Those decks shifted only the cells' units. scripts/dac_mismatch.py now shifts every FinFET of each DAC, the replica's included, and seeds 1 to 20 then give a least overlap of -0.858 at tt (seed 16: -0.402 at ss, -1.284 at ff), because the replica's current sets the loads' gate and moves the ring about seven times more than one cell's tail (doc/failures.rst). No DAC tried holds 0.25, so the binary DAC stays, listed in signoff/pending. The mismatch bench (scripts/mismatch_bench.py) also prints the least band overlap over 20 seeds with 10 mV of delvtrand on every FinFET of the bias and the ring, from each band's tail current by a DC sweep turned into frequency by nominal ring runs at the corner. At tt (commit f52805f, schematic) it gives -4.148 (seed 5, band 5 to 6), because the DC sweep moves the bias block's unit current and the V-to-I far under mismatch (band 16's tail current at 0.06 to 2.22 times nominal) and the fit extrapolates outside its runs, so the figure waits for ring transients of those seeds. The thermometer DAC is not built. Listed in signoff/pending.

Review of the first loop
------------------------

The first transistor loop was reviewed by reading its netlists, benches, loop bench and sign-off wiring, with a clean-clone CI run and the vco bench at four crossings. A second reading of the revised plan added R4-1 to R4-5.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 24 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R3-1
     - The loop bench needed 4,895 s for the settling run and 2,917 s for the transistor run at tt, one after the other, so it stood outside CI and the loop rows were unjudged.
     - serious
     - The loop bench in sign-off at every corner, with a CPU budget of about 40 core-minutes a corner, ten transistor cycles, fewer block runs, a settling run that stops once settled, and the transistor run beside the settling run.
     - The loop bench runs in ``signoff run`` at tt, ss and ff. The budget is missed: in the CI run of commit c7b943c the bench took 3,061 core-seconds (51 core-minutes) at tt, 2,928 at ss and 3,779 at ff, the settling run 25 to 29 s of CPU a reference cycle (3 ps step with chgtol 5e-16 at every corner) over 66 to 78 cycles with a 34-cycle hold, the transistor run about 20 s a nanosecond (2 ps step), and the whole CI 48 minutes. ss misses its settling test (doc/failures.rst). README.md, Run time, lists the levers tried.
   * - R3-2
     - locked took the settling result and the transistor run's count and first-cycle sign, so a ring 1.1 % fast with errors walking to -181 ps still gave locked = 1.
     - serious
     - The transistor run starts near lock, 4 ps late, and steps the reference 8 ps the other way after five cycles. locked also needs every error within 15 ps of the lock point, fld low throughout, and the mean charge of cycles 5 to 9 less that of cycles 0 to 4 against the step.
     - scripts/measure.py ``locked`` and its parts, with tests: a healthy run gives 1, and a ring 0.05 % fast, a reversed pump, a miscounted cycle, an fld cycle and an unsettled settling run each give 0.
   * - R3-3
     - The ring was fitted on a deck whose buffers drove capacitors, and the transistor run started 1.1 % off that fit.
     - serious
     - Fit on synth_ring with its real bias, buffers, divider and prescaler, and check the preset by a second run, which must land within 0.02 % of 4.8 GHz.
     - Loop bench block runs (preset check +0.0091 % at tt, +0.0016 % at ss and -0.0034 % at ff in the CI run of commit 09ef624). The cause was found: the ring settles into one of two oscillation states 1.13 % apart depending on its start (4.7994 GHz from a kicked operating point, 4.8537 GHz from the balanced one with the same kick), and the fit and the transistor run started differently. The fit and check now start as the transistor run does. The dtc bench takes its current from the bias block. The vco bench still loads its buffers with capacitors and the bias outputs with voltage sources: a version with the real divider, prescaler and bias loads stopped at ff with "timestep too small" (doc/failures.rst), so that part is open in signoff/pending.
   * - R3-4
     - README and pending quoted a transistor run that no committed script made.
     - serious
     - Every figure comes from a committed script and names its run.
     - README.md and signoff/pending quote the CI run of this version.
   * - R3-5
     - The divider was 14 static flip-flops where TSPC 2/3 cells are asked for, and was tested only at 2.4 and 4.8 GHz.
     - serious
     - TSPC 2/3 cells with weak keepers where a node holds past about 0.5 ns, tested from the ring's bottom to its top.
     - circuits/mmd.sp is TSPC throughout (232 FinFETs, was 360). The mmd bench in sign-off counts every ratio 8 to 31 at 5 % below band 0 at 0.20 V and 5 % above band 31 at 0.45 V, each measured at the corner, with rows mmd_count_low and mmd_count_high, met at tt, ss and ff. Its runs hold chgtol at 1e-16 so that the step shortens at every clock edge, which ended the step collapse at ff (doc/failures.rst).
   * - R3-6
     - About 80 internal nodes of the divider's and prescaler's flip-flops carried no wire load.
     - moderate
     - A wire load on every internal node.
     - tests/test_netlists.py checks that every net of every subcircuit carries at least 0.15 fF to ground, with known-answer cases in tests/cases.
   * - R3-7
     - The cml2cmos input is AC coupled with 0.37 ns at ff, so below 2.4 GHz its output sits near mid-rail.
     - serious
     - A coupling time constant of several ns, or DC coupling.
     - The coupling is 50 fF with 100 k (5 ns at tt, 3.2 ns at ff). With the old 10 fF and 50 k the output still reached both rails at ff and 0.95 GHz, but the first inverter rested near mid-rail before each edge, so the edges came from the input's drift (doc/failures.rst). The cml2cmos bench (benches/cml2cmos.sp, scripts/buffer_swing.py) drives both buffers from a ring-like source through the ring's impedance at 0.95 GHz, below band 0 at every corner and crossing, and at 2.4 GHz, loaded by the divider and the prescaler, and row cml2cmos_swing counts the edges before which the output stayed more than 10 % of vdd from a rail, or that are missing: 0 at tt, ss and ff. The output restores the rails even with the old coupling, so row cml2cmos_inner_swing judges each buffer's first inverter the same way: 0 at tt, ss and ff, against 15 of 16 edges short at 0.95 GHz for the old buffer at ff (commit 6efb592). The vco and mmd rows hold with it at every corner (README.md).
   * - R3-8
     - Band 0 at 0.20 V lay above 2.4 GHz at two crossings.
     - serious
     - Lower the band plan's bottom by about a fifth.
     - ``make vco-crossings`` runs the vco bench at the four crossings. With five fixed tail units instead of seven, band 0 at 0.20 V is 1.482 GHz at tt and at most 2.208 GHz at the crossings (ff, 125 C, 0.665 V), band 31 at 0.45 V is at least 5.266 GHz (ss, -40 C), and the least overlap is at least 0.380 over the corners and crossings (README.md). An earlier segmented plan that stopped the ff vco bench is recorded in doc/failures.rst.
   * - R3-9
     - The bang-bang flop's threshold sits about 3.8 ps from the lock point.
     - serious
     - Measure the offset at each corner, carry it into the model, and trim it if a row needs it.
     - A 4-bit threshold trim on the flop's clock (circuits/bbpd.sp, about 1 ps a code) and bbpd_trim in the logic, which moves it until early is high in about half the locked cycles. The loop bench prints bbpd_offset_ps and bbpd_early_share, and runs the model's LMS with its lock point at the settling run's: the trim ends at codes 7, 12 and 5 at tt, ss and ff, G within 1.7 % of its ideal and a residual of 1.5 to 1.8 ps (CI run of commit 64e9edb, model with schematic block runs). Without the trim the same tt run left G 6.2 % low and 5.9 ps (doc/failures.rst). The transistor runs hold the trim at its reset code. tests/rtl: tb_bbpd_trim.
   * - R3-10
     - A stalled divider reads as fld low.
     - serious
     - A reference cycle with no divider edge counts as fld high.
     - tests/rtl: tb_lock_detect (stalled divider). Logic bench, case stalled_divider: with the divider held low, locked falls after 9 cycles, loss_of_lock is set and wide rises, while the model's fld stays low (CI run of commit 64e9edb).
   * - R3-11
     - The dapd bench holds one offset a run with ideal inputs, and no detector bench runs at ss or ff in CI.
     - serious
     - Stepped offsets, real driving stages, both window edges, every corner.
     - The detectors bench (benches/detectors.sp, scripts/detector_bench.py) drives the PFD, the DAPD and the bang-bang flop from the DTC and the divider, steps the offset within one run and bisects both window edges and both thresholds in the same transient. Its rows pfd_reset, fld_steps, tau_ad_early, tau_ad_late, bbpd_threshold_early, bbpd_threshold_late and bbpd_hysteresis are met at tt, ss and ff (signoff sim on commits 1ea2d79 and e4c6f1c). tests/test_detector_bench.py.
   * - R3-12
     - The fine stage does not track the taps at ss and ff, and INL is measured at tt only.
     - moderate
     - INL over codes 0 to G at three corners.
     - The dtc bench composes every code's delay from the 32 tap steps (the chain's own nodes), the five fine bits and code 31 at 250 MHz, checks the composition on codes 15, 1023 and the sequence's codes (within 0.48 ps), and prints dtc.inl_ps, the largest distance from the least-squares line over codes 0 to G. Row dtc_inl (3.0 ps, under half the DTC's 6.5 ps budget at 3 sigma) is met: 0.26, 1.68 and 0.92 ps at tt, ss and ff (commit 6efb592), with the fine stage 9 % short of a tap at ss and 10 % long at ff. The mismatch bench measures the INL of each of 20 seeds at code 0, the tap boundary nearest G/2 on both sides and the code nearest G at 4.8 GHz, at tt, ss and ff: at tt 1.52 ps on average and 3.10 ps at the 3-sigma high edge (commit f52805f, schematic).
   * - R3-13
     - The dtc bench adds extra and missing edges, so one of each gives 0.
     - moderate
     - Judge them apart.
     - scripts/dtc_bench.py counts the output rising edges between successive reference edges in both runs of the dtc bench, edges beyond one as extra and intervals with none as missing, with tests. Rows dtc_clean_edges and dtc_missing_edges: 0 and 0 at tt, ss and ff (commit 6efb592).
   * - R3-14
     - The V-to-I's output pole costs 7 to 10 degrees at the wide crossover.
     - serious
     - Move the gain into the mirror and measure the pole by .ac for the model.
     - The model bench measures the transfer from vctrl to the tail DAC's gate by .ac at each corner. It peaks above 1 GHz and lags like a single pole at 467, 342 and 581 MHz at tt, ss and ff at 10 MHz (doc/failures.rst), which costs about 1 degree at the wide crossover, so the gain was not moved. Row phase_margin is met with it at every corner: 53.19, 51.46 and 51.06 degrees (CI run of commit 64e9edb, model).
   * - R3-15
     - CI skipped the co-simulation check and passed with yosys missing.
     - moderate
     - Both run in CI and fail when they can't run.
     - ``make test`` runs benches/cosim_check.sp through tests/rtl/run.sh; a missing iverilog, vvp, yosys or ngspice, a pytest run with no test or a skipped test, and a cosim log without its pass line each fail. .ci/run installs numpy and pytest into a virtual environment of the python3 on the PATH, so it works with an empty HOME.
   * - R3-16
     - The binary band DAC compares 16 units with 15 at the middle carry, and one of 12 seeds gave an overlap of 0.244.
     - moderate
     - A segmented DAC with fewer, larger devices.
     - Not covered yet. A segmented DAC of two binary bits and seven thermometer segments of 4 units (159 FinFETs in the ring, was 251) still gave a least overlap of 0.239 over 20 seeds of the 15-to-16 carry at tt, and was not kept together with the earlier lowered band plan it came with (doc/failures.rst). The landed ring keeps the binary DAC with five fixed units. With every DAC FinFET shifted, the replica's included, it gives -0.858 over 20 seeds at tt (scripts/dac_mismatch.py). A thermometer of fifteen 2-unit segments with 160 nm units gave 0.382 at tt and 0.182 for its worst seed at ff, with its bands 9 % slow, and was not kept (doc/failures.rst). The mismatch bench now prints the least overlap over 20 seeds and every carry at each corner, reading the DAC from the netlist (R2-4); its tt figure waits for ring transients of the seeds whose bias moves far at DC. Listed in signoff/pending.
   * - R4-1
     - A transistor run started 8 ps off with a 16 ps step reaches -9.8 ps on a healthy loop, and a reversed pump stays inside a 10 ps window.
     - serious
     - Start about 4 ps off, step about 8 ps, judge the sign from the charge of the two halves, bound the errors at 15 ps.
     - measure.py tests of the lock decision (healthy, reversed pump, ring 0.05 % fast, miscount).
   * - R4-2
     - The transistor run's deliberate errors hide the bang-bang flop's offset.
     - serious
     - The offset is the settling run's lock point against the flop's threshold from its own run, both sides of its hysteresis.
     - The loop bench's bbpd threshold run (benches/bbpd_threshold.sp) and its figure bbpd_offset_ps.
   * - R4-3
     - A settling run stopped at the first 20 quiet cycles ends before wide returns low, and a transistor run beside it has no lock point.
     - serious
     - Stop only after 20 cycles with wide low. The transistor run follows the settling run, or runs beside it against a predicted lock point and says so.
     - The settling run stops on a flag of its bench model two cycles after 20 cycles with wide low. The transistor run runs beside it, placed against the lock point that a six-cycle lock-point run of the same front end predicts (each cycle's error less its charge over the narrow pump current), and the loop bench prints both lock points.
   * - R4-4
     - The core-minute budget did not close.
     - serious
     - A budget from measured figures, and the freed step measured first.
     - README.md records each bench's CPU time and the whole CI's. The freed step was measured: the cause of "timestep too small" is that ngspice's charge tolerance is about a hundred times the node charges of these FinFETs, so the maximum step is the only accuracy control, and at the default chgtol no larger step survived ten cycles. With chgtol 5e-16 the truncation error shortens the step at the edges: the ff settling run takes a 6 ps step (41 s of CPU a cycle in the CI run of commit 09ef624), and at tt an 8 ps step ran the six-cycle lock-point deck in 190 s against 213 s (doc/failures.rst). Every corner now runs chgtol 5e-16 at 3 ps (R5-3).
   * - R4-5
     - Trap integration slows a 4.8 GHz ring by 0.03 % at 2 ps and 0.13 % at 4 ps, so a check at another step passes or fails on numerics.
     - serious
     - The fit and the check use exactly the transistor run's .tran line and options.
     - scripts/loop_bench.py uses one transient function for the fit, the check and the transistor run and refuses to run otherwise; tests/test_loop_bench.py checks it.

Review of the loop in CI
------------------------

The loop as it ran in CI at tt, ss and ff was reviewed from its netlists, benches, logs and the settling runs' phase errors, with a clean-clone CI run and a diagnosis of the settling deck's step failure.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 24 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R5-1
     - The pump's 96-fin wide steering switches toggled on every pulse in narrow mode too, so about 0.08 fC a locked cycle at ss and ff did not scale with I_P. The lock point stepped by about 3.3 ps when wide fell, and the settling run ended 200 to 270 kHz off.
     - serious
     - The wide branch is parked on the dummy side while wide is low, with a gate of its own for every steering switch, and abs(q_n - q_w/9) is bounded at 0.025 fC.
     - The pump bench (benches/cp_charge.sp, bench cp, the real PFD at code 9 and vctrl 0.20, 0.325 and 0.45 V) with the row cp_charge_step at tt, ss and ff: 0.0097, 0.0143 and 0.0191 fC (``signoff sim``, commit 329201c, schematic). Rows lock at ss and ff in the loop bench: in the CI run of commit 61bd19a ff settles at +15.3 kHz and locks, and ss misses at -163.0 kHz for another cause (doc/failures.rst, signoff/pending). The model does not exist yet, so it does not take the two charges.
   * - R5-2
     - At ss Newton solved the front end with a detector register set, and only a start from the transient op was made idle, so fld rose in the transistor run's first cycle.
     - serious
     - Every transistor, lock-point and settling run starts from the pump's own operating point with the PFD and the DAPD idle (``quiet_start`` in scripts/loop_bench.py).
     - tests/test_loop_bench.py (the start's nodes); row fld_low, met at tt, ss and ff with 0 cycles in the CI run of commit 61bd19a.
   * - R5-3
     - tt and ss ran the settling run at the default chgtol and 4 ps, about 3 ps off a 2 ps run, and ff at chgtol 5e-16 and 6 ps.
     - moderate
     - One setting at every corner, chosen on ten-cycle slices against a 2 ps run.
     - ``loop_bench.py loop --slice`` at tt, ss and ff (doc/failures.rst). No setting cheaper than 2 ps came within 0.5 ps at tt and ss. Every corner now runs chgtol 5e-16 at 3 ps, within 0.93 ps (tt) and 0.67 ps (ss) of 2 ps, listed in signoff/pending.
   * - R5-4
     - The divider bench cost 43 to 49 core-minutes a corner in CI.
     - serious
     - Every ratio at both ends in 10 core-minutes a corner or less.
     - The mmd bench's CPU in README.md. It now costs 14.7 to 18.4 core-minutes a corner (xtrtol 2 at the low end, resistor-driven ratio bits, every ratio once), still above 10 and listed in signoff/pending.
   * - R5-5
     - The CI budget was below the measured time, a settling run left to run to 150 cycles at ff would pass its time-out, and the ff loop bench waited for a free slot in sign-off's pool.
     - serious
     - The settling run stops 22 cycles after wide falls, FLD_HOLD is chosen with the behavioural loop (34 cycles), the run is unsettled at cycle 100, and sign-off runs with nine slots so the loop bench starts at all three corners at once.
     - ``make fld-hold-sweep`` (doc/failures.rst) and the CI wall and CPU time in README.md: 3,460 s and 313 core-minutes in the CI run of commit 64e9edb, where the ff loop bench took 3,410 s and sign-off ran with twelve slots, because the model bench's rows come before the loop's. ``make model-hold-sweep`` on that run confirms the hold with the model at every corner: 34 cycles leave the model unsettled at all three corners, and 48 settle all three (README.md). A 2-core machine can't run CI inside 120 minutes, listed in signoff/pending.
   * - R5-6
     - At 2.4 GHz 0.025 fC of fixed pump charge moves the lock point by 2.5 ps, which the residual-phase budget did not carry.
     - minor
     - The budget carries the pump's share at the table's smallest current.
     - The mismatch bench runs the pump charge deck with the real PFD at the register table's smallest code (2, 6 uA) for each of 20 seeds and adds the locked cycle's charge over 6 uA to the residual. At tt (commit f52805f, schematic) that share is 9.25 ps on average and 33.21 ps at the 3-sigma high edge, against 2.5 ps in the budget, and it misses tau_ad_margin (-4.23 ps). Listed in signoff/pending.
   * - R5-7
     - The tuning curves and the lock transient existed only as numbers in logs.
     - minor
     - Small PNG plots made by one committed script from a named CI run.
     - ``make plots`` (scripts/plots.py, tests/test_plots.py) writes doc/tuning_curves.png and doc/lock_transient.png from a sign-off run's outputs.

Review of the corners, noise and mismatch
-----------------------------------------

The design after the noise runs, the mismatch bench, the detector bench and the crossings was reviewed from its netlists, benches, logs and the phase-noise plot, with a clean-clone CI run. The findings below are those on the jitter, on the run's load, on lock at every corner and on the offsets under mismatch. The others of this review (band 0 in the search, the DTC gain's start and the residue-to-code path) are on the open list, ``signoff/pending``, under keys that begin with review_r6.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 24 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R6-1
     - The ring's bias filter (1 Mohm with 2.5 pF) was sized by its corner, and its resistor's noise at the mirror gate ivco gave 10.7, 9.3 and 15.1 ps of the jitter at tt, ss and ff.
     - serious
     - The filter is sized by its noise: 1 Mohm with 56 pF, so C sqrt(R / 1 Mohm) is 40 pF with ff's passives. A transmission gate across the resistor, driven by the new bias port fast, lets the generator charge the filter while the sequencer holds fast high for the first 2,048 cycles of its bias state. BIAS_WAIT resets to 24,576 cycles (98.3 us), where the ring's current lies within 0.07 % at every corner and crossing.
     - Row jitter at tt, ss and ff with the bias path printed by node (jitter_bias_ivco_ps); the bias bench's start with fast (benches/bias.sp) at three corners and at ss, -40 C and ff, 125 C, 0.665 V.
   * - R6-2
     - An unfiltered floor of about 3.6 ps in the bias path, most likely the V-to-I.
     - serious
     - The V-to-I's resistors are a tenth and its devices ten times the first cut's at the same Kvco. The noise runs keep ivco and vt apart, and the model prints jitter_bias_ivco_ps and jitter_bias_vt_ps.
     - Row jitter with jitter_bias_vt_ps at three corners.
   * - R6-3
     - The ring's cells alone gave 5.16, 6.47 and 4.95 ps at about 0.4 mW.
     - serious
     - Every ring cell, replica and V-to-I device is ten times the first cut's, and every band DAC device 9.25 times, because the fixed wire and buffer loads no longer slow the wider ring and the band plan must stay where it was. The ring and its bias draw about 4.7 mW at tt.
     - Row jitter (jitter_ring_ps); the vco bench's rows at three corners and at the four crossings; the cml2cmos, mmd and loop benches with the wider ring as their source.
   * - R6-13
     - Fifteen sign-off slots beside the command benches' own parallel runs held the load at 20 to 27 on 8 cores, and the settling runs had about 40 % of a core.
     - moderate
     - The command benches take every ngspice run from one pool (scripts/cores.py) of two more runs than cores, the settling runs first and then, within a priority, the bench holding the fewest shared cores, so a run holds about as many simulations as cores beside the short deck benches; the ff loop bench's runs run at nice 0 and the others at nice 4 or 8. Fifteen slots still start the loop bench at all three corners at once.
     - tests/test_cores.py; the CI run of commit 8ae35e6 in README.md: 85 minutes of wall time and 491 core-minutes, the load at 10 to 15 and the settling runs near 80 % of a core, but the three mismatch benches timed out at their bound (signoff/pending, mismatch_cpu). The CI run of commit 8ba7be5 (README.md): 110 minutes, the ff settling run at about 99 % of a core, the ff model bench 59.2 minutes against its bound of 60 (signoff/pending, ci_time). The CI run of commit 3f8f0b5, with the model's tables first and the loop's transistor runs later, read before it ended: the model benches ended 43 to 45 minutes after their start (README.md).
   * - R6-15
     - After the bypass opens, the ring's bias relaxes with R C, and a ring that falls after the band search leaves the target outside the band's reach while the sequencer waits in CLOSED. The bias bench found the gate leakage's drop across the resistor small (0.010 to 0.117 mV), but the generator charges the filter with its unit current, so with a bypass of 1,024 cycles the ring's current was still 44.7 % low as it opened at ss and -40 C.
     - serious
     - The bypass holds for 2,048 cycles, after which the current lies within 0.23 % at every corner and crossing, BIAS_WAIT covers the rest, the sequencer searches again when the loop has not locked within 4,096 cycles of closing it (at most three times in a row, then STATUS.lock_timeout), and the model's cold start gives the ring's frequency a first-order lag (bias_relax).
     - tests/rtl/tb_gladyn_ctrl.sv (the bypass, the wait, the new search and its bound); the logic bench's case ring_moved_search; the bias bench's start at ss, -40 C and ff, 125 C, 0.665 V.
   * - R6-8
     - At ss the settling run was judged on the wide mode's leftover filter-zero transient: with a hold of 34 cycles the narrow loop was still walking the phase 22 cycles after wide fell, 153.8 kHz below 4.8 GHz.
     - serious
     - FLD_HOLD resets to 52 cycles, the smallest with which the model's settling step settles at tt, ss and ff on the corners' block runs, and the settling run's ceiling is 120 cycles.
     - The model's hold sweep (``make model-hold-sweep``, README.md) and the hop rows at each corner; the loop bench's lock row at tt, ss and ff in CI.
   * - R6-9, R6-14
     - On channels within 1/256 of an integer ratio the trim put the flop's threshold between the two halves of the residue's slow sawtooth, where both read as "raise G", and the loop lost lock. A trim that adapted only while the fractional pattern repeats within 128 cycles would never move on the rows' channels.
     - serious
     - The trim holds its code while CHANNEL_FRAC bits 15 to 9 are all 0 or all 1 and restarts its 256-cycle window while held, and adapts on every other channel.
     - tests/rtl/tb_bbpd_trim.sv (held and adapting fractions, the window's restart); the logic bench's cases near_integer_above_14, near_integer_below_15 and trim_moves_2g4. near_integer_below_15 still misses (G 6.97 % off, no loss of lock), because G enters LOCKED 6.7 % high and the held trim leaves the LMS a dead band (R6-17, R6-18); it is a listed miss on the open list.
   * - R6-4, R6-6, R6-17
     - Under mismatch the pump's lock point moves by its up/down ratio error times the PFD's reset overlap, and the flop's trim can't follow a shift of more than about -4 to +11 ps, so the LMS gets a dead band.
     - serious
     - Not yet in the design. A first build of repeated sources and a 6-bit balance bleed left the ratio error at 12.9 % sigma and missed cp_charge_step at ff (doc/failures.rst). The mismatch bench counts the part of each seed's shift beyond the trim's reach as a dead band on its own side.
     - The mismatch bench's tau_ad_margin per side at tt, ss and ff, with its dead-band term (tests/test_mismatch_bench.py); ``make pump-mismatch`` over 100 seeds. Open (signoff/pending, review_r6_4).
   * - R6-5
     - tau_ad_margin folded the offsets, understated the pump's population and took the pump and the INL at codes the loop does not run.
     - serious
     - Each side of the window is judged apart: the signed 3-sigma edge of the offset toward it against that edge's own 3-sigma edge, with the pump, the flop's thresholds, the INL's signed extremes and the quantization at the bands and pump codes that the bench finds for 2.4 and 4.8 GHz.
     - tests/test_mismatch_bench.py (offsets of known sign in both orders, the dead band inside and outside the reach, garbled logs); the mismatch bench at tt, ss and ff; ``make pump-mismatch``. The bench's 4.8 GHz band at tt and ff is one below the loop bench's (signoff/pending, review_r6_5).
   * - R6-7
     - The band overlap under mismatch came from DC tail currents through a fit that extrapolated far outside its nominal runs.
     - serious
     - A bench of its own (scripts/ring_overlap.py, bench overlap) runs the ring per seed from a transient operating point with every bias and vco FinFET drawn, at the carries near 2.4 and 4.8 GHz and at the major carry. The V-to-I's span is not yet tied to the unit current.
     - The overlap bench at tt, ss and ff (tests/test_ring_overlap.py). It misses: seed 5 moves the whole ring (signoff/pending, review_r6_7). A ring that runs too slowly to measure at the window's low end (seed 6 at ff, below 0.12 GHz in bands 2 and 3) bounds its band's start between 0 and that frequency, and its pairs take the worse end, so the ff run gives a figure.
   * - R6-16
     - The mismatch bench could not finish at ff inside its bound, and the overlap's ring transients add to it.
     - serious
     - The mismatch bench drops the tail sweep, stops the pump's runs at 4 ns and reruns a stopped DAPD or DTC step at the next smaller step; the overlap runs in its own bench with three pairs a seed; the loop bench's runs up to its settling run take the core pool's first priority and three cores kept for it, so they never wait behind another bench's long run; the mismatch bench's runs come after every met row's bench's and the overlap bench's after those, with bounds of 90 and 85 minutes, inside the ff loop bench's 108.
     - Both benches' CPU and wall time at tt, ss and ff in the CI run (README.md, signoff/pending mismatch_cpu). In the CI run of commit a0a8221 both ended at every corner, so tau_ad_margin and mismatch_band_overlap were judged at tt, ss and ff (both missed); the mismatch bench took 27 core-minutes at ff against 25, and the two benches 128 core-minutes for three corners (review_r6_16).
   * - R6-18
     - An integer-channel start kept G at its preset, and a fractional hop lost lock at ss and ff.
     - serious
     - The LMS state inserts dither pairs, steps halving from 16 codes.
     - hop_lock's integer-start cases at three corners; logic bench integer_start cases.

Planted faults
--------------

Each fault is a slip that a designer could make, planted as a patch under tests/faults/ whose first lines say that it is a deliberate test bug. The faults check of `signoff run` applies each patch to a copy of the project and reruns the row it names, which must then fail; the design itself is not changed for it.

.. list-table::
   :header-rows: 1
   :widths: 14 40 16 30

   * - Fault
     - Slip
     - Caught by
     - Run
   * - cp_wide_unit
     - The pump's wide up source of code bit 0 drawn with 8 fins in place of 16, so at code 9 the wide up sources have 172 fins against the down sinks' 180.
     - cp_charge_step (cp bench, every corner)
     - ``signoff run signoff/gladyn.toml --only faults`` on commit d32f3c9, whose patches' first lines were reworded since (schematic): 0.153 to 0.171 fC against at most 0.025, in 248 s.
   * - cp_narrow_bit1
     - The pump's narrow up and down sources of code bit 1 drawn with 8 fins, the size of bit 2, in place of 4; the model's pump run gives 34.64 uA at code 15 against 31.85 without it (CI run of commit a0a8221).
     - crossover_narrow (model bench, tt), a row of the model
     - The same run: the narrow crossover at tt is 4.388 MHz against 2.4 to 3.6, in 1,237 s. The CI run of commit 8c859bd caught both faults with the same figures (faults check PASS, 2 of 2, 623 s).
