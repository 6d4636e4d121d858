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
     - Static master-slave flip-flops in the divider and the prescaler.
   * - mmd
     - The range extension miscounted when p4 changed (15 to 16 gave 8, 23 or 31), because the last cell ran free and p4 acted with a different latency from p0 to p3.
     - p4 registered when div rises, and the last cell held in its end-of-cycle state while p4 is 0.
   * - mmd
     - A ratio that arrives after a divider edge can't set the cycle that starts at that edge, because the swallow decision of the third cell is made about 7 clock periods before the cycle ends.
     - The accumulator presents each ratio one cycle ahead (the carry that the next edge will take).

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
     - Open. The tuning runs load the buffers with capacitors in place of the divider and prescaler; tuning with the real dividers is the next step.

