Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are kept after the fix.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Where
     - Cause
     - Fix
   * - top cell, first behavioural loop
     - The output buffer's divider outputs and the pfd's down output were both named dn in the top
       cell, so two voltage-driven outputs met on one net and the operating point was singular.
     - The buffer's outputs to the quadrature divider were renamed divp and divn.
   * - behavioural blocks, first loop
     - Each CML output pair was written as a differential source plus a common-mode source that read
       the differential voltage back, which is a loop of voltage sources.
     - Each output is now its own source to ground around vcc - 0.15 V.
   * - coil, first cut
     - The second winding's mutual inductance subtracted from the first, so the coil read Q 4.9.
     - The second winding now runs from the centre tap, giving 0.508 nH and Q 9.99 at 8 GHz.
   * - cap_bank, LSB
     - The smallest kit MIM (7 um side, 73.5 fF) steps the tank too far for the least significant bits.
     - Bits 0 and 1 use a series MIM into a shunt MIM.
   * - cap_bank, drain bias
     - The shared drain-bias node fell to 0.12 V with the switches on.
     - A stiffer divider, and an rhigh resistor on each drain.
   * - vco, varactor
     - With rfmode=1 and many fingers the varactor's Q was 1 to 3, and with its gate on the tank the gate-to-bulk voltage exceeded 1.32 V.
     - Single-finger devices with m, the gate held at a fixed bias and the tank coupled onto source and drain, which sit at vctrl.
   * - vco, Kvco spread
     - A varactor gate bias proportional to vcc moved the C-V step between corners, so Kvco ranged 133 to 380 MHz/V.
     - The gate bias comes from an rhigh divider between vcc and the bias pin, with a larger coupling MIM; Kvco is 198 to 270 MHz/V.
   * - every npn13G2
     - The kit's VBIC self-heating returned NaN in ngspice and stopped runs, among them the operating point of the whole top cell at the bias block.
     - Every npn13G2 instance sets selft=0. This departs from the kit's default and ignores the few kelvin of self-heating at these currents.
   * - pulse_generator, gamma
     - The 2 mA output tail collapsed during the pulse (about 1 mA peak, 28 fC a pulse), because Vbe of the injection pair, Vbe of the output pair and a tail do not fit in 1.425 V at the cold corner. Gamma was 0.013 to 0.019 against 0.08 to 0.12, and the pulse 21 to 48 ps wide.
     - The steered output pair was replaced by one npn tail on injp, idle at about 0.1 mA, whose base is kicked through a coupling capacitor by a follower's edge, so it conducts 4 to 7 mA for the pulse with no standing tail. Gamma is 0.092 at tt, 0.072 at slow (below 0.08) and 0.107 at fast, and the pulse 14.7 to 23.9 ps (gamma block testbench).
   * - delay_line, edges
     - The CML edge was 34 ps because the complementary drives were 40 to 60 ps apart.
     - A transmission gate matches the two drive paths.
   * - delay_line, monotonicity
     - Fine bits on the same node as the coarse cells interacted and the line went non-monotonic from code 31 to 32.
     - The fine bits have their own first stage with a fixed MIM load and the coarse bits a second stage.
   * - delay_line, standby gate
     - The kit nand2 used for standby gating made the CML delay 324 ps.
     - A NAND of lv devices at about 8 times the strength.
   * - fb chain, duty
     - cml_to_cmos gave 57, 72 and 54 percent duty at tt, slow and fast from a slow mirrored pull-up.
     - An antiphase amplifier, a weak cross-coupled pair and own inverters whose trip point sits mid-swing: 49.6 to 50.4 percent.
   * - cml_divider, release
     - The divider ran 1:1 for about 1.3 ns after reset, because the AC-coupled clock gates held an offset with a 7 ns time constant.
     - 3.5 kOhm and 0.22 pF (0.8 ns), and reset released after the clock has run.
   * - iq_divider, mismatch
     - About a third of the mismatch seeds failed their operating point, and a reset held through the operating point left a 0.4 percent duty skew.
     - The quadrature testbench starts under uic with a 2 ns supply ramp and gives a short reset after 20 ns of running.
   * - iq_divider, quadrature spread
     - Clock-switch offsets gave about 1.0 degree rms (5 mV is 0.6 degree), and slow gate-bias settling left one 3.9 degree sample.
     - A 2 mA clock buffer, 32 um switches, and 1 kOhm gate-bias resistors. The worst of 30 samples is 2.33 degrees, close to the limit.
   * - envelope_detector, threshold depth
     - A divider of the envelope to vss set 4 percent deep is about 42 mV, roughly a 10 percent tank dip, which the pulses of the plan never make.
     - The divider returns to a zero-swing replica follower, so the depth scales with the tank swing, and its ratio is about 3 percent.
   * - comparator, headroom
     - With loads on vcc an idle pair put up to 1.575 V on NMOS gates.
     - The loads go to vdd.
   * - pfd, reset window
     - The kit flip-flop's reset-to-Q and the AND already give 311 to 598 ps of up and down overlap.
     - The 150 to 250 ps window is held by the inserted delay (rhigh against a MIM, 153 to 246 ps at the five required conditions); the overlap is 0.5 to 0.9 ns and is left for the model to use.
   * - charge_pump, current over vctrl
     - Plain and cascoded mirrors drifted 6.5 to 7 percent over the vctrl window.
     - Wide weak-inversion sources and sinks kept saturated by resistors, switches at the low-voltage node, dump cascodes: mismatch at most 3.3 percent.
   * - bias, start-up and standby
     - The start-up released on a stalled core at a few nA, and shorting the NMOS diodes for standby put 1.575 V across lv PMOS devices.
     - Start-up senses a copy of the core current, and the enable switches are in series on the vdd side.
   * - loop bench, calibration
     - Each calibration run restarts the tank, and injection can hold it on either zero crossing, so fb landed half a period off at some codes.
     - One calibration run gives the fb offset, the pulses against the tank and the delay step; the reference is moved by the remainder so the next run starts in the same tank state.
   * - whole loop, run time
     - The whole transistor top cell costs about 20 to 25 ms a time step in ngspice (roughly 330 PSP and 70 VBIC instances), twenty times the plan's 1 ms, so the settling run takes about 100 CPU minutes at tt.
     - The signoff loop bench runs ten reference cycles started in lock, and its settling run uses the fitted phase oscillator and toggle dividers with every other block on transistors (about 1.3 CPU s a simulated ns at tt). The whole transistor settling run is a make target (make loop).
   * - pulse_generator, gamma over temperature
     - The kick is a fixed voltage while the thermal voltage grows with temperature, so gamma spread 0.063 to 0.133.
     - A CTAT resistor takes about 70 percent of the replica feed: 0.071 to 0.107.
   * - vco, tank peak at fast
     - The tank reached 1.985 V at the fast corner.
     - Tail current 4.5 to 4.15 mA: 1.941 V, with the bank rows still met.
   * - vco, start-up of the varactor bias
     - After start-up the varactor's source and drain settle to their rectified level through 41 kOhm with about 25 ns, so a short held-vctrl run read the tank 20 MHz fast and the preset missed.
     - The bias resistors are 10 kOhm (about 6 ns), and the loop testbench holds vctrl through the top cell's vctrl test pin until the loop closes.
   * - behavioural to transistor swaps
     - The envelope detector, threshold and comparator on transistors against the behavioural tank stopped at the first time point (timestep too small in the comparator's input pair). The cause was not found; the same blocks run in the all-transistor loop.
     - Listed as an open point; every other group (bias, pump and pfd, reference path, fb chain, output buffer and quadrature divider) kept the loop started in lock with 32 cycles a reference cycle and the right correction sign.
   * - loop testbench, first time points
     - With a 0.3 V differential kick in the initial condition, some short runs of the whole top cell stopped at about 120 ps with a time step too small in the vco's core npn.
     - A 0.15 V kick and gmin of 1e-11 S; the failing runs then completed.
   * - loop testbench, free-running frequency
     - The envelope detector's followers load the tank, so with the detector off in the band runs the tank read about 50 MHz higher than in the closed loop and the loop slipped.
     - The band runs keep the detector and dividers running as they do in lock.
   * - plan, CPU estimate
     - The whole top cell costs about 20 ms a time step, not the 1 ms of the plan, so the settling run (about 100 CPU minutes at tt) and the injection testbench (about 540 CPU minutes a corner) cannot run in CI.
     - CI runs ten closed cycles started in lock at each corner and takes lock_ns from the settling run of the fitted phase oscillator. The whole transistor settling run and the injection testbench are make targets, and the spur and timing rows stay open.
   * - model, operating point
     - The phase oscillator's departure node has no DC solution, because no frequency balances at DC,
       and ngspice's transient operating point does not set OpenVAF's analysis("static"), so the
       operating point failed on a singular matrix.
     - The oscillator holds the node at zero while the simulation time is zero.
   * - model, settling start
     - The pump's charge run used other divider delays than the fitted chain, so the settling run
       started about 150 ps from its placed fb offset and slipped twice before it settled.
     - A short run with the fitted chain and the pfd held places fb and the pulses, and the
       oscillator's phase and the divider release move together, so the same c2 edge stays first after
       the release. The settling run checks its own start and fails if it is more than 5 ps off.
   * - model, pulse placement
     - The mean of pulse misalignments taken modulo half a tank period read zero for pulses sitting
       on the tank's peaks, half of them just below and half just above the wrap.
     - Misalignments are averaged on the circle.
   * - model, pump static offset
     - With vctrl held by a source the pump's static offset read -23 ps at tt, but the settling run
       drifted on toward about -30 ps, because the ripple of vctrl during the pump's pulses changes the
       up and down currents.
     - The charge run holds the filter's integrating node instead, so vctrl ripples as in lock and the
       proportional path pulls fb to the offset of zero net charge: -32.8 ps at tt (model charge run).
   * - charge_pump, bias after the pfd starts
     - The pump's net current moves by about 2 uA at tt, some 25 ps of offset, over about 150 ns after
       the pfd leaves reset, because the switching disturbs the cascode bias lines, which recover
       through 50 uA into large gates. At slow and fast it is slower: in the model's charge run fb
       still moved 4.3 ps (slow) and 2.0 ps (fast) over the last eight of 56 cycles, toward static
       offsets near +25 ps and -72 ps.
     - Not fixed. The model's charge run reads the offset after 72 reference cycles and stops when fb
       still moves more than 1.5 ps in eight cycles, which leaves lock_ns unmeasured at that corner.
       The settling run and relock see the drift as it is.
   * - vco, frequency under injection
     - At tt the tank runs about 2 MHz slower with the injection enabled than in the held band runs,
       which keep it disabled, so a vctrl preset from those runs leaves the tank off frequency when the
       loop closes.
     - The model's f0 comes from the tank's drift in the calibration run, which has the injection on.
   * - injection testbench, tt (ref_spur, timing_alignment)
     - Not measured, so there is no figure. On transistors at tt the testbench stopped at its check
       that the PLL alone holds fb within 3 ps. The testbench places fb on the reference, but the pfd
       and pump hold it at their static offset, -32.9 ps at tt by the model's charge run, and their
       net current keeps moving for about 150 ns after the pfd starts. These are the likely causes,
       read from the check and the charge run, and no rerun of the testbench has shown them. The whole testbench also plans about
       540 CPU minutes a corner.
     - Open. The testbench must start from fb at the pump's static offset and from the model's
       PLL-held state, as the settling run does, and run its codes in parallel. Both rows stay in
       signoff/pending.
   * - comparator on the loaded tank, first attempt
     - Driven by the real loaded tank at tt, env sits at 0.90 V and the npn input pair's tail at
       0.085 V, so the tail starves at tt as well as at slow. The kit gives each npn13G2 about 10 % of
       area spread, about 3.7 mV of offset sigma for a pair, against a threshold depth of 3 to 5 mV.
     - Tried: an nmos input pair (tail 0.61 V at tt) and a threshold of 4 % of the envelope's swing
       (2.80 mV at tt). In the envelope testbench on the real tank, env dropped 2.85 to 15.2 mV for
       dips of 1.3 to 9.8 % and no dip set the flag, so this attempt was not taken into the design.
       The cause of the missing flag was not found in that run.
   * - vco tail from a flat reference, first attempt
     - With ib_vco made flat (PTAT plus CTAT, 46 to 54 uA over corners and temperature), the core's
       Vbc reached 0.377 V at fast and -40 C, where the tank swings 0.37 V. Cutting the base coupling
       to hold Vbc at 0.29 V left too little loop gain at slow and 125 C, where the oscillator reached
       only 0.062 V in 4 ns and the bank testbench at slow read no frequency (vco and bank testbenches,
       schematic).
     - Not taken into the design. The base bias must depend less on vcc, or ib_vco keep a mild PTAT
       tilt for the tank's loss when hot, before the base coupling can be restored.
   * - comparator on the loaded tank, second attempt
     - The nmos-pair comparator of the first attempt is too slow for dips of a few hundred
       picoseconds: its second-stage pair sits in triode (about 0.1 V across it) behind 6 kohm loads
       on about 150 fF, so only a 30 mV env drop set the flag. Its offset over eight seeded mismatch
       samples is 0.99 mV sigma (2.08 mV worst) against a depth of 2 to 2.8 mV. A faster three-stage
       candidate flagged only the 9.8 % dip on the real tank and had 4.96 mV of offset sigma. env
       also moves 5.37 mV in a quiet slot 3 ns after a 9.8 % dip (envelope and comparator offset
       testbenches, tt).
     - Not taken into the design. A continuous comparator cannot resolve 2 to 3 mV within a few
       hundred picoseconds at that offset, so the next attempt cancels the offset with a comparator
       clocked by the reference.
   * - comparator on the loaded tank, third attempt
     - An auto-zeroed comparator clocked by the reference (a coupling capacitor switched from vth to
       env, then four reset inverter stages of gain 7.6 each at 64 uA, into the kit flip-flop) set
       the flag 1.21 ns after the edge for 3 mV of overdrive and not at all for 1 mV, while a 3 %
       dip at tt leaves only about 1.2 mV above the threshold (scratch decks of the comparator on the
       bias block at tt). Each stage's gain-bandwidth is near the device limit at that current.
     - Not taken into the design. The next design holds env's lowest level during the window, so the
       chain resolves a held value over the rest of the cycle, or an auto-zeroed preamplifier of gain
       20 to 40 feeds a regenerative latch. R18 stays open after three recorded attempts.
   * - loop testbench, operating point with the new vco reference
     - With the vco's reference branch added to the bias block, the operating point of the whole top
       cell under the tank's starting kick failed at band code 18 at tt (gmin and source stepping and
       the transient operating point all stopped in the bias core), while codes 16, 20 and 24 solved.
       A plain operating point without the kick solved, and so did the kicked one with more
       iterations.
     - The loop testbench's decks allow 500 operating point iterations (itl1), which solved code 18.
   * - pfd and pump, switch timing
     - With the reset delay removed and every switch two stages from up or dn, the pfd testbench at tt
       read +26 to +44 ps of static offset, because the two switches of each pair steered at
       different instants and the up and down sides did so in opposite directions. Pass gates led the
       inverter path by 135 ps at slow, the down nand drove a heavier load than the up nand, and the
       kit inverter's rising edge is slow (its pmos is 1.5 times its nmos).
     - Both main switches are driven by inverters with the pmos twice the nmos, the idle switches by
       transmission gates from the same nodes, and the down side carries two extra inverters so both
       sides load their gates alike. tt then reads +3.5 to +5.0 ps (pfd testbench).
   * - pump, cascode sources
     - The first cascodes (80/2 and 80/1 um) put about 10 pF on their source nodes, which collapsed
       each time a switch opened, so the current pulses peaked at 107 to 135 uA instead of 400 uA and
       trailed into later cycles. This gave the corner-dependent offset and the slow creep after the
       pfd leaves reset (scratch pump runs at tt and slow).
     - Short cascodes (20/0.3 um) kept on by a quarter-unit bleed, and a replica servo that trims the
       pmos source gate until the replica's midpoint sits at vctrl. Mismatch is at most 0.6 percent
       over the window at every corner, and slow reads -1.9 to +2.2 ps. Fast still reads +27.6 to
       +30.1 ps, over the 20 ps limit, and stays open.
   * - cml_to_cmos, slow and -40 C
     - With the followers replaced by AC coupling onto replica-biased mirror amplifiers, fb toggles at
       every corner and crossing, but at slow, -40 C and both supplies 5 percent low the cml_divider
       swings only 133 mV, the gates see about 60 mV a side, and the duty is 63.7 percent. 3 kohm bias
       resistors lowered the gate swing further and fb made only two edges (fb chain testbench).
     - 9 kohm bias resistors keep fb toggling. The duty at the cold crossing is open, as the row
       fb_chain_cold_duty, until more gain follows the coupling.
   * - vco, start-up at slow and the fast corners' Vbc
     - A flat ib_vco with the base coupling cut to hold Vbc at fast left too little loop gain at slow
       and 125 C (see the first attempt above). Restored coupling gave Vbc 0.34 to 0.42 V and a tank
       peak up to 2.01 V at the fast corners (vco testbench).
     - ib_vco rises about 20 percent from -40 to 125 C, the base coupling is 6 um, and the tail mirror
       is m=78. Slow settles in 1.9 ns, and fast reads Vbc 0.281 V and a 1.893 V peak (1.932 V at
       125 C with high supplies). The tt amplitude fell from 0.299 to 0.263 V.
   * - cml_to_cmos duty, second attempt
     - A candidate with one mirror amplifier AC-coupled into a self-biased inverter pair (50 kohm
       feedback) held the duty at 49.5 to 51.2 percent at tt, slow, fast and the three crossings, but
       it starts 9 to 10 cycles after the release instead of up to 72, and so passes on the
       cml_divider's own start drift (54 ps in the first 2 ns at slow and -40 C) and its own settling:
       the first fb period read 32.59 to 32.76 tank cycles at five of the six cases, and
       fb_chain_cold failed (fb chain testbench).
     - Not taken into the design. A fix must hold c2 quiet until the divider and the converter have
       settled, or settle the divider faster.
   * - fb chain, I pins loaded at the cold crossing
     - With 50 fF on each I/Q pin and 100 fF on out8p and out8n, as the loop testbench loads them, at
       slow, -40 C and both supplies 5 percent low, fb stopped three periods after its first edge at
       8.0 GHz and made that edge only 102 tank cycles after the release at 8.16 GHz (fb chain
       testbench, sine source), and on the loaded tank at band 8 it stopped four periods after its
       first edge. ip and in also clock the cml_divider, whose clock switches were 4 um
       against the 2 um reference of a tail mirrored at 8 times, so at the clock's gate drive the on
       switch could not carry the tail's current, and the divider swung only 128 mV. cml_to_cmos then had too little input to hold its duty, which drifted anywhere from
       44 to 85 percent with the pin load and frequency until the tspc lost edges.
     - Clock and reset switches of 16 um, 8 times the reference, and the Q dummy in iq_divider to
       match. There the divider swings 275 mV, the duty is 52.4 percent, and fb keeps 32 tank cycles a
       period at both frequencies. The fb chain testbench now loads the pins and counts every period
       for 68 ns at 8.16 and 8.0 GHz.
   * - pulse testbench at tt and 125 C, start of the loaded tank
     - In clean-clone run X of 8b93ed8, with the 16 um cml_divider switches, the tuning runs of codes
       4 and 28 at tt and 125 C stopped right after their first point (25 fs) with a time step too
       small in ref_buffer's npn xq2. Hand reruns of that deck stopped the same way with gear, with
       gmin of 1e-10 to 1e-12, with the kick moved to 50 ps and with a 1 Tohm shunt, while the same
       deck on the earlier cells ran. The operating point of ref_buffer is the same in both. A first
       step of 10 or 15 fs (tstep 1 or 1.5 ps) starts the run, and 20 and 30 fs do not.
     - lastide.spice.run runs a deck that stops before 1 ps once more with every tran's first step
       times 0.4, keeps the first log as stopped_at_start.log and says so at the top of the second.
       The maximum step is unchanged, and decks that start are not touched.
   * - pulse_generator gating and width, first and second attempts
     - Gating the edge with a fourth input of the pulse gate, whose hold node inj_en pulls to vcc
       through a cascoded switch, kept every bias on, and the toggle case moved the tank by 0.125,
       0.339 and 0.198 ps and 0.16 to 0.22 percent at tt, slow and fast. But the hold node sits on the
       drain of an lv cascode whose bulk is at vss, so it sees 1.49 V at tt and 1.57 V at fast with
       injection off, and 1.48 V on enable. Driven through the delay line, gamma read 0.078, 0.048 and
       0.088 with pulses of 19.8, 28.0 and 16.2 ps, because at slow the tail carries less charge per
       pulse and the delay line's edge is 1.75 times slower (pulse, gamma and stress testbenches). The
       present circuit driven through the delay line reads 22.2 ps and gamma 0.079 at tt.
     - Not taken into the design. The hold level must not land on an lv drain (an npn input held at
       vcc with an nmos in series with its emitter), and the kick's height must not depend on device
       speed (a flat-topped gate pulse whose height is set by the bias current through a resistor).
   * - iq_divider, mismatch with I and Q equally loaded
     - With the dummy on Q and the real loads, the worst of 30 samples read 2.505 degrees against the
       2.5 degree limit. Moving one device at a time by one sigma on that sample showed the clock
       switches' threshold and 2 nm length mismatch at minimum length and the hold npn's area spread,
       acting through the Miller capacitance on 430 ohm loads, as the largest terms. Splitting each
       hold npn in two made it worse, because every npn13G2 instance draws its own area spread.
     - Clock switches at 0.2 um, latches at 1 mA on 300 ohm loads and larger gate coupling. The worst
       sample reads 2.116 degrees (quadrature testbench, tt), at 0.5 mA more supply current.
   * - quadrature testbench, operating point of some mismatch samples
     - With the bias block driving the divider, four of 30 samples failed the operating point in the
       bias core's npn, and one still did with a nodeset, because the direct Newton solve went to NaN
       before gmin stepping began.
     - The testbench skips the direct solve (noopiter) and starts from gmin stepping, with a nodeset
       of the bias core. Every sample converges in the testbench.
   * - loop testbench, oscillator count per reference cycle
     - At slow, in the clean-clone run of the configuration before this fix, the ten transistor
       cycles read 31 oscillator cycles in one reference cycle while every fb cycle held 32 and the
       offset moved smoothly from -51.6 to -9.2 ps, so lock_count failed. The count was the number of
       rising edges inside each reference cycle, and an oscillator edge 4 ps from the reference edge
       crossed it as the loop pulled the phase.
     - The count is now the oscillator's phase advance over the reference cycle, interpolated
       between its edges and rounded. On that run's saved waveform the advances are 31.93 to 31.99
       cycles, so every count reads 32, and a removed oscillator edge still reads 31 (lock tests).
   * - quadrature testbench, operating point under the full corner libraries
     - In the clean-clone run of the configuration, which loads the kit's corner libraries in full,
       sample 28 of 30 failed its operating point in the bias core's npn although every sample had
       solved through the quicker single-bench command, so quadrature_error and duty_cycle had no
       figure for it.
     - The testbench adds gmin 1e-11, as the loop decks do. With it all 30 samples of that run's
       decks solve and simulate (run by hand from its saved decks): worst error 1.50 degrees at sample
       18, duty 49.17 to 51.10 percent, and the 29 other samples read as in the failed run.
   * - loop filter and pump on the loaded vctrl node
     - The varactor feed (0.8 to 1.0 pF behind about 1 kohm) and the pump's output add about 1.2 pF
       to C2, so C1 over C2 was about 9, and the pump's net charge through the real pfd reads 418 to
       497 uA rather than 400 uA. With Kvco 450 MHz/V the linear loop on the measured node read 5.6 to
       6.6 MHz and 29.6 to 45.1 degrees (model bench by hand, given Kvco).
     - C1 79.4 pF (twelve plates), R 3.2 kohm and a pump of 10 units. The same hand runs read 1.92 to
       4.77 MHz and at least 58.8 degrees over Kvco 200 to 450 MHz/V at tt, slow and fast.
   * - charge pump of 13 units
     - A first re-size to 13 units read a net charge per picosecond of skew through the real pfd of
       1.7 times the static current (also with a 4 ps step), so the loop gain was far above the design.
       The cause was not found.
     - The pump stays at 10 units, where the same reading is 1.25 times the static current, and the
       model bench takes the gain through the real pfd, not the static current.
   * - logic, lock judged on windows from before injection
     - The lock detector counted through acquire and the timing search, so lock was set one logic
       cycle after the search ended (logic bench, cold start cases).
     - The detector is held in restart outside the locking and locked states.
   * - logic bench plant, phase wander
     - The plant's reference and fb bridges read crossings up to a ramp late, and a thresholded pump
       made the held phase wander by up to 7 ps, which moved the searched window centre.
     - The plant's pump current is linear in up and dn, and the centre and half-period checks allow
       one code plus the wander measured during the search, which each case prints. Edges of 1 ps
       stalled the co-simulated runs and were not kept.
   * - bank testbench, estimated loads
     - With an ideal 50 uA bias and 80 fF of estimated load a side the bank read met, but on the real
       loads code 31 at fast ran at 7.833 GHz at vctrl 0.3 V and 7.892 GHz at vdd/2, so band_low_mid
       failed (bank testbench on the loaded tank).
     - The bank testbench runs on the loaded tank, and the vco's fixed tank capacitor grew from 16 to
       16.4 um sides, which lowers code 31 at fast to 7.751 and 7.807 GHz.
   * - settling top at slow after the loop re-size
     - The model's phase run at slow (loop testbench, commit 7bc7758) stopped at 31.6 ns with a VBIC
       time-step failure in the bias core's npn, so the pump's static offset, the settling run,
       lock_ns and step_error_pct are not measured at slow. The same deck had run before the re-size
       with the 50 ps step limit and gmin of 1e-11.
     - The oscillator's step bound rejected about one time point in four and restarted the step from
       a fraction of a picosecond (see the next entry). With the bound mended, the slow phase deck runs
       to its end under trap. A model run that still stops on a time-step failure is run again with
       gear, and the testbench says so. With gear in every model run, the loop testbench measured
       lock_ns at slow for the first time (346.3 ns, hand run at 8aa41b1).
   * - oscillator step bound
     - The settling top took 81 time points a simulated ns, a quarter of them rejected. ngspice
       applies $bound_step from the new time point and rejects that point when the bound falls under
       0.9 of the step just taken, so a 50 ps step that ended just short of a half-cycle crossing of
       c2 was rejected, and the step then climbed back from 0.1 to 0.3 ps. This came about every
       500 ps.
     - The bound targets only the rising crossings of the divided phase, the edge that clocks the
       first toggle, and cuts the way there into equal steps no longer than the run's step limit. The
       same 100 ns window at tt takes 66.5 points a ns and 1.31 to 1.37 CPU s a ns, against 80.8 and
       1.57 before. The fb edges of the 44 ns phase run at tt moved by at most 0.125 ps.
   * - model agreement after the common start
     - At fast the settling run started at the pump's static offset (-21.5 ps) and the ten transistor
       cycles about 5 ps after the reference, so the two loops met the step at different points
       (27.7 percent at fast, 18.4 at tt, loop testbench at 7bc7758).
     - The transistor cycles now start at the pump's static offset, with the delay code moved to keep
       the pulses on the zero crossings. At fast the two runs now agree within 4.6 percent, and slow
       reads 19.0 percent, but tt stays at 25.3 percent (clean-clone CI at ba9b0f0). At tt the
       settling run recovers 28.5 ps of the step in the ten checked cycles and the transistor run
       16.0 ps, at fast 23.7 and 25.1 ps. Hand runs with gear in every model run (8aa41b1) read 28.7,
       23.9 and 3.7 percent. The cause at tt is not found. Not mended.
   * - bank testbench under the planted bank fault
     - With bit 4's plate copied from bit 3 the bank tunes 8.17 to 9.37 GHz at fast, so no code
       reaches 7.84 to 8.16 GHz, and the testbench stopped with an error in place of a figure. A
       stopped testbench gives no value, so the fault was not counted as caught at fast (clean-clone
       CI at a7c7d55).
     - An end of the range that no band reaches counts as a gap, its distance to the nearest band
       over the median code step at vdd/2 read as a negative overlap. By hand at fast the faulted
       bank reads -6.86 codes (bank testbench at 8aa41b1 with the patch applied). The bank
       testbench now runs only the end codes and the codes near the range, so the gap is taken over
       their mean code step, and the fault is caught by the cap_bank testbench's smallest step.
   * - tuning points solved from a shared operating point
     - Every tuning point of the loaded tank at fast fell back to source stepping in its operating
       point (about 15 CPU s of a 30 s point). Starting each solve from one solved point's node
       voltages cut that to under a second at fast, but at tt and slow the direct solve from those
       voltages failed and gmin stepping from them took longer than from zero: the bank testbench at
       tt took 3333 CPU s against 957 before (clean-clone CI at ba9b0f0).
     - The shared start is used only where the corner's first solve needs source stepping (fast), and
       tt and slow keep gmin stepping from zero. One point of code 20 reads the same frequency both
       ways at tt and at fast (7.809544 and 8.217464 GHz).
   * - cap_bank, steps over corners
     - The new cap_bank testbench read the largest code step at 1.330 LSB at tt and 1.481 at slow
       against 1.25 (step 15 to 16). Bits 0 and 1, a series MIM into a shunt MIM, had 40 and 30 um
       switches whose on resistance no longer shorted the shunt MIM at 8 GHz once it rose at slow,
       so the two bits lost 4 to 8 percent of their weight against bits 2 to 4 at slow and gained
       3 to 5 percent at fast, and bit 4 read 0.28 LSB heavy at slow.
     - Switches of 160 and 80 um, so the junction takes the same share of the off node as in bits 2
       to 4, shunt MIMs of 10.1 and 4.95 um to hold the weights, and bits 2 to 4 re-trimmed to 7.95,
       11.2 and 15.8 um. Every step reads 0.94 to 1.04 LSB at tt, slow and fast (cap_bank testbench,
       schematic, hand runs).
   * - tuning points, run length at slow
     - A tuning point of the loaded tank reads its frequency over 1 ns after 0.6 ns of settling. At
       slow it reads 0.17 to 0.26 MHz above a 2 ns run (code 15, vctrl 0.47 to 0.67 V), because the
       varactor's mean charge still settles through its feed, while tt reads within 0.11 MHz. Runs
       of 1.2 ns or less read 0.3 to 1.2 MHz off at slow.
     - Not mended. The 1.6 ns run is kept, and the 0.2 MHz to which the loop's preset solves vctrl
       is not met at slow by that margin.
   * - noise budget, summary reader
     - The reader of ngspice's noise summary searched the device names once for each line, which
       cost about 30 CPU s a corner in Python.
     - It reads the summary in one pass, with identical results.
   * - loop testbench, lock time against the settling run's stop
     - lock_ns is judged within 2 ps of the median of the record's last eight cycles, while the
       settling run's offset still falls by about 1 ps between 400 and 900 ns after the step. The same
       tt record reads 434.3, 418.3, 402.3 and 378.3 ns when cut at 900, 800, 700 and 680 ns (hand runs
       E and F of the loop testbench, settling top).
     - Not mended. The settling run stops at 700 ns, with a rerun to 900 ns where it shows no lock,
       and lock_ns is given with that stop. Judging lock against the pump's static offset or settling
       the pump before the step would remove the dependence.
   * - loop testbench, model figures against time points
     - Each pulse centre is read from a parabola through the three samples nearest the peak of injp,
       a pulse about 26 ps wide whose time points lie 6 to 7 ps apart there. Netlist changes that leave
       the settling top electrically the same (the filter's twelve C1 plates as one instance with m=12,
       one logic clock stage left out) moved the pump's static offset by about 0.2 ps and
       step_error_pct by up to 2.9 points at tt.
     - Not mended, and those changes were not kept. Timing each pulse by the injection current's
       centroid (design review R36) removes the dependence.
   * - loop testbench, calibration against the divider release
     - Under injection the whole top cell's tank still runs 0.83 MHz above N times the reference 4 ns
       after its start, 0.20 MHz at 34 ns and 0.07 MHz at 46 ns, and the threshold is still rising, so
       a calibration run with the dividers released at 24 ns in place of 40 ns read gamma 0.377 in
       place of 0.154 at tt. The fit reads the tank's drift as pull.
     - The release stayed at 40 ns until the drift was traced to the varactor gate (the entry on the
       vco's varactor gate below). With the gate held while the tank starts, the dividers are released
       at 20 ns in both whole-top-cell runs (hand runs C and D of the loop testbench at tt).
   * - logic testbench, cost of the wake case
     - The plant's B sources for the tuning and the pulse position read seven to nine nodes each, and
       ngspice builds a derivative for each input, so the wake case ran at 8.5 Newton iterations a time
       point against 3.3 in the other cases and cost 245 CPU s alone.
     - The linear sums are G sources into 1 ohm, so each B source reads one node. The wake case then
       runs at 3.8 iterations a point. A 150 ps step bound on the plant's oscillator stalled the wake
       case at 26.68 us, so the bound is 100 ps.
   * - pfd testbench, settling and slow offset
     - With a 20 ps step limit the time points around the clock edges fell differently in some cycles,
       so fb moved by about 0.6 ps at cycles 10, 25, 55 and 61 at every corner and the charge jumped,
       which read as a step in the pump's settling. The testbench also turned charge into time with
       the pump's static current while fb sat 35 ps late at slow, but the charge gain a ps of skew is
       22 to 35 percent higher, so the slow offsets read about 9 ps high (-1.22 in place of -10.54 ps
       at vdd/2).
     - A 5 ps step limit (a 2 ps run agrees within 0.03 ps), the gain measured between two fb
       positions, and the offset read only after ten cycles under 0.1 ps a cycle (hand runs at
       1fbd7c9). The pump's replica servo still moves the offset by 0.5 ps at tt and 1.3 ps at slow
       after that, which the testbench prints as drift_after_settle.
   * - vco, varactor gate after the tank starts
     - The varactor gate vg is fed through a few hundred kOhm of rhigh onto about a picofarad. As the
       swing builds up, the varactors' mean charge pulls vg about 7 mV low within 2 ns, and the feed
       then restores it over microseconds. A 200 ns run of the loaded tank at code 15 (tt, vctrl held
       at 0.614 V) read the tank +0.47 MHz off 8 GHz at 2 ns, -0.32 MHz at 40 ns and -1.60 MHz at
       190 ns, still falling. Every tuning point (1.6 ns) and both whole-top-cell runs of the loop
       testbench saw a tank that was still drifting, and the calibration fit read the drift as pull.
     - The testbenches hold vg at its operating point through 100 Ohm for the first 5 ns, with the
       operating point kept on a memory node (benches/tank.inc and the loop testbench's top cell
       deck). The same 45 ns run then reads -2.03 MHz at 2 ns and -2.20 to -2.23 MHz from 6 ns on.
       The tuning points now read about 2.2 MHz lower at tt, and still about 0.9 MHz above the tank at
       6 ns, because the swing settles over about 6 ns. In the product the loop tracks the drift.
   * - settling top, divider timing
     - The tspc toggles rise about 45 ps sooner than they fall, and the fit gave each toggle the mean
       of both, while the model's last toggle adds its bridge and kit inverter. The model's fb rising
       edge then fell 15.7 ps off the transistors' against the tank at tt (42.6 against 26.9 ps after
       a rising crossing, hand run A of the loop testbench), so one start could not put both runs' fb and
       pulses in the same place.
     - The model's phase run measures its own fb rising edge against the tank, and its last toggle's
       delay takes up the difference from the calibration run's.
   * - loop testbench, gamma from one code change
     - The calibration moved the delay code once, from 32 to 40, so its pulses fell in two clusters of
       misalignment, one before the change and one after it, and three sine-law parameters were fitted
       to two places on the curve. With the varactor gate held the fit read gamma 0.026 at tt (hand
       run B), and the tank before the change sat near the sine law's unstable point, a quarter of a
       tank cycle (31 ps) from the stable one.
     - The code climbs 3 codes a reference cycle for eight cycles, so the fit takes eight offsets over
       more than half a tank cycle. Hand run D read gamma 0.091 and the quiet point -2.32 ps at tt,
       against 0.160 and -2.56 ps from the model testbench's gamma run on a tank held 25 MHz off.
   * - loop testbench, starts measured against the plan
     - Measured over the held cycles before closure, the transistor tank sits +0.99, -2.68 and +2.84 ps
       off the planned misalignment at tt, slow and fast (hand run D), because with gamma 0.06 to 0.12
       a free-running error of 0.1 to 0.3 MHz moves the lock point by 1 ps, and the fit reads the
       frequency under injection no closer than that. The model sits -1.45, -0.49 and -1.47 ps off its
       own placement, because it applies the sine law weighted over the whole current pulse, about a
       fifth of a tank cycle wide, while gamma and the quiet point are fitted at the pulse's centroid.
     - The model's part is mended (settling top, injection pull over the pulse, below). The
       transistors' part is not. Both starts and start_gap_ps are printed, and signoff/pending carries
       the gaps (review_r45). Run K prints the tanks' frequency over the held cycles, the transistors'
       +0.84, +1.41 and -0.41 MHz off N times the reference and the model's within 0.13 MHz. At slow
       the tank's phase advance a reference cycle, less the fitted tuning's integral over vctrl, was
       read cycle by cycle in both whole-top-cell runs of hand run D. Over the same 21 to 33 ns and
       within 3 mV of vctrl, the closed run's tank ran 1.15 MHz faster than the calibration's beyond
       what the fitted sine law gives for their pulse offsets (-0.055 and -0.15 cycle). The closed
       run's own cycles fit gamma 0.076 and the quiet point -0.018 cycle with the tank 0.66 MHz above
       the fitted tuning, against 0.061 and -0.026 from the calibration's staircase. So the drift is
       not in time, and its cause, between the two runs' delay codes (32 and 38), pulse offsets,
       reference shift and release, is not found. A second closed run from a corrected vctrl would
       cost about 6 CPU min a corner.
   * - logic testbench, checkout path
     - ngspice lowercases the d_cosim model's sim_args, quotes and all, so with the checkout at a path
       holding an upper case letter the cosim's wrapper was named by a path that does not exist. Icarus
       printed "Unable to open input file", and some cases then hung with both of ngspice's threads
       waiting on each other, so the testbench ran past its 45 minutes (clean clones I and J at f87f917,
       cloned to /work/ciI and /work/ciJ).
     - The deck names the wrapper by its path from the case folder (../cosim_top.vvp), and a case whose
       log holds Icarus's message fails. Two cases ran in a clone at an upper case path after the change.
   * - settling top, injection pull over the pulse
     - The model pulls its phase by the sine law at each instant of its injection current, while
       gamma and the quiet point are fitted at the current's centroid. The current spreads over the
       tank phase. The mean of exp(4 pi i u) over it, u the phase from the centroid, is 0.46, 0.26 and
       0.67 at tt, slow and fast (hand run N), so one pulse pulled by gamma times that, about a
       moved quiet point. At slow the step put the pulses 0.11 cycle off the quiet point, where the
       model pulled 0.0012 cycle a pulse against the fitted law's 0.0047 (hand run D).
     - The pump's phase run measures the spread on the model's own current (model.fit.spread), and
       the model card carries gamma over its magnitude and the quiet point moved by its angle, so
       that one pulse pulls by the fitted law. A unit case pulls a skewed pulse at five offsets.
   * - loop testbench, closure one reference edge apart
     - The transistor run closed the loop 8 ns after its divider release and the settling run 16 ns
       after its own, so the model held one reference cycle more before the step. refc's edges
       alternated by 1.3 ps (next entry) in opposite phase in the two runs, and at slow the first
       cycles after the step differed by 3.6 ps, 2.7 ps of it from the alternation (hand run D).
     - Both runs close before the ninth reference edge from the start (model.loop.shared_close), so
       they hold the same cycles before the step. A unit test covers the reference shift and the
       release range.
   * - top cell, logic clock on refc
     - The logic clock's first tspc divider was clocked from refc, the pfd's reference input. Its
       clock pin's load changes with the divider's state, so refc's edges alternated by 1.0 ps at tt
       (a 150 ns settling run by hand, 0.1 ps with the dividers left out) and 1.3 ps at slow (hand
       run D). The pfd saw the reference move at half its frequency.
     - A kit buffer (sg13g2_buf_1) drives the logic clock's dividers from refc, in the top cell and
       the settling top.
   * - tank runs, trapezoidal step
     - With a 2.5 ps step limit, trapezoidal integration reads the tank's frequency low by about
       (omega h)^2 / 12. The tuning point of code 15 at 0.6174 V and tt reads 8.00000, 8.00766 and
       8.00959 GHz at 2.5, 1.25 and 0.625 ps, about 10.3 MHz below the h^2 extrapolation of
       8.0102 GHz (hand runs).
     - Not mended. Every tuning point, fit and transistor run of the tank takes the same step, so the
       loop's figures move together. band_low and band_high read about 10 MHz low, inside their
       margins (7.707 against 7.84 GHz and 8.459 against 8.16 GHz in run K). Halving the step would
       double the cost of every tank run, and a longer step, which would save CPU, is ruled out.
   * - model testbench, gamma on one side of the harmonic
     - The gamma run held the tank 25 MHz above the reference's harmonic and read gamma 0.160, 0.104
       and 0.157 at tt, slow and fast (run K), against 0.091, 0.061 and 0.116 from the loop
       testbench's staircase near lock. On one side gamma moves with the detune, nearly in
       proportion. At tt single runs read 0.044, 0.128 and 0.160 held 25 MHz below, 12.5 MHz above
       and 25 MHz above (hand runs of model/gamma.py).
     - Two runs, held 30 MHz above and 30 MHz below, share one sine-law fit with a drift each. Hand
       runs of the model testbench read 0.121, 0.063 and 0.115 at tt, slow and fast. The runs cost
       about the same as the one before (26 ns each against 34 ns).
   * - pump testbench, held states
     - With up or dn held alone the pump's idle node runs to a rail (the idle branch sinks 500 uA
       against a 12 uA follower), and the replica servo then rings with a period of about 120 ns at
       tt and 200 ns at slow. It settles to 0.05 percent only after 300 to 500 ns. In lock both
       switches idle between short pulses, so the loop never sees this state.
     - Each held state lasts 800 ns and the current is read over its last 50 ns. The row
       pump_settling fails where the current still moves by more than 0.1 percent over the last
       100 ns.
   * - pump testbench, trapezoidal ringing on the held vctrl
     - With vctrl held by a source, trap made the source's current alternate by about 14 percent from
       one time point to the next (436.8 and 574.1 uA around 505.5 uA at tt), so a first reading of
       single samples gave 437 uA against the 505 uA operating point.
     - The pump testbench runs with gear and reads time averages.
   * - pulse_generator gating, third attempt, first cut
     - A fourth gate input held at vcc by a sink mirrored from ibias, with the tail's base coupled
       through a 3 ns high-pass, moved the tank by 0.51 ps and 0.55 percent at tt on a toggle. The
       gate's reference input leaks a different share of the tail in the two states, so kick moved
       5.6 mV, and the 3 ns coupling turned that into a step of tail current. The sink's mirror drain
       also coupled its step into ibias.
     - The sink is set by a resistor from a tap of the vref divider and draws nothing from ibias, and
       the tail's base coupling is cut to 0.6 ns. The toggle then read 0.10 ps and 0.025 percent at tt.
   * - pulse_generator gating at slow
     - The same circuit at slow moved the tank by 0.31 ps, because at 125 C the reference input's leak
       step grows to 16 mV.
     - vref is lowered from vcc - 0.17 V to vcc - 0.22 V. The toggle reads 0.155 ps and 0.006 percent
       at slow (pulse testbench).
   * - comparator, AC-coupled amplifier, reset switches
     - With 0.5 um reset switches the amplifier took about 2 ns to settle in reset, against the 1 ns
       that clear is high (tt, loaded tank).
     - Switches of 2 um in the amplifier stages and 1 um in the decision stage.
   * - comparator, first stage biased by its feedback resistor alone
     - With only a 1 MOhm feedback resistor (20 ns) and no reset, env's rise of 0.1 V as the tank
       starts left the first stage's output at 0.06 to 0.15 V for tens of nanoseconds, so the early
       tests saw almost no gain.
     - clear resets the first stage too.
   * - comparator, release of the stages
     - Released within 0.3 ns of each other, the first stage's switch charge settled over about 1 ns
       and moved amp by 20 to 60 mV during the test.
     - The stages are released one after another through kit delay cells (about 0.55 ns a stage at
       tt). About 5 mV/ns of drift remains 1.9 ns after the release.
   * - comparator, smaller coupling and feedback capacitors
     - Halving them to speed up the slow corner dropped the gain to about 3 at tt and 4 at slow,
       because the inverters' own input capacitance then dominates.
     - Not taken.
   * - envelope chain at slow and fast, first cut
     - At slow the chain's latency from the dip to the flag is about 0.9 ns and its release chain ends
       about 1.1 ns after clear falls, so no dip up to 5.4 mV at env set the flag by a read 1.45 ns
       after the edge. At fast the decision stage's gain is low, the threshold step lifts its input
       only to about 0.55 V, and every test flags, the aligned 0.83 percent dip too. At tt the window
       spans about 4.9 codes but the depth sits about 0.6 mV above the aligned dip plus the extra dip
       two codes off (hand decks on the loaded tank at band 16).
     - Open (``review_r18``, ``review_r37``).
   * - envelope testbench, in-lock tank not held
     - After the varactor gate's hold ended, the tank ran 1.874 MHz below 32 times the reference, so
       the in-lock tests drifted by -1.2 ps every 8 ns near the edge of the lock range.
     - vctrl is corrected on the probe run's own frequency, up to three runs, to within 0.2 MHz
       (+0.034 MHz after one correction at tt).
   * - envelope testbench, flag read after the next clear
     - The clear's reset step on amp (about 50 mV) set the flag before the release chain reset it,
       and a read just before the clear caught a late decision mid-edge.
     - The flag counts as set if it rose at any time before the next clear.
   * - envelope testbench, replay of the recorded tank
     - PWL sources made the replay cost more than the tank itself (71 against 55 to 61 CPU s for
       18.5 ns), because every point is a breakpoint, and an XSPICE filesource cost 16.6 CPU s. The
       replay through 125 Ohm a side reproduces env within 0.35 to 1 mV, but amp falls about 15 mV
       less in a test, and the replayed ladder read quiet a test that the real run flagged. The cause
       is not found.
     - The replay is read through a filesource and checked against the recorded run before the ladder.
       A later replay of one probe run matched env within 0.1 mV and amp within 0.5 mV after the first
       clear, so the first comparison, which mixed schedules from different runs, leaves its own cause
       unknown. No depth, offset sigma or mismatch window has come from a replay yet, because the cold
       read finds no window to replay.
   * - envelope testbench, early tests
     - The first codes tested in the cold read (at tt) flagged with 11.9 to 21 mV of dip at amp,
       while later tests stayed quiet at 18.8 mV, so no trip level bracketed the tests and the run
       stopped before its margin. The chain's level is likely still settling after the start, which
       is not confirmed.
     - Open.
   * - pulse_generator, second pulse on the reference's falling edge
     - Every reference cycle also made a pulse about 2 ns after the main one, 14 to 26 fC against 27
       to 105 fC, and at -40 C the two were close in size, so the sine-law fit of gamma saw both. When
       the reference falls, the delayed copy dp drops at about 15 V/ns while inn is still rising, the
       gate's shared emitter node cannot follow on its 1 mA tail, and for about 10 ps the yb side
       carried 0.56 of its 1.03 mA, so yb rose 0.12 V and the kick fired. Slow RC copies of dp on a new
       gate input left 4.5 to 8 percent of the charge at slow and -40 C or loaded dp, and lowering dp's
       high level by 60 mV stretched the pulse to 36 ps at slow.
     - A gate input beside xqg2 whose base follows inp through 5 kOhm and a MIM (about 0.4 ns) holds the
       tail through the falling edge, and dp's loads hang about 35 mV under vcc so it stays on top. The
       falling edge now injects at most 1.0 percent of the rising edge's charge at tt, slow, fast and
       tt at -40 and 125 C (pulse testbench runs).
   * - pulse_generator width and gamma over corners and temperature, third attempt
     - With the gating and the single pulse in place, gamma reads 0.1185, 0.071 and 0.095 at tt, slow
       and fast and 0.198 at tt -40 C, and the width 21.4, 30.2 and 15.7 ps at tt, slow and fast,
       17.6 ps at -40 C and 25.4 ps at 125 C (pulse testbench runs). The width
       follows the delay line's edge (28, 36 and 51 ps at fast, tt and slow), and gamma falls with
       temperature because the kick over Vt shrinks as it warms. At tt 125 C the two gamma runs
       disagree (0.116 and 0.0375 with different quiet points) and the shared fit reads 0.037, so that
       figure is not trusted. A temperature-flat ib_pulse was not tried, because the kick over Vt would
       then grow at cold, where gamma is already high.
     - Open after three recorded attempts (``gamma_corners``, ``review_r19``). A flat-topped gate pulse
       whose height a bias current sets through a resistor, and a kick that tracks temperature, are
       the next candidates.
   * - envelope chain with the single-pulse generator
     - With the pulse generator of 50a7df0 the aligned dip grew to 2.74 mV at env at tt (1.05 percent
       of the swing) and about 3.7 mV at slow, and every test flags at tt, slow and fast in hand decks.
       Three causes were found. Stages 1 and 2 settle with a time constant of about 0.5 ns after their
       release at tt (feedback factor about 0.14, gm about 1.5 mS, about 100 fF on amp) and longer at
       slow, and the decision stage is released only about 0.5 ns after stage 2, so amp still drifts
       4 to 8 mV during the test. inj_en rising between the releases puts its step into that drift.
       The flag flip-flop sets only on a rising edge of trig, so a trip made while the flag is still
       held in reset is lost (dips of 5.4 to 5.6 mV at slow went unflagged that way). A 50 percent
       larger threshold step, no first-stage feedback resistor, an extra stage and narrower stage-2
       reset switches each left every test flagged (hand decks and replays).
     - Open (``review_r18``). A flag latch that sets on trig's level, stages released only after
       inj_en has risen with about 1.5 ns before the decision stage or a larger feedback factor, and
       a depth derived again from the single-pulse generator's dips are the next steps.
   * - envelope testbench, test timing
     - inj_en rose after the comparator's release, so amp fell 8 to 17 mV before the pulse in the cold
       tests, and the first cold tests flagged. The logic drops clear and raises inj_en on the same
       logic clock edge, one reference period before the gated edge.
     - The testbench now does the same (both 3.0 ns before the edge, clear raised 4.4 ns before it),
       and the fall before the pulse is 1 to 1.6 mV at tt. The cold read still flags every code at tt
       and slow, the chain answering one dip with a gain of about 7.2 cold and 5.2 in lock at tt
       (envelope testbench hand runs at 50a7df0's circuits).
   * - charge_pump, enabled with the pfd release
     - The sequencer raises pump_en in the logic cycle in which it releases the pfd. With pump_en low
       the reference was shorted and xsoff held gp at vdd, so after pump_en the down sinks followed
       gn within 45 ns while the replica servo's 3 uA tails slewed gp through the 2 pF Miller
       capacitor for 468 ns (tt, pump enable testbench), and every reset overlap sank the whole down
       current: -31.3 pC in the first microsecond. The loop testbench enabled the pump from the start
       of every run and never saw it. Its lock run in the sequencer's order on that pump (hand runs
       at tt, slow and fast) found no lock within 900 ns, with tank cycles slipped at each corner.
     - First attempt: gp tied to the plain mirror gate gpb and both switch pairs held on their idle
       side until a copy pair found the sources at 0.9 of the sinks. Ready came 150 to 205 ns after
       pump_en; rep railed during the tie, so the Miller capacitor took about 200 ns to recover and
       the sources overshot 12 percent after the release, and the keepers sank from vctrl while the
       sources lagged (hand decks: -323 to +270 fC against the run enabled from the start). Second:
       rep held at mid supply by the preset divider during the tie, a helper sink on the tied gates
       until the sources reach 0.6 of the sinks, and the keepers off until ready. The sources came on
       124 to 166 ns after pump_en and lock in the sequencer's order read 402.3 ns at tt and 406.3 ns
       at slow, but at slow the enable charge read +136 fC, because the servo rang after a release
       at 0.9 of the sinks, and at fast the whole top cell's operating point failed in source
       stepping, because the comparator's loop through the tie had no solution path; a timer of about
       270 ns now also sets ready, so with en held the ties are open. Third, kept: the ties open about
       40 ns after ready, once the tie has brought the sources to its own level. The pump enable
       testbench reads turn-on 130.0, 166.5 and 106.4 ns and -51.4, -96.0 and -9.9 fC at tt, slow and
       fast, and the lock run 358.3, 438.3 and 458.2 ns (hand runs through signoff sim,
       schematic). A first form of the testbench that searched fb onto the pump's static offset was
       dropped, because at slow the net current is not monotonic in the offset between 0 and 25 ps.
