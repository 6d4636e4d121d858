Design failures
===============

Each entry is a failure met while the blocks and the loop were designed, with its cause and the fix that was kept. Figures are from schematic simulation at the corner named.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - vco
     - With 40 nm loads the ring ran far above 6.4 GHz at the current that gave the right swing, and the swing stayed under 0.25 V.
     - Load devices at l = 160 nm.
   * - vco
     - The V-to-I had no gain at the bottom of the window (Kvco fell near 0.2 V) because the follower's source sat near 0 V.
     - Follower widened from 16 to 64 fins, its bias resistor raised from 300 k to 600 k.
   * - vco, bias
     - Band overlap moved with the resistor corner (0.247 at ss). A unit current of (V - Vgs)/R does not scale as 1/R because the Vgs drift cancels part of R.
     - The unit current is the difference of two followers, (va - vb)/R, on the V-to-I's resistor type.
   * - vco
     - Odd-to-even band steps (7 to 8, 15 to 16) came out up to 45 % short, because fixed wire and buffer capacitance dominated the small first ring.
     - Ring scaled up four times.
   * - vco
     - Transients stopped with "timestep too small" above a 3 to 5 ps maximum step once the buffers switched.
     - Maximum step of 2 to 3 ps in every deck that holds the ring.
   * - cp
     - The wide/narrow current ratio came out 8.36 instead of 9, because wide units had two series switches and narrow units one.
     - The same two-switch stack in every unit, in the bias diode and in the replica. The ratio is now 9.00.
   * - cp
     - Code-0 mismatch reached 18 % at ss (125 C): leakage of off units flowed into vctrl.
     - Gate selectors pull off units' gates to the rail, and a clamp reverse-biases each off unit. Mismatch now 0.6 %.
   * - cp
     - Up/down mismatch grew at high wide current at ff, as the NMOS steering switches lost headroom.
     - NMOS steering switches raised to the PMOS sizes.
   * - cp, pfd, mmd
     - The DC operating point failed at ff (-40 C) with every node NaN. Nodes between two off switches and the keeper loops of latches have no unique DC state.
     - The pump's bench sets rshunt to 1 Gohm, the detector benches ramp the supply, the divider benches start with uic. The loop decks start from operating points of their two halves (see Loop below).
   * - vco bench
     - The prescaler deck's operating point failed at ff ("trouble with node iref"), so the vco bench gave no figure there.
     - rshunt of 1 Gohm in that deck, as in the pump's bench.
   * - pfd
     - Not a failure of the block, but of its first bench: pulse sources with half-ps delays ended in "timestep too small".
     - The offsets are nudged by 0.013 ps.
   * - dapd
     - tau_AD was 35.9 ps at tt with the first inverter chain.
     - A 4-fin gate load in mid-chain, giving 40.6 ps at tt, 30.5 ps at ff and 55.5 ps at ss.
   * - bbpd
     - The first TSPC flop counted div as early when it rose a few ps after the clock (6.7 ps offset).
     - Both inputs buffered and a dummy gate added on the data path (0.07 ps at tt). A hysteresis of about 2.4 ps remains (listed as open).
   * - dtc
     - Tap delay alternated between 21 and 28.5 ps with the code, because the tap that fed the selected multiplexer input carried that input's load.
     - An isolating inverter on each tap.
   * - dtc
     - The fine stage was not binary (the MSB worth about 12 LSB), because every bit had the same plate driver.
     - Hold inverter and hold capacitor scaled with each bit's weight, and a sharpening inverter ahead of the fine driver.
   * - dtc
     - A first fine stage with floating plates lost most of its range, because a plate's own 0.15 fF wire load exceeded the unit capacitor.
     - Plates held at each bit's level.
   * - mmd, prescaler
     - TSPC nodes drifted about 0.15 V in 1.5 ns at ss (125 C), and a TSPC divide-by-8 failed with a 200 MHz input.
     - Static master-slave flip-flops in the prescaler. The divider is TSPC again, with weak keepers on the cells clocked by the slower cells' outputs (below).
   * - mmd
     - The TSPC divider's first cell divided by 1 at 1.757 GHz at tt. Its front gate had the clocked pmos at the supply side, so while clk was high the charged stack node dumped onto the dynamic node through the input pmos, and the half-discharged y pulled ab to about 0.63 V.
     - The clocked device sits next to the dynamic node in every front gate, and y's discharge path is stronger than the output's pull-down.
   * - mmd bench
     - Divider runs stopped with "timestep too small" at a maximum step of 10 ps or more, and at ff also at 3.2 to 4 ps, at the clock input or the buffer's input. 20 fF on each clock source node (the gates of the ring's next cell) moved the failure but did not remove it. At ff and 4 ps the high end counted ratios 16 to 22 eight high, while the same deck at 2 ps counted every ratio right.
     - Every stop came right after an accepted step in which a clock edge crossed half its swing in one step. ngspice's charge tolerance (1e-14 C) is more than ten times the charge any divider node swings, so the truncation error never shortened the step at an edge, and once a Newton iteration failed the retries started from its NaN iterate down to a 5e-24 s step. The divider runs now set chgtol to 1e-16 C, so the step shortens to 0.6 to 1 ps at every edge and grows between them, with a 10 ps maximum step. Every ratio counts right at both ends at tt, ss and ff (``signoff sim signoff/gladyn.toml mmd``). chgtol 1e-15 stopped at 0.40 ns.
   * - vco
     - A lowered band plan with a segmented DAC was built (a fixed 4.5-unit device, binary bits of 1 and 2 units and seven thermometer segments of 4 units per cell, 159 FinFETs in the ring against 251). Its first decoder of stacked NAND and NOR gates gave NaN in the operating point at ss and -40 C; a pass-gate decoder converged. Sized with ideal tail sources it put band 31 at 7.5 GHz, because the ring with its real DAC runs about 20 % faster per microampere, so it was sized on the real ring. It gave band 0 at 0.20 V at 1.396 GHz and band 31 at 0.45 V at 6.191 GHz at tt (overlap 0.319), and 2.086 GHz at the worst crossing.
     - Not kept. Its vco bench with the real divider and prescaler stopped again and again with "timestep too small" at ff (-40 C), even at 2 ps and with gear or rshunt, and in the landed vco bench its ff overlap was 0.249, under the 0.25 row. The landed ring stays, and R3-8 and R3-16 stay open in signoff/pending.
   * - vco
     - Band 0 at 0.20 V lay above 2.4 GHz at two crossings with passives 20 % low (2.594 GHz at ff, 125 C, 0.665 V and 2.492 GHz at ss), because the bias block sets the ring's unit current as V/R, so every band runs faster when R is low.
     - The binary DAC stays, with five fixed units in each cell and in the replica instead of seven, so the plan moves down by about two band steps and keeps its step and overlap. Band 0 at 0.20 V is 1.482 GHz and band 31 at 0.45 V is 6.285 GHz at tt, and band 0 is at most 2.208 GHz at the crossings (figures in README.md). The vco decks sized their runs for 1.5 GHz at band 0, so band 0 at ss and -40 C (1.008 GHz, second crossing at 1.62 ns) would have missed its fifth crossing. They now size each run for 1.0 GHz plus 0.16 GHz a band, and the prescaler deck runs 8.5 ns, so its 40 ring cycles fit at 5.27 GHz. At ff the row Kvco reads 1.14 to 1.34 GHz/V against 1.10 to 1.30, because the band nearest 4.8 GHz now centres at 4.73 GHz rather than 4.89. At the same frequency the band's span is within 1 % of the seven-unit ring's (band 14 against band 12 at ff, the vco deck's circuit run at bands 12 to 15 outside sign-off). Under 10 mV of threshold mismatch the binary carry from band 15 to 16 still falls to an overlap of 0.188 in one of 12 seeds, as the seven-unit ring does with the same draws (0.198), so R2-4 and R3-16 stay open.
   * - vco
     - With a 10 mV delvtrand on every FinFET of the band DAC, the replica's included, the binary carry from band 15 to 16 falls to an overlap of -0.858 over seeds 1 to 20 at tt (seed 16 gives -0.402 at ss and -1.284 at ff), and its step of 130 MHz varies with a sigma of 220 MHz, so some seeds put band 16 below band 15. The replica's DAC sets the loads' gate, and the ring follows its current about seven times more than one cell's tail: +10 mV on every replica unit moves band 15 at 0.20 V from 4.029 to 4.664 GHz, on every unit of one cell to 4.110 GHz. The units run in weak inversion (gm/I of 31 /V), so 10 mV moves a unit's current by about 30 %. Each DAC's control-current mirror (Ntune) is one FinFET in deep weak inversion, so the span varies as well (band 15: 276 MHz with a sigma of 61 MHz). The earlier deck shifted only the cells' units and read 0.188.
     - Open (R2-4, R3-16). A thermometer of fifteen 2-unit segments for the upper four bits, switched by series-parallel networks of the band bits, with units of 4 fins at 160 nm (gm/I 14 /V) and 1-fin replica units (scripts/dac_thermometer.py), gave 0.382 at 15 to 16 over the same seeds at tt and 0.182 for its worst seed at ff. With the replica at a cell's size, its units as four 1-fin devices, and each Ntune as 16 devices of 6 fins, it gave 0.465 at tt (step sigma 12 MHz, span sigma 16 MHz) and 0.534 for the worst seed at ss, but at ff the operating point of band 16 at 0.45 V failed. Neither was kept: the networks' inner nodes float when both their switches are off and need a leak resistor to converge, bands 15 and 16 ran 9 % slow because the longer units lose current as the tail node falls, and the ring's DACs grew from 210 FinFETs to 435 and 618.
   * - cml2cmos
     - Input couplings of 5 and 8 ns, for a full swing at the ring's lowest bands, stopped the vco runs at ff with "timestep too small" as the buffer output diverged; later the 0.5 ns buffer failed the same way in the same decks.
     - Superseded by the next two entries.
   * - cml2cmos
     - With 10 fF and 50 k, the self-biased inverter's input kept about 80 mV of the pair's 230 mV at ff and 0.95 GHz, and the inverter rested near mid-rail before each edge, so the output's edges came from the input drifting back to the threshold, not from the ring. The output still reached both rails (benches/cml2cmos.sp with its nodes saved, ff).
     - 50 fF with 100 k (5 ns at tt, 3.2 ns at ff): the input swings 0.24 to 0.47 V and the inverter reaches both rails in every half period.
   * - cml2cmos
     - 10 fF with 500 k held the swing too, but the vco deck's operating point at band 5 and 0.20 V failed at ff with gmin and source stepping and the transient op. A stronger nmos in the second inverter, to hold the chain off its threshold at DC, did not help.
     - The same time constant with five times the capacitor and a fifth of the resistor, whose operating point solves as the 50 k buffer's did.
   * - dtc bench
     - Fed from the bias block, the operating point failed at ff with every stepping method.
     - A .nodeset of iref and idtc near the mirror's levels.
   * - dtc bench
     - Measuring every fine code at 250 MHz took the bench from about 200 to 536 s of CPU at tt. A 10 or 20 ps maximum step with chgtol 1e-16 stopped with timestep too small, and 4 ps, or 3 ps with chgtol 5e-16, moved the delays by 2 to 6 ps depending on the code. The five fine bits alone add up 0.5 to 0.8 ps more than code 31, which left the INL 0.6 ps low at ss.
     - Each fine code is its bits' sum less the share of its square that makes code 31 come out as measured, within 0.16 ps of every measured fine code at tt and ss, checked on codes 15, 1023 and the sequence's codes every run.
   * - detectors bench
     - The first reference was a behavioural source whose edge time followed a node that the control section set between edges. It gives ngspice no breakpoints, and the run stopped with "timestep too small" at the reference's driver at 5 ps. With a pulse source, 8 ps stopped in the first DTC ripple at tt, and 4 and 3 ps stopped at ff 6 ps after fld first rose.
     - The control section alters the pulse source's delay between edges, which keeps its breakpoints, and the bench runs at 2 ps with chgtol 5e-16. The ff operating point comes from a 2 ns transient op.
   * - detectors bench
     - A reference started at once met the divider's first edge up to 2 ns away at ff, so four cycles went on aligning it, and the PFD's up stayed set for 5 ns while the divider started.
     - The reference waits for the divider's first edge and then starts 0.2 ns ahead of one, so the second cycle is aligned.
   * - mmd
     - The range extension miscounted when p4 changed (15 to 16 gave 8, 23 or 31), because the last cell ran free and p4 acted with a different latency from p0 to p3.
     - p4 registered when div rises, and the last cell held in its end-of-cycle state while p4 is 0.
   * - mmd
     - A ratio that arrives after a divider edge can't set the cycle that starts at that edge, because the swallow decision of the third cell is made about 7 clock periods before the cycle ends.
     - The accumulator presents each ratio one cycle ahead (the carry that the next edge will take).
   * - vco
     - With every ring, DAC, replica and V-to-I device ten times the first cut's, the ring ran 6 to 9 % faster at tt (band 0 at 0.20 V 1.617 GHz, band 31 at 0.45 V 6.681 GHz, ``signoff sim`` of the vco bench on commit fc5f0e2), because the fixed wire and buffer loads no longer slowed it. Band 0 at ff, 125 C, 0.665 V would then have come near 2.41 GHz.
     - The DAC devices are 9.25 times the first cut's against the cells' ten. At tt band 0 then starts at 1.515 GHz and band 31 ends at 6.369 GHz (commit 0cafd34), and at ff, 125 C, 0.665 V band 0 starts at 2.237 GHz.
   * - vco deck
     - With the wider ring the deck's operating point failed at ff, in band 2 at 0.20 V and then in band 14 at 0.45 V, after gmin and source stepping ("Transient op failed" at iref). Only the last cell's outputs were held by .ic, so the other cells' gains fought the held state. A .nodeset on iref solved band 2 but not band 14, and a 1 Gohm shunt on every node solved band 14 but moved it 1.6 %.
     - Every cell's outputs start from one state of the ring's cycle, so only the last cell switches first. Band 14 then solves at both ends with its frequency unchanged within 0.01 MHz (4.607 and 4.921 GHz).
   * - bias
     - With the filter bypass closed for the first 1,024 cycles of the bias wait, the 56 pF filter was still charging when it opened at ss, because the generator charges it with its own unit current. The ring's current was 8.1 % low then and 2.6 % low after 24,576 cycles at ss, and 44.7 % and 16.5 % low at ss and -40 C, where it settled within 0.5 % only after 386.5 us (benches/bias.sp on commit 1c53559).
     - The bypass holds for 2,048 cycles (8.2 us). The current then lies within 0.5 % from 6.65 us at the slowest corner or crossing. A wait of 4,096 cycles left the ring 0.1 % fast at tt when the search counted it, and the logic bench's cold start at 4.8 GHz found band 19 in place of band 20, so BIAS_WAIT resets to 24,576 cycles, where the current lies within 0.07 %.
   * - CI run, model benches
     - In the CI run of commit 3e9eac1 the model benches at tt, ss and ff ran over their 60 minutes inside the block runs, so every row of the model went unmeasured, and the mismatch benches ran over theirs with 5, 0 and 3 seeds done. The overlap and the reworked mismatch benches added about 20 runs to a first-come queue of ten cores, so each short run waited behind about 16 others: the mismatch bench's nominal ring runs, 5 s of CPU each, started about 10 minutes apart.
     - The mismatch and overlap benches, whose rows are still open, take the pool's last priority, so every met row's bench meets less of a queue than in the CI run of commit 8ae35e6, where the model benches ended within 45 to 55 minutes. Not yet run through the whole CI. Giving the model bench the first priority as well would hold the detector and divider benches' runs back instead.
   * - CI run
     - With every command bench's ngspice runs in one first-come pool of ten (scripts/cores.py), the three mismatch benches ran to their 60-minute bound without finishing (12, 19 and 10 of 20 seeds at tt, ss and ff in the CI run of commit 8ae35e6), about 180 core-minutes that judged nothing, and the loop benches' block runs waited behind their runs, so the ss loop bench ended last at 85 minutes.
     - Not fixed. The settling runs keep the pool's priority; a cheaper mismatch bench, or its runs behind the others', is listed in signoff/pending (mismatch_cpu, review_r6_16).

   * - cp balance trim
     - A pump with five repeated instances of every source, the bias diode and the replica (half the fins each at l = 250 nm) and a 6-bit bleed on vctrl that follows the pump's code (1.0 ps a code at tt, +-31 to +-35 ps of reach) cut the seeded up/down ratio error only from 15.4 % to 12.9 % sigma over 40 seeds at code 2, tt. The replica loop's amplifier and the steering switches, still single devices, most likely set the rest. It also moved cp_charge_step to 0.0255 fC at ff (limit 0.025), because the wide mode's locked charge at 0.325 V changed sign and no longer offsets the narrow one, put the wide up/down match beyond 2 % at tt and ff, and its deck stopped in 43 of 145 runs at ff, -40 C. At 125 C the on units lose their clamps' off current, so the steps are uneven (up to 4.2 ps at code 2).
     - Not fixed. The circuit is kept out of the design until the ratio error, the pump's charge step and the deck converge; signoff/pending (review_r6_4).
   * - pfd reset
     - The architecture wants the reset overlap near 30 ps at ff, against 42.9 ps today. Inverter delays at l = 20 nm reached only 38.1 ps; a reset driven straight from the NAND reached 30.9 ps at ff (31.3 ps in the detectors bench, with tau_AD and the flop's thresholds unchanged), but raised cp_charge_step to 0.0274 fC at tt.
     - Not fixed. The two-inverter reset delay stays.

Logic and co-simulation
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Failure and cause
     - Fix
   * - d_cosim
     - Outputs came 1 ns late, because the model's output delay defaults to 1 ns.
     - delay set on every co-simulation model (1 ps or the divider's fitted delay).
   * - d_cosim
     - A divider edge scheduled inside the Icarus model (a delayed assignment) was lost when another scheduled output was pending, so the loop missed divider edges.
     - No delayed assignment inside a co-simulated model. The divider's delay is the co-simulation's output delay.
   * - d_cosim
     - The first node of each vector port is the most significant bit, so a wrongly ordered list swapped ref and the oscillator.
     - The bench writes each vector from a list with its least significant bit first, reversed for the instance line.
   * - d_cosim
     - ngspice lowercases the model line, and a .vvp path with capitals is not found. The run then goes on with outputs at 0 and only a "mismatched" line in the log.
     - Relative lowercase paths, and the bench fails on "Unable to open" or "mismatched" in a log.
   * - d_cosim
     - Two Icarus instances in one ngspice run crashed (one global simulator).
     - One co-simulation top a deck (settle_top for the settling run).
   * - sequencer, dtc_lms
     - With a DTC too short for one VCO period and G at its reset preset, cal_fail never rose in the logic bench (case dtc_short, model parameters of tt). The pattern error stayed above tau_AD, so the loop never locked, the sequencer stayed in loop closed, and G adapted only in the LMS and locked states.
     - G also adapts once the loop has stayed unlocked for 1,024 cycles (ACQUIRE_CYCLES). G then walks to its rail and cal_fail rises, and the loop locks with clipped codes.
   * - dtc_lms, bbpd
     - At tt and ss the settling run's flop read late in every one of its last 20 cycles (bbpd_early_share 0.00, CI runs of commits 7470688 and 64e9edb, trim at its reset code), because the loop's lock point lies 3 to 10 ps after the flop's threshold. The model's LMS at 4.8 GHz with its lock point placed at the tt settling run's 2.88 ps left G 6.2 % below its ideal and a residual of 5.9 ps (``gladyn_model lms`` at design time, before the trim, on the tt loop bench's parameter file of the CI run of commit 7470688 with the pump's fixed charge set for that lock point), against 3 ps that the residual-phase budget gives the flop's offset.
     - A 4-bit trim of the flop's threshold (varactors on its clock, about 1 ps a code) that the logic adapts so that early is high in about half the locked cycles (bbpd_trim). In the loop bench's model LMS run of the CI run of commit 64e9edb the trim ends at code 7 at tt, with G 1.6 % high and a residual of 1.75 ps.
   * - bbpd trim
     - A first trim of NMOS varactors at l = 20 nm on the flop's clock moved the threshold by only 0.07 ps a unit (benches/bbpd_threshold.sp at tt, design time).
     - PMOS varactors at l = 100 nm whose plates follow the trim bits, two fins a unit, about 1 ps a code (0.96 ps at ff to 1.13 ps at ss).
   * - bbpd threshold bench
     - At ss a bisection step that lands within about 0.06 ps of the flop's threshold leaves early unsettled in the deck's window, which the deck counts as a failure. With the trim it met codes 1, 6, 7, 12 and 13 in a design-time sweep at ss, and the untrimmed flop resolves no faster there.
     - Open. The runs that the benches take (codes 0, 4 and 15) had no failure at any corner in CI. A rerun of an unsettled step with a small nudge, as the deck already does for a stopped step, is the likely fix.
   * - regs
     - With code 9 in every band of the pump code table, the model's linearised loop at tt crossed over at 7.6 MHz narrow and 22.8 MHz wide in band 3 (2.4 GHz), with 35.3 degrees of margin in wide mode (gladyn_model rows on the first model_tt.params).
     - A code per band for a 3 MHz narrow crossover at tt, generated by ``gladyn_model ip-table``, from 2 in band 3 to 9 in band 20.
   * - dtc_lms, sequencer
     - A start on an integer channel left G at its preset, because the LMS held G while the fraction was 0 and the sequencer skipped the LMS state there. The preset can't suit every corner: G at 2.5 GHz lay 48 % above its value at ss and 19 % below at ff. A hop to a fractional channel 100 MHz away then left a DTC pattern error far beyond tau_AD, and lock was lost 1.004 us after the write (band 4, 2.5 to 2.4 GHz, and band 13, 3.5 to 3.6 GHz, at ss, band 3, 2.5 to 2.4 GHz, at ff; gladyn_model rows built on the logic of commit bddfbcd with the model of commit 8ba7be5, on the block runs of the CI run of commit 8ba7be5 at ss and ff, model). The hop row had missed it, because every case started on a fractional channel and a 5 us record still showed the 20-cycle mean frequency within 100 kHz after the loss.
     - The LMS state runs on every channel. On an integer channel the accumulator inserts a dither pair every 16 divider cycles (one cycle a VCO period short, the next one long, with the DTC at code 0 on the edge between), and G moves on those edges alone by a step that starts at 16 codes and halves every 16 pairs. In the CI run of commit 8ba7be5 the logic bench (model at tt) has G enter LOCKED 1.06 % below its value from presets 48 % above and 58 % below it, and the hop row, which now has integer-start cases, a 20 us record and no loss of lock allowed, locks every case within 0.724 us at tt, ss and ff (model).

Loop
----

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Failure and cause
     - Fix
   * - transistor run
     - The operating point of the whole synthesizer failed (gmin and source stepping), although the front end alone and the ring with its bias each converged. The latches of the PFD and the divider have several DC states.
     - The transistor run starts with uic from the operating points of the front end and of the ring, solved apart, with the ring kicked.
   * - settling run
     - A settling run of 150 reference cycles on the transistor front end ran for over 40 minutes, because the behavioural ring made an event every 104 ps and the solver restarted small after each.
     - The ring and divider are one controlled oscillator at the divided frequency, whose input adds a step for each unit of the ratio, so the run makes two events a reference cycle. The front end's own edges still need about 1,200 time points a cycle (4,895 s of CPU for 150 cycles at tt), which keeps the loop bench outside CI (open, signoff/pending).
   * - settling run
     - With a maximum step above 4 ps the run ended with "timestep too small" or stopped early with no error, at the co-simulation's first events, while Icarus reported events in the past.
     - Maximum step of 4 ps, a 20 ps output delay on the co-simulation, and the reference and run signals from digital sources, so no analog edge is bridged into the logic's clock.
   * - transistor run
     - Started with uic, the run ended with "timestep too small" 79 ps in. Started from an operating point with every node held by .ic, it ended the same way 3.16 ns in, with a maximum step of 4 ps.
     - The ring's buffers and the prescaler need a maximum step of 2 ps, as their own benches found. The run now starts from the held operating point with a 2 ps step.
   * - transistor run
     - Started at the vctrl where the fitted tuning curve gives 4.8 GHz, the ring ran at 4.853 GHz (1.1 % fast), so the phase error walked to -181 ps and fld rose in 19 of 20 cycles.
     - The ring has two stable oscillation states 1.13 % apart at the same bias (band 18, 0.364 V at tt): started from an operating point solved with only its outputs kicked it settles at 4.7994 GHz, started from its balanced operating point with the same kick at 4.8537 GHz, and both hold for 20 ns. The capacitors in place of the dividers move it by only 0.023 %. The fit and the preset check now start exactly as the transistor run does (the ring's own operating point, every node held, the same kick), and the check lands within 0.02 %. Which state a ring starts in on silicon is open.
   * - settling run
     - Every run logged 120 to 190 co-simulation events in the past, and any tighter step control stalled near 50 fs. The oscillator model's control is vctrl plus 10 V for each unit of the ratio above 19, and the ratio bits read 0 for the logic's first 20 ps, so the control sat near -190 V and the model toggled at every time point.
     - The ratio term is clamped at 0. No event in the past is logged since.
   * - settling run
     - The first divider edge came 65 ps from where the bench placed it. d_osc rises where its phase passes one half, not one, and it ignores its rise and fall delays.
     - The starting phase is (0.5 - (t + delay) f) mod 1 and the model's delays are 1 ps.
   * - settling run, transistor run
     - A maximum step of 10 or 20 ps ended with "timestep too small" at the first reference edge, and the whole loop failed at 3 and 4 ps. ngspice's charge tolerance (chgtol, 1e-14 C) is about a hundred times the node charges of these FinFETs, so the truncation-error control never shortens the step, the maximum step is the only accuracy control, and Newton fails after a step across a whole gate edge. With chgtol at 1e-16 the truncation error acts, but a ten-cycle settling slice then failed at 11.9 ns in a discriminator flop, and the transistor run at 10 ps failed at 0.17 ns.
     - The settling run keeps its 4 ps step and the transistor run 2 ps. Compared with 1 ps runs these are off by 3.2 to 4.2 ps (settling) and by up to 3.1 ps after three cycles (transistor), so the 0.5 ps agreement between levers measures agreement at one step, not with the circuit.
   * - loop bench
     - The operating point of the ring with the TSPC divider gave NaN at tt and ff, because the divider's dynamic nodes have no DC path. A 10 Gohm shunt mended tt and ff, but at ss the ring's operating point still failed with it.
     - The loop bench's operating points carry a 1 Gohm shunt on every node, at every corner; the transients do not. It moves the ring about 0.5 % through the 1 Mohm filter of its bias, and the fit, the preset check and the transistor run all start from operating points of the same kind.
   * - loop bench
     - At ff the DTC range run's operating point failed, and so did the front end's (Newton, gmin and source stepping, then ngspice's own transient op, which steps 100 ns). With blocks left out one at a time, every deck that kept the DAPD failed and the bias with the DAPD alone failed, while the front end without it converged (with the shunt, so no node floats). A .nodeset of every node taken from a settled 2 ns transient did not help. At ss the front end's operating point with the reference and divider high failed the same way.
     - Every loop run sets ngspice's transient op to a 2 ps step over 2 ns (`optran 1 1 1 2p 2n 0`), which it uses only where the three stepping methods fail, and logs each operating point found that way. The slow nodes such a transient leaves unsettled come from elsewhere: the ring's bias filter and buffer tail line from the ring's own operating point, and the loop filter's capacitor from the preset.
   * - transistor run
     - At ss, with the front end's operating point taken from the 2 ns transient, the errors walked from +4.6 to -259.5 ps over ten cycles and fld rose, although the preset check had landed within 0.002 %. The transient had left the pump's replica-loop bias at 0.044 V (0.328 V at DC) and its dummy node at 0.067 V (0.262 V), so the pump drove vctrl away for the whole run.
     - When the front end's operating point comes from the transient, the pump's nodes start from the pump's own operating point (bias and pump, detectors idle, vctrl at the preset), which Newton solves at ss and ff.
   * - lock-point run
     - At ff, with the pump's nodes mended, the six-cycle lock-point run at 2 ps (the bench's own decks driven outside sign-off while the ff path was mended) still failed its check that wide stays low. The 2 ns transient op had left one DAPD flop set, so fld started high, the logic sampled it at the first falling reference edge and held wide for 64 cycles, although fld fell at the first edges and the phase errors fell from 22 to 2 ps.
     - A start taken from the transient op also sets the DAPD's flops and fld low, as Newton finds them at tt and ss. In the same development run the lock-point run then kept wide low, and the ten-cycle transistor run at ff counted as commanded with errors of +3.8 to +5.8 ps before the 8 ps step and -3.1 to -0.7 ps after it against the predicted lock point, fld low and the charge against the step. ``make loop-ff`` has not been run to its end with this start.
   * - transistor run
     - At ss the transistor run counted as commanded and its charge opposed the step, but cycle 0 drew 6.08 fC, fld rose in cycle 0 and the errors walked from +4.65 to -19.69 ps against the predicted lock point of -6.42 ps (``signoff sim signoff/gladyn.toml loop --corner ss`` with the bench run as ``loop_bench.py loop --stop-after transistor``, which repeated the CI run's figures; there the errors reached -24.9 ps against the settling run's lock point). The front end's operating point came from the 2 ns transient, whose first DTC pulse set the up register of the PFD and of both DAPD detectors while div was held high, so nothing reset them. Newton at tt finds every register clear. up was high from the start to 0.96 ns, which put 10.6 fC on the filter before cycle 0 (vctrl 14 mV up), and the late flop then took its stale up at the first divider edge.
     - A start taken from the transient op also starts the PFD and the DAPD's two detectors idle, as Newton finds them at tt: both registers clear, x precharged under a low input and clear under a high one, the reset released and the outputs low. The filter's shunt node, also left near 0 V, starts at the preset. Rerun the same way at ss, the transistor run counted as commanded with errors of +4.69 to +6.93 ps before the 8 ps step and -3.39 to -6.21 ps after it against the predicted lock point (about -0.5 to -11.4 ps against the CI run's settling lock point of -1.22 ps), charges of 0.15 to 0.20 fC and then -0.01 to -0.04 fC a cycle (-0.201 fC across the step, against it) and fld low in every cycle. At tt, where Newton solves the front end and the start is unchanged, the same design-time run (driven by ``scripts/spice_run.py`` with sign-off's netlist) repeated the CI run: errors of +0.97 ps first and -10.81 ps last against its settling lock point of -0.41 ps, -0.229 fC across the step and fld low. Whether the ss loop locks waits for a whole run with its settling run.
   * - loop bench
     - At ff the settling run and the lock-point run ended with "timestep too small" at 1.955 ns, at the first edges, where the DTC's selector, the DAPD's delay line and the PFD's outputs each swung about 0.4 V in one 4 ps step. The log named no node ("cause unrecorded"). With ngspice's debug output on, every last retry reported node iref as NaN, so a step across a whole gate edge had left Newton a NaN iterate and each shorter retry started from it. The truncation error never shortened the step, because the default chgtol (1e-14 C) lies far above these node charges. These levers were tried on the bench's ff lock-point deck, run outside sign-off (schematic). itl4 of 20, 50, 100 and 200 ended at the same 1.955 ns, after 30 to 50 s of CPU against 28 s. Gear ended at 1.949 ns at 4 ps and at 5.93 ns at 3 ps, chgtol 1e-15 at 4 ps at 5.96 ns, chgtol 7e-16 at 4 ps at 9.92 ns, and reltol 1e-4 at 4 ps at 5.96 ns. At 2 ps the deck ran through in 408 s of CPU (445 s in an earlier run). At 3 ps, where an earlier run had ended at 13.9 ns, the deck now ran through in 305 s, but its phase errors lay 1.7 to 2.2 ps from those of the 2 ps run.
     - The settling and lock-point runs set chgtol to 5e-16 at ff, so the truncation error shortens the step at the edges. At a 4 ps maximum step the six-cycle lock-point deck then ran through in 332 s of CPU against 408 s at 2 ps, with every phase error within 0.26 ps of the 2 ps run and a predicted lock point of -3.06 ps against -2.96 ps. A ten-cycle slice of the settling deck, across the 100 ps step, ran through in 556 s against 663 s at 2 ps, with every error within 0.4 ps of the 2 ps slice and wide and fld high in the same cycles. Not kept were chgtol 4e-16 at 4 ps (395 s, errors within 0.26 ps), chgtol 3e-16 at 4 ps (418 s, errors up to 0.55 ps off), chgtol 1e-15 at 3 ps (328 s, up to 1.3 ps off) and chgtol 1e-16 at 4 ps (571 s). tt and ss keep the default chgtol, because at tt chgtol 5e-16 moved the lock-point errors by 1.8 to 2.2 ps and took 284 s of CPU against 213 s. Those errors lay within 1.4 ps of a 2 ps run at tt (431 s), and the default's within 3.4 ps. With the truncation error in control, the maximum step between edges could rise at ff: the lock-point deck ran through in 308 s at 6 ps and 286 s at 8 ps, each error within 0.3 ps of the 2 ps run, and the ten-cycle slice in 458 s at 6 ps and 449 s at 8 ps, each error within 0.3 ps of the 2 ps slice with wide and fld high in the same cycles. ff takes 6 ps, the smaller of the two at the same cost. At tt, chgtol 5e-16 with an 8 ps step ran the lock-point deck in 190 s with a predicted lock point 0.25 ps from the 2 ps run's (the default at 4 ps: 2.7 ps off), and 12 ps ended at 7.95 ns with timestep too small. tt and ss keep their tested setting until a whole settling run has passed with the new one. With the fix the whole loop bench ran to its end at ff (commit 5ea14e8, 4 ps). Its settling run stopped on wide low after 108 cycles in 5,316 s of CPU, and the bench took 7,889 core-seconds and 5,754 s of wall time. locked was 0, because the settling run's mean frequency lay 201.4 kHz above 4.8 GHz while its errors still drifted by about 3 ps over the last 20 cycles, as at ss.
   * - loop bench
     - The count check first rejected a right transistor run that counted 19, 19, 19, 19, 19, 20, because the 16-bit fraction of 0.2 is 13107/65536, so five cycles from a zero residue can hold no 20.
     - The check asks that every window of L cycles holds the floor or the ceiling of L times the fraction at the upper count.
   * - loop bench
     - In the CI run the power row failed at 0.911 mW against a 30 mW limit, because sign-off took a figure so far below its limit for a missing unit prefix.
     - The loop bench lists power_mw as printed in mW.
   * - dtc, loop bench
     - At ss, a DTC run that changed the code on the reference's falling edge gave extra output pulses (one pulse an edge at tt). In the loop the logic changes the code just after that edge.
     - Open for that timing. The loop bench's DTC range run changes its code halfway through the low phase. The dtc bench, whose code changes just after the falling edge, now judges extra and missing edges apart and counts none at tt, ss and ff (commit 6efb592).
   * - loop bench
     - KLU failed the band runs with "out of memory" after "KLU mode cannot create a new element" for an .ic on a node with no element.
     - The loop decks use the default sparse solver.
   * - loop bench
     - The preset check first ended before the divider's first edge (4.16 ns at tt), and at ss the first check missed by -0.10 % because Kvco there is 0.67 GHz/V, not 0.9.
     - The check run lasts 5.0 ns, and a check that misses is followed by one refit and a second check.
   * - loop bench
     - Finding the bbpd threshold with benches/bbpd.sp costs about 13 core-minutes.
     - benches/bbpd_threshold.sp bisects both sides of the hysteresis with two edges a transient, in about 50 s.

   * - settling run, cp
     - At ss and ff the settling run stops on wide low with its mean frequency outside 100 kHz (+274.3 kHz at ss in the CI run of commit 1b84efb, +201.4 kHz at ff in the whole ff run of commit 5ea14e8), while tt lands at +35.1 kHz (new band plan). Read cycle by cycle, the ff run's pump charge against phase error gives 0.182 fC/ps with +0.045 fC at zero error in wide mode and 0.021 fC/ps with +0.076 fC in narrow mode, so a charge of about 0.08 fC a cycle does not scale with the pump current. It lands within 90 ps of each reference edge, in the switching transients, and nothing flows between pulses (under 0.03 nA). The loop cancels it with a static error of -0.25 ps in wide mode and -3.6 ps in narrow mode, so the lock point steps by about -3.3 ps when wide falls and the slow narrow loop walks the phase there, which averages about +200 kHz over the judged window. These fits and the following model runs were made by analysis scripts outside the repository. A cycle model of the plan's loop with the fitted charges gives +204 kHz at ff (+276 kHz at ss with 0.13 fC) and less than 40 kHz without the charge. The behavioural loop (a copy of ``make behavioural-loop`` outside the repository) with only this offset added into vctrl gives +203 kHz with the ff passives and Kvco (+16.2 kHz without it). The charge is about 0.01 fC at tt. The wide steering switches (96 fins each for up, down and their dummies) toggle on every pump pulse in narrow mode too, and their charge is the likely source; the pump bench's locked-pulse charge with the wide switches held has not been run yet.
     - Each steering switch of the pump now has its own gate from the first buffer stage. The wide up switch and the wide down dummy take a NAND with wide, the wide up dummy and the wide down switch a NOR with wideb, so while wide is low the wide current flows only into the dummy node and never reaches vctrl. The narrow switches take the same gate types with the enable tied on, so both branches switch through the same stacks. The wide gates are ten times the narrow ones (NAND wp=20 wn=40, NOR wp=40 wn=20), chosen on the pump bench (benches/cp_charge.sp, the real PFD with coincident edges, code 9) after 16/32 left 0.0249 fC at ss and 14/28 gave 0.0284 fC. The largest abs(q_n - q_w/9) over vctrl 0.20, 0.325 and 0.45 V is now 0.0097, 0.0143 and 0.0191 fC at tt, ss and ff, against 0.149 and 0.230 fC at tt and ss (an earlier 15 ns version of the deck) and 0.141 fC at ff for the old pump (``signoff sim signoff/gladyn.toml cp``, commit 329201c), so the lock point steps by at most 1 ps when wide falls. The wide-mode charge alone still grew at some points (worst over the window 0.096 to 0.147 fC at tt, while ss fell from 0.320 to 0.177 fC and ff from 0.146 to 0.135 fC), because it follows the overlap pulse times the static up/down mismatch. Stronger series stacks made it worse. It moves the wide-mode lock point by under 0.8 ps.
   * - transistor run
     - In the CI run of commit 09ef624 (five fixed tail units) Newton solved the ss front end's operating point, so the idle detector start, taken only after a transient op, was not used. The transistor run's pump pulled vctrl from 0.380 to 0.363 V before the first reference edge, cycle 0 drew -2.05 fC and cycle 1 +8.63 fC, fld rose in cycle 0 and the errors reached +13.78 ps against the settling lock point, so fld_low failed at ss. Newton's solution of these latches is one of several DC states, not always the idle one.
     - Every lock-point, settling and transistor run now starts from the pump's own operating point with the PFD and the DAPD idle and the filter's shunt node at the preset, however the front end's operating point was found (``quiet_start`` in scripts/loop_bench.py). In the design-time transistor-only run (``--stop-after transistor``, before the pump's wide branch was parked) fld stayed low at ss with errors within +7.10 and -5.78 ps of the predicted lock point of -5.81 ps, and at tt the errors moved by at most 0.06 ps.
   * - cp bench
     - With the PFD in the pump bench and only a .nodeset on its registers, Newton, gmin and source stepping all failed the operating point at ff, and once at tt. A PFD on a ramped supply left the pump 0.37 to 0.42 fC from settled between cycles.
     - An .ic holds both registers clear (their x and y nodes) in the transient's operating point.
   * - fld_hold
     - With FLD_HOLD at 32 or below the behavioural loop missed the settling test after the 100 ps step (32 cycles: 9.64 ps and -108.5 kHz, 24: 14.43 ps, 16: 31.58 ps and -681.8 kHz; ``make fld-hold-sweep``, tt, commit 58fd42a). Wide falls while the wide loop still holds 6 to 10 ps, and the narrow loop does not take it out within the 22 judged cycles.
     - FLD_HOLD is 34, the smallest hold that settles (6.13 ps, -26.7 kHz at the deck's 4 ps step, 4.22 ps and -42.3 kHz at 1 ps, and 4.38 ps and -43.5 kHz at the 3 ps step that the settling run now takes, ``make behavioural-loop`` on commit 5b4fe30). Both 100 MHz hops (4.75 to 4.85 GHz and back) settle to 100 kHz in 0.326 and 0.310 us with it, and the hold limits the hop only at 16 cycles (0.586 us down).
   * - fld_hold at ss
     - With FLD_HOLD at 34, chosen on the behavioural loop at tt, the ss settling run missed lock in every CI run since the parked pump (-163.1 kHz on commit 64e9edb, -153.8 kHz on commit 8ae35e6). At ss the filter zero R_Z C_L is 302 ns with the passives at 1.2, so the wide mode's leftover transient was still walking the phase when the run was judged. A pump code that follows Kvco or a flatter Kvco does not move R_Z C_L.
     - FLD_HOLD resets to 52 cycles, the smallest with which the model's settling step settles at tt, ss and ff on the block runs of the CI run of commit 8ae35e6 (``make model-hold-sweep``, README.md). The settling run's ceiling is 120 cycles, because the ff run stops near cycle 100 with it.
   * - behavioural loop
     - At the settling deck's 4 ps step the behavioural loop's phase errors move on plateaus about 3.9 ps apart, so holds of 42 to 48 cycles missed on frequency (+113 to +151 kHz) while 40 and 50 settled. At 1 ps holds of 32 to 50 landed between -49.1 and +6.4 kHz. The likely cause is that the edges passed between the analog and the digital parts of the deck fall on time steps.
     - The hold was checked at 1 ps as well (``LOOP_SETTLE_STEP=1e-12``). The behavioural deck is unchanged.
   * - mmd bench
     - The divider bench cost 27 core-minutes a corner at tt (680 s of CPU for the high end, about 930 s for the low end, commit 6d93148), against 10. A point costs 3.5 to 5.3 Newton iterations of every FinFET, and at chgtol 1e-16 each clock takes 60 to 96 points. With xtrtol 2 the high-end run stopped with "timestep too small" at 1.88 ns at ff, while the low end ran through. xtrtol 4 and 7 stopped the low end at 8.6 and 0.36 ns, a 25 or 50 ps maximum step at xtrtol 2 at 0.32 ns, and breakpoints before each clock crossing with a 20 or 30 ps step at 0.64 ns. With one skipped start-up cycle the ss high end counted one error in a start-up cycle.
     - The low end runs at xtrtol 2 (edges within 0.12 ps of trtol 1) and the high end at trtol 1, both with chgtol 1e-16 and a 10 ps maximum step. The five ratio bits are driven from their bridge through 2 k with 20 ps edges instead of a pair of kit inverters each (high-end edges within 0.07 ps), and each run lasts three skipped cycles, every ratio once and two clocks (563 clocks). The bench costs 14.7 to 18.4 core-minutes a corner on a loaded machine, still above 10 (signoff/pending).
   * - settling run
     - In the CI run of commit 61bd19a (parked pump, FLD_HOLD 34, chgtol 5e-16 at 3 ps) the ss settling run stopped 22 cycles after wide fell, at cycle 66, with the last 20 errors within 10.01 ps and the mean frequency 163.0 kHz below 4.8 GHz, so it was judged unsettled and locked = 0 at ss. tt settled there (3.40 ps, +18.5 kHz). After wide fell the ss errors first fell to about 5 ps and then walked up to about 10 ps, with the DTC pattern of about 2 ps on top. The pump's fixed charge moves the ss lock point by under 0.4 ps now (pump bench), so the walk is the narrow loop still taking out the state that wide mode left. At ss the narrow loop is slower than at tt (Kvco 0.68 against 0.92 GHz/V at the same pump code 9, resistors 1.2 times), and the 34-cycle hold, chosen with the behavioural loop at tt, leaves it a larger residual. With a 64-cycle hold and the old pump the ss run had ended at +269.6 kHz.
     - Open (lock in signoff/pending). The hold must be confirmed at every corner with the model, and the pump code of the band nearest 4.8 GHz at ss (band 26) may need to follow N over Kvco, as the register table intends.
   * - settling run
     - No truncation-error setting cheaper than a 2 ps step lands every phase error of a ten-cycle slice across the 100 ps step within 0.5 ps of the 2 ps run at tt and ss (``loop_bench.py loop --slice``, schematic). With chgtol 5e-16 the slices came within 0.93 and 0.67 ps at tt and ss at 3 ps, 1.46, 1.51 and 0.35 ps at tt, ss and ff at 4 ps (commit 9d63a1a), and, with the pump before its wide branch was parked (commit b32a37d), 1.78 and 3.59 ps at 6 ps and 1.70 and 3.65 ps at 8 ps, while 8 ps stopped at ff with timestep too small 134 ps after the stepped cycle's falling reference edge. chgtol 2e-16 at 6 ps came within 0.54, 1.09 and 0.86 ps. The differences lie mostly in the first cycles after the start and shrink after the step, and a 2 ps slice at chgtol 5e-16 lies within 0.18 ps (tt) and 0.05 ps (ss) of the 2 ps run at the default. The 2 ps run costs about 64 s of CPU a cycle against about 45 s at 3 ps.
     - Every corner runs chgtol 5e-16 at 3 ps, because 2 ps would take the ff settling run near 96 minutes and CI past 100. The miss against 0.5 ps stays in signoff/pending (settle_step).
   * - core pool
     - In a CI run of commit 9a716fc (stopped after 32 minutes) the ff loop bench's ring check before its settling run, of the pool's first priority, waited 19 minutes for a core (16:37 to 16:56), and its settling run's operating point waited 4 minutes more, because priority orders only the queue: every core was held by a detector bench's 25-minute run, the divider and model benches' runs or the overlap bench's seed runs, which had taken cores while no run of a higher priority waited. The ff settling run would have started about 33 minutes in, against 4 and 18 at tt and ss, and CI would have ended near 105 minutes.
     - Three of the pool's ten cores serve the first priority alone (GLADYN_CORES_FIRST, scripts/cores.py), which the loop benches' runs up to their settling runs take first; the others share seven. The overlap bench's runs take a fourth priority behind the mismatch bench's, and the two benches' bounds are 90 and 85 minutes, inside the ff loop bench's 108. In the CI run of commit a0a8221 the three settling runs started 4 to 5 minutes in, every bench ended inside its bound, and CI took 62 minutes.
   * - CI length
     - On a machine where every large deck took about 2 to 2.7 times the CPU of the CI run of commit a0a8221, no CI run of earlier forms of commits 339bd8f and 8ba7be5 ended inside 120 minutes: the model benches ran over their 60 minutes. With first come first served the model benches' six runs a corner, queued first, held the shared cores while the lock-point, mmd and detectors runs waited, and without nice the settling runs had 55 to 58 % of a core.
     - Within a priority the bench holding the fewest shared cores goes first, the ff loop bench's runs run at nice 0 and the others at nice 4 or 8, and the model bench runs six block runs at once (commit 8ba7be5). In the CI run of commit 8ba7be5, on a machine where the large decks took about 1.7 times the CPU of the CI run of commit a0a8221, CI passed in 110 minutes, but the ff model bench ended 59.2 minutes after its start against its bound of 60. In a CI run of commit a9eb91f, which runs the loop benches' transistor and front runs behind the other met rows' benches' runs, the tt model bench's last table started only 47 minutes in, because its runs took the common priority in the order their tickets were written, so the model's ring tables and DTC run now take the first priority (commit 3f8f0b5): in the CI run of commit 3f8f0b5 they had all ended 24 minutes into sign-off, the model benches ended 43.0 to 45.0 minutes after their start against 54.9 to 59.2, while the settling runs started 17 to 20 minutes in against 6. A cheaper set of runs is still needed (signoff/pending, ci_time).
   * - doubled wire loads
     - At wire = 2 (make wire2 on commit 2470b4d, schematic) three benches stopped on their own search brackets rather than on a row: at ss the detector bench's bang-bang bisection read low at all four steps, the model's DAPD early edge (model and loop benches) lay at an end of its -20 to -70 ps bracket, since tau_AD grows with the load (tt early 42.5 to 57.5 ps), and at tt the mismatch bench's seed 3 bang-bang bisection failed on all three brackets.
     - Not fixed: the brackets are to be widened so that every row has a figure at wire = 2 (signoff/pending, wire_table).

Model
-----

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Failure and cause
     - Fix
   * - tail pole
     - The transfer from vctrl to the tail DAC's gate (.ac at band 16, 0.325 V, tt) falls 3 dB only at 3.57 GHz, because it peaks above 1 GHz, yet it already lags 1.2 degrees at 10 MHz and 12.5 degrees at 100 MHz. A pole at its -3 dB point would give the model almost no lag at the crossovers.
     - The model's pole is the single pole with the same lag at 10 MHz: 467 MHz at tt, 342 MHz at ss and 580 MHz at ff. It costs about 1 degree at the wide crossover, not the 7 to 10 degrees that the review estimated.
   * - tuning table
     - The first table measured each band like the vco bench, from the first ring cycles, and read about 2.5 % high, because the ring slows while its swing builds (band 20 at 0.325 V, tt: 4.918 GHz early against 4.795 GHz settled). At ff three points stopped with "timestep too small" at the 6 ps maximum step.
     - Each point measures periods 11 to 15 (within about 0.06 % of a settled 2 ps run), and a point that stops is run again at half its step with the rest of its group at 3 ps or less.
   * - step run
     - The loop bench's parameter file holds only the fitted band, and the step run stopped at once, because the logic drives its reset band (16) until BAND is written.
     - The step run gives the absent bands its own band's table while the filter is held, and fails unless the logic drives the band asked for when the loop closes.
   * - impulse sensitivity
     - At ss a kick of 1 fC near the ring's falling crossing pushed outp - outn back through zero, so the fit counted one crossing too many and gave 9.7e14 rad/C rms against 7.8e13 at tt (model bench, commit 3f88eac). With 0.25 fC the tt fit then read 1.04e14 rad/C rms with a mean of 7.2e13, because the ring still slows by about 0.1 ps a period twelve cycles after its start, which adds the same step to every kick (commit 95bcce5).
     - Kicks of 0.25 fC from cycle 20, a fit with a square and a cube of the cycle count for the drift, and a fit that fails when two crossings lie less than 0.75 or more than 1.25 periods apart. At tt 0.25 and 1 fC then agree within 1 % in rms.
   * - noise sweeps
     - A .noise line with a points-per-summary field wrote the output spectrum only at the summary points, one a decade.
     - The noise runs give no summary field. Every .noise deck also selects the sparse solver, because KLU breaks .noise.
   * - jitter
     - The estimates miss 5 ps at tt and ss, and the bias path leads: the ring's mirror gate ivco carries the thermal noise of the bias block's 1 Mohm filter resistor, about 130 nV/rtHz below its 64 kHz corner, and the ring moves 87.7 GHz/V with ivco at tt, so that path gives 11.33 ps at tt and 10.00 ps at ss, against 5.16 and 6.47 ps from the ring's cells (model bench, commit a6ea3c2).
     - Not fixed yet (signoff/pending, jitter). A smaller filter resistor with a larger capacitor keeps the corner and lowers the bias path's noise as the root of R, and the ring's cells need more current or a wider loop.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - cp
     - At ff, 125 C and 0.665 V the pump charge step is 0.0288 fC against 0.025 (`make crossings`). The wide-mode charge of a locked cycle at vctrl 0.45 V rose to 0.273 fC (0.165 fC at ss and -40 C), while the static up/down mismatch there is only 0.48 % (benches/cp.sp through scripts/spice_run.py at the crossing, 174.6 against 173.8 uA). The wide up sources (Np_wsrc_* with their enable and code switches) have 0.194 V across them with up_wide at 0.471 V (operating point of a copy of the cp bench's netlist, wide mode), and their current falls 7.6 % from 0.20 to 0.45 V, so they most likely work at the edge of saturation and the charge comes from the switching transient on up_wide.
     - Not fixed yet. More headroom for the wide up sources (a lower saturation voltage, or smaller drops in their enable and code switches), checked with up_wide across the overlap pulse and the cp bench at the three corners.
   * - dtc
     - At ff, -40 C with passives at 1.2 the dtc bench's operating point fails with every stepping method and the transient op ("timestep too small", singular matrix at the fine stage's weight devices and at the bias block's xbias.va), so the deck prints no figure. The same netlist solves at ff with passives at 0.8.
     - Fixed: the dtc bench now runs with a 1 Gohm rshunt on every node, and met every dtc row at ff with passives 1.2 (range 570.2 ps, INL 0.97 ps). Before, on a copy of the deck with a 1 Gohm rshunt, as in benches/cp_charge.sp, the operating point solves there in 4 s and the run met the dtc rows (range 570.2 ps). The dtc bench's figures at the three corners must be checked with it before it is kept.
   * - mmd
     - The mmd bench failed at ss and -40 C before its divider runs: the ring run at band 0 lasts 1 ns and five cycles of 1.4 GHz, and band 0 at 0.20 V runs at 1.008 GHz there, so the ring gave 3 rising crossings after 1 ns where 4 are needed. The vco decks met the same trap earlier.
     - Fixed: the band-0 ring run is sized for 1.0 GHz, and the bench then counted every ratio without error at both ends there (0.949 and 5.38 GHz clocks).
   * - mmd
     - At ff with passives 1.2 the mmd bench's high-end divider run (5.789 GHz, chgtol 1e-16, xtrtol 1) stopped with "timestep too small" at 56.75 of 97.26 ns, just after a divider output edge at ratio 23, with no node named. The low end counted every ratio without error. On a copy that saved every node, the last accepted step (7.2 ps) moved the divider's clock buffer (cml2cmos: ina, inb, outp, outn, sb) by about 60 mV while the divider's own nodes hardly moved, so the step collapsed on a clock edge in the buffer, as the ff vco runs with longer buffer couplings did (review_r3_7).
     - Not fixed yet. A shorter maximum step at the high end at ff (5 ps in place of 10 ps), compared on the whole run at tt, ss and ff for its cost.
   * - mmd
     - At ff, 125 C and 0.665 V with the 5 ns buffer coupling the mmd bench's high-end run ended 27 ps after a divider edge and before the next clock edge, and the count refused the run because the clock did not span its last divider edge.
     - Fixed: a last divider edge with no clock edge after it is left out, with a test. The crossing then counted every ratio without error at both ends (commit 5c2365b).
   * - vco
     - At ss and -40 C with the 5 ns buffer coupling the vco deck's operating point of band 13 at 0.20 V failed ("Transient op failed, timestep too small" at iref) after gmin stepping, while bands 0 to 12 solved.
     - Fixed by the widened ring: its deck solves every band there with no shunt, and every vco row is met (``make vco-crossings CROSSING_JOBS=1`` on commit bbda1bc, band 0 at 0.20 V 1.037 GHz, band 31 at 0.45 V 5.363 GHz, overlap 0.468). A 1 Gohm shunt on every node had solved the first ring there (commit 055703b) but moved it about 1 % and stopped two of the model bench's table runs at ff, so it was not kept.
   * - cml2cmos
     - At ss with passives 0.8 the buffer's first inverter swings from 0.068 to 0.586 V at 0.95 and 2.4 GHz, short of 10 % of each rail at 0.665 V, while its output reaches both rails. At ss alone its high level clears the threshold by 23 mV.
     - Not fixed yet. The first inverter needs more drive or a trip point nearer mid-rail, checked again at the vco, mmd and loop benches.

Mismatch bench
--------------

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Failure and cause
     - Fix
   * - tail currents
     - Operating points of the ring, one for each band and end of the window, took 30 s of CPU for the 64 points at tt, because every point went through gmin stepping. In a DC sweep a point that turns a tail bit off still needs it (16 s), while one that turns a bit on starts from the point before.
     - The sweep steps one index through chains of band codes along which bits only turn on (10 chains for 5 bits): 64 points in 7.5 s, with the same currents.
   * - band frequency
     - One quadratic of ring frequency against total tail current over both ends of the window put each band's span about 13 % high (band 10 at tt) and the nominal least overlap at 0.495 against 0.430 from the vco bench, because the control current and the DAC current do not move the ring alike.
     - A quadratic for each end of the window: the nominal least overlap through it is 0.440 at tt.
   * - DAPD window
     - At tt a seed's DAPD run stopped at 4.89 ns at the 4 ps step, and again after the deck's nudge of 0.013 ps, and the bench failed on the late edge's measure.
     - A stopped run is run again at 1 ps.
   * - DTC
     - At tt a seed's DTC operating point failed through gmin and source stepping, singular at the fine stage's weights, at 4 ps and at 2 ps.
     - A failed DTC run is run again from an operating point found by transient, at the model bench's 2 ps step.
   * - bbpd threshold
     - At tt a seed's bisection step at +0.625 ps lay 0.31 ps from the flop's threshold and left early unsettled in the deck's window, which the deck counts as a failed run.
     - Such a run is repeated on a bracket of 10.7 ps and then 11.3 ps, whose steps fall elsewhere. At ss a seed's step at -2.5 ps failed its edge measures, and a run with any failed step is now repeated the same way.
   * - DAPD window
     - At ss a seed's early edge lay outside 6 ps of the nominal -54.87 ps, and the bisection ended at its bracket's end.
     - Such a seed's window is bisected again in 6 steps within 24 ps of the nominal edges.
   * - DAPD window
     - At ff every DAPD run at the 4 ps step stopped at the priming edge, and so did 3 ps at chgtol 5e-16.
     - A stopped step reruns at 2 ps, within 0.01 ps of a 1 ps run at 55 % of its cost, and keeps 2 ps for the later steps of that seed.
   * - band search
     - The bench finds the 4.8 GHz band from the vco deck's ring runs, whose cycles 2 to 5 run about 2.5 % faster than cycles 10 to 13 (band 19 at tt: 4.856 against 4.738 GHz), so at tt and ff it takes the band below the loop bench's and runs the pump one code low.
     - Not fixed. Reading later cycles left tt marginal (bands 19 and 20 0.062 and 0.064 GHz off), and a settled-ring search as the loop bench's is listed in signoff/pending (review_r6_5).
   * - overlap bench
     - At ff seed 6's ring did not run four periods in bands 2 to 7 in the ring transients, so the bench fails at ff. At tt the same seed runs every band at 0.13 to 0.16 of its nominal frequency, with overlaps near 1.
     - The bench no longer fails on it: a run that does not give its periods at the window's low end bounds the band's start between 0 and the slowest frequency that would have given them (below 0.12 GHz for seed 6 at ff), and each pair takes the worse end of that interval, so ff is judged (CI run of commit a0a8221: seed 6's pairs 0.957, 0.985 and 0.981). Whether the seed's bias has a second operating point or the ring truly stops is not yet known (signoff/pending, review_r6_7).
