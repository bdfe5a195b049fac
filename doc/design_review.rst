Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by reading, arithmetic and small
cycle-by-cycle phase models, and reported only faults that they could show with a failing case. A second
reading of the plan added R11 to R15. Later readings of the first transistor loop, of the changed plan and
of the whole transistor settling run added R16 to R34, and readings of the fitted model, the
repaired blocks and the changed plan added R35 to R46, a reading of the self-calibration plan
added R47 to R52, a reading of the divider chain with loaded outputs added R53, and a reading of the pump's enable added R54. Every fix below is part of the plan that the
circuits follow. Where the test or run that covers a finding is not built yet, the finding stands in
signoff/pending under the key given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With Icp 100 uA, R 5 kOhm, C1 40 pF, C2 2.4 pF, N 32 and Kvco 226 MHz/V the loop crosses over at
       0.76 MHz with 41 degrees (0.56 to 1.05 MHz and 32 to 50 degrees over spread), because Kvco had been
       taken in rad/s/V twice.
     - blocks loop_bandwidth and phase_margin
     - Icp 400 uA, R 7.5 kOhm, C1 26.5 pF, C2 1.7 pF, and Icp times R held within 15 percent by the bias.
       Recomputed: 2.15 to 4.69 MHz and at least 59 degrees.
     - model bench rows loop_bandwidth and phase_margin (not built: ``lastide:spec:loop_bandwidth``);
       the pump testbench prints Icp times R at each corner.
   * - R2
     - With vctrl held and no PLL the tank follows the pulse at every delay code, so the spur only shows
       the free-running error and the quiet window is every code or none.
     - blocks ref_spur and timing_alignment
     - The injection testbench closes the oscillator through the transistor fb chain, pfd, pump and
       filter, starts in lock, and sweeps the calibrated code by three codes each way. A minimum at either
       end fails.
     - injection testbench (``lastide:spec:ref_spur``, ``lastide:spec:timing_alignment`` until met)
   * - R3
     - With injection on continuously the integrator needs 0.4 to 0.8 us to pull the tank back, while a
       code lasts 0.19 us, so the quiet window lands 10 to 30 ps late or is not found.
     - blocks timing_alignment and ref_spur
     - Gated test of each code from the phase that the PLL alone holds, coarse then fine, 8 us in all.
     - injection testbench; logic bench search cases (not built: ``logic``)
   * - R4
     - Two 64-cycle windows alone take 2.01 to 2.09 us, the pfd held UP through standby and dumped
       0.12 V into vctrl on wake, and the preset path took 3.6 us.
     - blocks relock
     - pfd reset held from standby entry to the first fb edge, oscillator injection-locked before the
       dividers are released at a reference edge, two 16-cycle windows after wake, injection off on the
       preset path, standby limit from the droop at 125 C.
     - model relock row and logic bench wake case (not built: ``lastide:spec:relock``, ``logic``)
   * - R5
     - An 8-bit counter over 256 reference cycles reads a dead oscillator and a divider stuck at twice the
       rate as exactly right, and coincident fb and ref/4 edges make windows read 255 to 257.
     - risks logic_bench, false loss of lock
     - 12-bit Gray counter sampled on the falling reference edge, activity check of 3 to 5 counts a
       logic cycle, loss of lock at an error of 2 or a summed error of 3 over four windows.
     - logic bench cases (not built: ``logic``)
   * - R6
     - Calibrated at 1.26 V and -40 C and then run at 1.14 V and 125 C, the fb path moves about 14 ps and
       pump mismatch adds up to 12 ps, giving -34 dBc unnoticed.
     - risks ref_spur in use
     - Detector on in lock, a gated test of the present code every 1024 logic cycles, re-centring over
       four codes each way when it flags.
     - model drift case and logic bench drift case (not built: ``model``, ``logic``)
   * - R7
     - A 2:1 divider of vcc moves the threshold by +32 mV at slow and -42 mV at fast while the envelope
       moves the other way, so every code flags at slow and none at fast.
     - blocks ref_spur and timing_alignment at slow and fast
     - vth from the averaged envelope through an rhigh and rsil divider about 4 percent deep, with its
       temperature slope chosen from the dip's drift.
     - injection testbench prints the aligned dip, the largest dip and the threshold depth; the
       envelope block testbench prints the depth at every corner and temperature.
   * - R8
     - At slow a 40 ps pulse with gamma 0.2 leaves a 13 percent dip when aligned, AM sidebands near
       -39 dBc, and -36 dBc with a 3 ps error.
     - risks ref_spur at slow and fast
     - Pulse 15 to 25 ps, gamma 0.08 to 0.12 held by the bias, AM in the spur budget, spur read from the
       tank spectrum with AM and PM together, gamma printed.
     - injection testbench (ref_spur at every corner); gamma block testbench
   * - R9
     - A 64-code search and sweep on transistors is about 160 CPU minutes a run, and the loop bench also
       repeated the model's cold start.
     - blocks CI
     - Injection runs start in lock and test codes with short runs, the loop bench sets its codes from
       block measurements, full sweeps are make targets.
     - CI run time, recorded in the README at each landing. The whole top cell measured about 20 ms a
       time step, twenty times the estimate, so the loop bench's settling run uses the fitted phase
       oscillator (R26), and the injection testbench stays outside CI until the model holds its PLL
       (``lastide:spec:ref_spur``).
   * - R10
     - A 64-cycle window gives 1.15 counts a band step against one count of error, so the band search
       can keep a code a full step off.
     - risks lock at slow and relock after drift
     - After the binary search the two bracketing codes are compared over 256 logic cycles.
     - logic bench band-edge cases and model cold start at 245 and 255 MHz (not built: ``logic``,
       ``model``)
   * - R11
     - A dip grows as gamma times the square of the sine of the timing phase, so a 4 percent threshold
       flags only at 12 to 16 ps. A drift of 11 ps after calibration reads quiet, and when it does flag
       the window is wider than the four codes each way that the re-centring reaches.
     - risks ref_spur after drift
     - Both window edges are stored at calibration, the in-lock test uses codes just inside each edge,
       and a new search extends until both edges are found. A row for timing error after drift is
       added with the model.
     - logic bench drift case (86 ps of fb-chain drift with two wraps, centre within 0.17 codes after
       each of five checks); the model's drift row is not built (``review_drift_window``)
   * - R12
     - An oscillator 10 MHz off slips 0.32 count a 64-cycle window, so neither loss rule is met and the
       lock bit stays set while the output slips. After wake, two 16-cycle windows can match before
       the phase has settled.
     - false lock indication
     - Lock also requires the pfd's up and down pulses to stay within about 200 ps of the reset width,
       to set lock and to keep it.
     - logic bench slip case, which fails as a listed miss: the top cell gives the logic no pfd
       pulse-width signal, so the fix is not built (``review_slip_lock``)
   * - R13
     - A bank that passes band_low and band_high over the whole vctrl window can still miss 8.16 GHz at
       vctrl = vdd/2, where the band search runs, so cold start at 255 MHz ends in band fail.
     - blocks cold start at the ends of the reference range
     - The bank covers 7.84 to 8.16 GHz at vctrl = vdd/2 at every corner, and the bank testbench prints
       that coverage as its own rows. Cold start is run at 245 and 255 MHz.
     - bank testbench rows band_low_mid and band_high_mid; logic bench cold starts at 245 and 255 MHz
       (lock at 29.3 and 27.5 us on the behavioural plant); the model bench's cold_start row is not
       built (``lastide:spec:cold_start``)
   * - R14
     - A 4 mV error in the starting vctrl drifts the tank 0.5 ps a reference cycle, which moves the
       least-spur delay by about 6 ps if the injection testbench measures before the integrator settles.
     - risks timing_alignment and ref_spur
     - The starting vctrl is solved on transistors so that the net charge into C1 over the measured
       cycles is zero within 0.5 ps of timing error, and a run that does not converge fails.
     - injection testbench (``lastide:spec:timing_alignment`` until met)
   * - R15
     - Releasing the dividers from a fixed state at a reference edge adds their release and chain delay
       to fb, whose spread exceeds one oscillator period, so the pfd sees a period of error on wake.
     - blocks relock at some corners
     - The release is retimed to the oscillator and the dividers get a starting count found during cold
       start and held in standby.
     - first fb edge after wake on transistors at every corner (not built: ``standby``)
   * - R16
     - At tt with code 15, the falling edge of inj_en lifts the kick follower by 0.38 V and the pulse
       tail conducts about 5.7 mA for about 2 ns, some 24 pC against 0.1 pC for one pulse. The tank
       drops from 0.568 to 0.076 V and is still 39 ps late 7 ns later. On enable the bias line needs
       about 5 ns, and the first edges inject nothing.
     - breaks every gated test and the in-lock check, and likely the injection testbench's hold check
     - inj_en gates the edge at the input of the pulse gate, and every bias stays on.
     - pulse testbench rows toggle_phase (at most 0.2 ps) and toggle_amplitude (at most 0.15 percent)
       at every corner, with the largest lv voltage of the pulse generator printed. The gate's fourth
       input is held by an npn sink whose nmos switch sits under an emitter, after two attempts that
       overstressed an lv cascode. The envelope testbench's cold and in-lock reads are not in the
       configuration (``review_r16``)
   * - R17
     - At fast with code 31 and vctrl 0.3 V, the bank testbench's 80 fF a side gives 7.744 GHz. The tank
       with its real envelope detector, threshold, comparator, output_buffer and idle pulse generator
       runs at 7.878 GHz, above the 7.84 GHz that band_low allows.
     - a binding row reads met when it is not
     - The bank testbench carries the real loads.
     - bank testbench on the loaded tank (envelope detector, threshold, comparator, output_buffer with
       iq_divider, cml_divider and cml_to_cmos, idle pulse generator, every block on the bias block):
       band_low_mid read 7.892 GHz at fast, and with a larger fixed tank capacitor every band row is met
       at tt, slow and fast (worst band_low_mid 7.807 GHz at fast). The loop and model testbenches take
       their band and vctrl from the same loaded tank, which agrees with the whole top cell's held runs
       within 0.4 MHz at tt
   * - R18
     - The envelope testbench drives 0.4 V at every corner, while the loaded tank reaches 0.21 V at slow
       and 0.33 V at fast. At slow and 0.21 V the depth is 3.25 mV and no dip up to 10 percent sets the
       flag. In the loaded tank the comparator tail sits at 0.12 to 0.14 V.
     - no calibration at slow, nor at slow and -40 C
     - The real tank drives the chain at each corner, the comparator inputs are level-shifted, and the
       depth is sized against the comparator offset.
     - envelope testbench on the loaded tank (rows envelope_margin, envelope_window and
       envelope_agreement at tt, slow, fast, tt at -40 and 125 C and slow at -40 C). Three DC
       comparators failed, and the AC-coupled chain that replaced them flags every cold test at tt and
       slow, so the testbench is run by hand and not in the configuration (``review_r18``)
   * - R19
     - The gamma testbench drives the pulse generator from 50 Ohm with 20 ps edges. Driven by the delay
       line at slow, the pulse is 28.6 ps wide with gamma 0.054, and the dip reads 3.01 percent aligned,
       3.06 percent at -10 ps and 4.34 percent at +11 ps. An aligned pulse then cannot be told from one
       10 ps early.
     - risks timing_alignment and ref_spur at slow
     - The gamma testbench is driven through the delay line, the pulse is made shorter, and the dip is
       printed against timing on both sides of alignment.
     - pulse testbench rows pulse_gamma and pulse_width at every corner and at tt at -40 and 125 C,
       driven through the ref_buffer and delay_line on the loaded tank. After three attempts gamma and
       width still miss at slow and at both temperatures (``review_r19``, ``gamma_corners``)
   * - R20
     - The bias block gives ib_vco from 34 uA at ss and -40 C to 76 uA at ff and 125 C. At ff, 125 C and
       vcc 1.425 V the tail carries 6.2 mA and the core saturates with Vbc at 0.45 V, and at vcc 1.575 V
       the tank peaks at 2.10 V. At ss and -40 C the swing falls to 0.35 V, and at slow the tail device
       is in triode.
     - blocks the crossing runs and stresses the detector followers
     - A tail reference that is flat over temperature and has 0.3 V of headroom, with every block
       testbench fed from the bias block.
     - vco testbench on the bias block with the tank's real loads, printing the tank peak, core Vbc
       and tail headroom at tt, slow and fast and in copies for the crossings. Met at the three
       corners; four crossings are not yet rerun on the final circuit (``review_r20``).
   * - R21
     - In the top cell only ip and in carry the cml_divider and 10 fF of wire. With that load and no
       mismatch the quadrature testbench reads 5.08 degrees at tt and 8 GHz and 5.85 degrees at ss,
       -40 C and 8.16 GHz, while its equal 65 fF loads read 0.00 degrees.
     - fails quadrature_error
     - Q gets a matched dummy input and wire, and the quadrature testbench is loaded by the real
       cml_divider on I and the dummy on Q.
     - quadrature testbench driven by the real output_buffer, with the real cml_divider on I and the
       dummy on Q: worst of 30 mismatch samples 2.116 degrees at tt, and 0.044 degrees with no
       mismatch at ss, -40 C and 8.16 GHz; later the extracted divider testbench
   * - R22
     - With the measured Kvco of 331 to 352 MHz/V and pump current, the filter alone gives 4.5 to
       4.7 MHz and 59 to 62 degrees. The pump drains and the varactor feed add 1.8 to 2.35 pF and a pole
       on vctrl, and the real node gives 3.5 to 3.9 MHz and 37 to 43 degrees.
     - fails phase_margin
     - The loop is derived again from the measured impedance of the node, and the pole of the varactor
       feed is moved above 100 MHz.
     - the vco testbench's sweep of the feed impedance (pole 130 to 224 MHz at every corner), the
       loaded-node testbench and the model bench rows loop_bandwidth and phase_margin on the measured
       pump gain and node impedance. The pump is now 10 units, R 3.2 kohm, C1 79.4 pF, C2 1.65 pF
   * - R23
     - At ss and -40 C with supplies of 1.14 V and 1.425 V, the followers shift the signal down by about
       0.84 V into lv gates, the latch stays high and fb never toggles. Typical process at -40 C with
       both supplies 5 percent low fails in the same way.
     - no fb and no lock at a crossing
     - AC coupling onto self-biased inverters, or a smaller level shift.
     - fb chain testbench from the tank to the pfd with the I/Q pins loaded, and its rows
       fb_chain_cold and fb_chain_cold_duty at slow and -40 C with both supplies 5 percent low
   * - R24
     - The kit flip-flops already have a reset path of 311 to 598 ps, and with the added RC the
       overlap is 0.5 to 0.9 ns. Unequal drive paths to the switches then leave a net charge worth -49
       to +43 ps of phase offset over vctrl 0.3 to 0.84 V and the corners.
     - moves the phase that the PLL holds far beyond the 6 ps alignment limit and the model's
       assumptions, and explains the slow pull-back at fast in the ten-cycle run
     - No reset delay beyond what the dead zone needs, matched switch drives, and net charge against
       vctrl printed by the pfd testbench.
     - pfd testbench on the real reference buffer, divider, pump, filter and bias block, printing the
       offset at three vctrl points at every corner: +3.5, -1.9 and +28.9 ps at mid vctrl at tt, slow
       and fast, so fast stays open (``review_r24``)
   * - R25
     - With en low at 125 C and vcc 1.575 V, the cml_to_cmos follower emitters put 1.365 V on lv gates,
       an iq_divider emitter puts 1.436 V on the drains of the clock switches, and a cml_divider reset
       emitter sits at 1.40 to 1.46 V.
     - lv device stress in standby, where the IP spends most of its time
     - Every such emitter gets a pull-down gated by en.
     - standby operating point checks of the pump, pfd, cml_to_cmos and both CML dividers at 125 C
       and 1.575 V (at most 1.26 V), and of the top cell (not built yet: ``review_r25``)
   * - R26
     - The top cell costs about 20 ms a time step, 85 percent of it in device evaluation, at about 400
       steps a nanosecond, so a 650 ns settling run takes about 100 CPU minutes. With the oscillator and
       dividers behavioural it costs about 6 CPU s a nanosecond. With every block behavioural it costs
       0.36 ms a step, which puts a 40 us cold start at the carrier's step near 100 minutes. The
       injection testbench as planned needs about 540 CPU minutes a corner.
     - the lock, spur, timing, cold start and relock rows cannot run in CI
     - The model keeps the oscillator phase as its state. The settling run uses that oscillator and
       XSPICE dividers with every other block on transistors. The injection testbench keeps the
       oscillator, pulse and delay path on transistors while the fitted model holds the PLL phase, with
       one run a code in parallel.
     - loop bench settling run (lock_typical, lock_corners). It uses the fitted phase oscillator built
       by OpenVAF and toggle dividers, with every other block on transistors, and lock_ns comes from
       it. The whole transistor settling run stays the make target ``make loop``. The injection
       testbench's run time is followed under R28.
   * - R27
     - At typical process the fb chain moves 86 ps between -40 C at 1.26 V and 125 C at 1.14 V, about
       28 codes, while the in-lock check re-centred over four codes and had no rule for the ends of the
       delay range.
     - ref_spur in use after a temperature change
     - Re-centring from both window edges without a bound, and near either end of the range a move by
       the measured half-period count with injection gated for one logic cycle.
     - logic bench drift case with two wraps (each moves 28 codes, 28.28 ideal); the model drift case
       over the full 86 ps is not built (``review_r27``)
   * - R28
     - At about 4 CPU s a simulated nanosecond (45 percent of the top cell, with the step held at 2.5 ps
       by the tank), one condition needs about 20 gated runs of 70 ns and 7 codes of at least two solve
       runs of 130 ns. That is about 210 CPU minutes, and five conditions take more than 2 hours on
       8 cores.
     - ref_spur and timing_alignment cannot run in CI
     - Every run starts from one saved state that the PLL holds, the fitted model predicts the steady
       vctrl of each code for one transistor run to check, and the sweep of three codes each way runs
       only at tt and its three temperatures, where timing_alignment is judged.
     - recorded CPU time of the injection testbench (not built yet: ``review_r28``)
   * - R29
     - No time point falls on an fb crossing, and after a breakpoint the step grows to 32 ps. A crossing
       is then read up to 32 ps late against a 0.5 ps target and a lock test of 2 ps.
     - risks the relock, cold start, model agreement and drift figures
     - The oscillator predicts the next crossing of its divided phase and bounds its time step, so a
       time point lands within 0.1 ps after the crossing.
     - oscillator unit tests (tests/test_oscillator.py). The oscillator places a time point 0.05 ps
       after each rising crossing of its divided phase, the edge that clocks the first toggle, and
       reaches it in equal steps no longer than the run's step limit. A test puts a phase step next
       to an edge and checks that edge.
   * - R30
     - The offset is the mismatch times the overlap, so 5 percent of 311 to 598 ps gives 16 to 30 ps and
       the built pump's 3.3 percent gives 10 to 20 ps, against the 5 ps of R24. The drift case also
       left vctrl where it was.
     - the held phase moves after calibration
     - A replica servo matches the up and down currents within 1 percent. The offset stays within 20 ps
       and its change over the vctrl window within 5 ps, and the drift case moves vctrl.
     - pfd testbench net charge against vctrl (spread at most 4.1 ps, mismatch at most 0.6 percent)
       and the pump testbench, and the model drift case (not built yet: ``review_r30``)
   * - R31
     - At slow the delay step is 3.41 ps, so two steps make 6.8 ps. A floored window centre can sit one
       step from the true centre, and a sweep of three codes each way read in whole codes can report
       6.8 ps where the true error is 5.1 ps.
     - risks timing_alignment
     - The window centre is rounded from both edges, and the least-spur delay is interpolated by a
       parabola through the three lowest codes.
     - logic bench cold start cases (centre 0.40 and 1.28 codes from the plant's true centre); the
       injection testbench's parabolic interpolation is not built (``review_r31``)
   * - R32
     - At fast, with 139 ps of range, a 2.21 ps step and the tank at 8.16 GHz, quiet windows repeat
       every 27.8 codes, and two whole adjacent windows exist for only 68 to 88 percent of phases.
     - the wrap of R27 fails at fast
     - The half-period count is measured between like edges of adjacent windows, which a range of one
       period always contains, and the edge search runs again after each wrap.
     - logic bench drift case at the fast corner's 2.21 ps step, whose wraps move by the measured
       half-period count
   * - R33
     - In lock vctrl swings 82 mV peak to peak at tt and 71 mV at slow. It drops about 65 mV within 1 ns
       of each reference edge and ramps back over 3 ns, with a fundamental of 26.0 mV at tt and 26.7 mV
       at slow. Through a Kvco of 330 to 350 MHz/V this is phase modulation near -35 dBc before the
       injection helps.
     - risks ref_spur at every corner
     - The pfd overlap and pump matching of R24 and R30 and the filter on the loaded node of R22 are
       sized to hold the ripple fundamental to at most 5 mV in lock at every corner, and the loop bench
       prints it.
     - ten transistor cycles of the loop testbench, which print ripple_mv for the project row
       vctrl_ripple (at most 5 mV): 3.80, 4.07 and 2.16 mV at tt, slow and fast after the loop re-size
       (hand runs at 7bc7758)
   * - R34
     - At tt the reference-to-fb offset swings from -48 to +12 ps, falls to -45 ps at 370 ns and returns
       to -13 ps at 560 ns, a lightly damped mode near 2 MHz, so only 17 cycles are within 2 ps of the
       final value at 600 ns. At slow the offset overshoots to +87 ps with a slip, one reference cycle
       holding 31 oscillator cycles, and still wanders by 13 ps after 600 ns. At fast the criterion
       reads lock at 446 ns while the offset drifts from -62 to -73 ps over the last 400 ns toward
       about -75 ps, because each cycle was judged against the final value of the run and drift was
       not checked.
     - blocks lock_typical, lock_corners and relock
     - The joint dynamics of injection and PLL are analysed in the fitted model, which must reproduce
       this run. The loop is sized again for phase margin on the loaded node and for the PLL gain while
       the injection holds the phase, so that the offset settles within 2 ps in 1 us at every corner
       with no slip. The lock criterion also bounds the drift over its 32 cycles.
     - The criterion in lastide/lock.py lets the first 32 locked cycles drift by at most 1 ps (mean of
       the last eight less the mean of the first eight), and tests/test_lock.py checks it. With the
       pump, pfd, vco tail and cml_to_cmos repaired and before the loop was re-sized, the whole
       transistor settling run (``make loop`` at tt, commit 8457b08) rang near 7 MHz with an overshoot
       to +28.5 ps and had 9 locked cycles at 600 ns. The settling run of the fitted model on the same
       circuits (clean-clone run at b64f11e) rang at a period about 6 percent shorter with an overshoot
       to +24.3 ps, and its first ten cycles after the step differ from the transistors' by 4.4 percent
       of the step. The re-sized loop and its settling at every corner are judged by the lock rows of
       the loop bench, and model_agreement by its step_error_pct. In the clean-clone CI run at
       ba9b0f0 the settling run of the re-sized loop locks 450.3, 502.3 and 394.2 ns after the step at
       tt, slow and fast, with no count error from lock on, and step_error_pct reads 25.3, 19.0 and 4.6
       percent, so model_agreement stays open at tt.

   * - R35
     - The ten transistor cycles start at the vctrl solved on the tank with its pulse generator idle,
       while the settling run starts from the frequency that the calibration run measured with injection
       on, about 2 MHz lower at tt. That is about 1 ps a reference cycle, about 10 ps over the ten checked
       cycles, the size of the gap between the two runs (28.5 ps of the step recovered by the model,
       16.0 ps by the transistors at tt).
     - model_agreement misses at tt, and every figure taken from the model's start is suspect
     - Both runs start from one state, vctrl solved with injection on, and each prints its frequency
       error and pulse misalignment at closure.
     - the loop testbench's step_error_pct and its printed start of each run at closure against the
       plan, the unit test that holds the two planned starts within 0.5 ps, and the unit test that
       closes both runs before the same reference edge. The settling run's model card divides gamma
       by the spread of its own injection current, so one pulse pulls by the law fitted on the
       transistors (unit case in tests/test_fit.py).
   * - R36
     - The gamma bench reports a secant between 10 ps each side, the loop fit a sine-law slope with each
       pulse timed by the minimum of injp, 1.5 to 2 ps nearer the zero crossing than the current's
       centroid. On the same pulses at tt the secant reads 0.097 and the sine-law fit 0.121.
     - the pending reason on gamma compares unlike figures, and the noise budget takes the worst of
       three guessed values
     - gamma is the slope of the sine law about the injection current's centroid, fitted over at least
       five timing offsets, in the gamma bench, the loop fit and the noise budget alike.
     - the fit unit case with a known gamma and a marker moved a fifth of the way toward the crossing
       (tests/test_fit.py), the loop testbench's calibration staircase and the model testbench's gamma
       runs at every corner, all timed by the current's centroid. On one detuned side gamma moves with
       the detune (0.044, 0.128 and 0.160 at -25, +12.5 and +25 MHz at tt), so the model testbench
       fits one gamma over runs held 30 MHz above and below the harmonic (unit cases in
       tests/test_gamma.py). ``gamma_corners`` holds the figures of both testbenches.
   * - R37
     - With no injection the loaded tank's env ripples 3.8 to 7.2 mV peak to peak at twice the tank
       frequency, and its valley leaves 0.47 mV above the threshold at slow, against comparator offsets of
       1 to 3.7 mV sigma.
     - no calibration at slow, so ref_spur and timing_alignment can't be met
     - The detector filters its ripple below a quarter of the threshold depth with recovery under 1 ns,
       and an AC-coupled amplifier of about 20 dB feeds the comparator, whose threshold is set against the
       amplifier's own level, as in the envelope-detection dissertation's aligner (chapter 5, section
       5.2.1).
     - the envelope testbench on the real loaded tank at every corner, which drives the new chain but
       finds no cold window yet (``review_r37``, ``review_r18``)
   * - R38
     - The benches took about 410 CPU minutes and the faults 130 to 157 more, about 90 minutes on 8 cores
       against the 60 of the plan, because faults reran the longest benches at every corner, the settling
       run went to 900 ns and the model bench repeated band searches.
     - the injection bench, the drawn divider and the flow can't be added, and a 2-core machine fails
       CI
     - Every circuit fault fails a row of a bench of a few CPU minutes, the settling run stops at lock
       plus 32 cycles and a margin, and each bench computes only what it judges.
     - each bench's printed CPU time and the clean-clone run's wall time, recorded in the README's run
       times (``cpu_budget`` while the split is not met)
   * - R39
     - The logic bench's plant runs with no injection and keeps its oscillator running through standby,
       so its relock figures never see the oscillator's restart, the divider release or the injection.
     - relock
     - The wake runs on the corner's model, with the oscillator stopped in standby, the fitted gamma,
       the divider release of R15 and the measured vctrl droop.
     - the model bench's relock_us (not built: ``lastide:spec:relock``, ``review_r39``)
   * - R40
     - With the pump enabled and up and dn low at tt its net output current is -0.1 uA at 0.3 V and
       +0.51 uA at 0.9 V, so with the loop open vctrl runs up at about 2 mV/us toward 1.19 V.
     - wake with the pfd held in reset, and the dead-clock state
     - The pump's idle current against vctrl is measured and bounded or used by the wake model, and the
       pump is tri-stated whenever the pfd is held in reset longer than a wake.
     - the standby bench and the model's wake case (not built: ``review_r40``)
   * - R41
     - An independent deck of the pfd and pump still sees the net charge a cycle grow at the tenth cycle
       at fast, and reads -22 ps at slow and +30 ps at fast at mid vctrl against the pfd testbench's
       -1.2 and +24.5 ps.
     - the offset that the PLL holds during the timing search, and the injection bench's held state
     - The pfd testbench reads the offset only after its per-cycle change has stayed under 0.1 ps for ten
       cycles, fails otherwise, and states the drive it used.
     - the pfd testbench at every corner, which reads the offset after ten cycles under 0.1 ps a cycle
       and fails otherwise: settled by cycle 26 at every corner, +23.65 to +24.17 ps at fast and -8.22
       to -11.09 ps at slow over vctrl (hand runs at 1fbd7c9). The step near cycles 10 and 25 was the
       20 ps time step of the testbench. The review's -22 ps at slow is not reproduced.
   * - R42
     - A sweep of three codes each way at three temperatures and the spur at slow and fast come to 23
       runs of 88 to 104 ns of the tank and pulse path plus five gated calibrations, 130 to 260 CPU
       minutes against the 60 reserved.
     - the injection bench can't enter CI, or CI can't finish
     - The split is set from each bench's measured cost, and the injection bench starts each code from a
       state predicted in tank phase and amplitude as well as vctrl, so each run is short.
     - each bench's printed CPU time and the recorded wall times; the injection bench (not built:
       ``review_r42``)
   * - R43
     - The in-lock check tests only the codes just inside both stored edges, so a move shows once an
       edge code turns noisy, and by then the rounded centre can be 1.5 codes off, 6.7 ps at tt and
       7.6 ps at slow.
     - timing error after drift
     - The in-lock check tests the codes just inside and just outside each stored edge and re-centres on
       any change. The slow drift through 86 ps is a make target with its result recorded.
     - the model's drift row and the make target's record (not built: ``review_r43``)
   * - R44
     - A gated test in lock turns injection off for a logic cycle, and the bare tank runs about 1.8 MHz
       off under the PLL, so it moves 3.6 ps before the burst and one stored edge flags at every check.
       The amplifier's level also settles differently in lock than in the cold search.
     - false re-centring in lock, and timing error
     - In lock the injection stays on and only the code changes for the test burst, and each burst is
       compared with the amplifier's level sampled just before it.
     - envelope testbench row envelope_agreement, which the hand runs miss by 4 codes at tt and 10 at
       slow, and the model's in-lock case (not built: ``review_r44``)
   * - R45
     - Under injection the tank reads exactly 32 times the reference anywhere within fref times gamma
       over 4 pi, 1.6 to 2.4 MHz each way, so a start solved in frequency passes a 0.2 MHz test while the
       tank sits 8.4 ps off its quiet point.
     - model_agreement and the injection bench's solved state
     - vctrl is solved on the pulse misalignment, the tank's crossing against the injection current's
       centroid, to within 0.5 ps, and the two runs' starts are held within 0.5 ps of each other.
     - the loop testbench's printed misalignment at closure and start_gap_ps, and the unit test of the
       planned starts
   * - R46
     - The threshold is set at the amplifier's output, about ten times the depth referred to env, while
       the offset limit and the margin compare figures referred to env against it, so the slow chain of
       R37 would pass every such check and still not calibrate. A fixed threshold also stops tracking
       the tank's swing, 0.20 V at slow and 0.31 V at fast.
     - a detector that passes its rows and can't calibrate
     - Depth, ripple, excursion and offset are all referred to env through the gain measured at each
       corner, and the depth referred to env tracks the tank's swing within 25 percent, or the quiet
       window is shown at each corner.
     - the envelope testbench at tt, slow, fast and slow at -40 C, which refers each dip to env
       through the chain's response to one dip but stops before its depth and margin (``review_r46``)
   * - R47
     - The rest of CI uses about 150 CPU minutes, which leaves the injection bench about 60, or 0.8 to
       1.2 us of its deck. Five gated calibrations of about 22 tests of 17.5 ns and 23 spur codes with
       check and correction runs come to 170 to 250 CPU minutes.
     - ref_spur and timing_alignment can't enter CI, or CI stops at 120 minutes on 2 cores
     - A gated test reads two pulses and the chain's response (about 10 ns). The coarse pass runs on
       the fitted dip curve and only the tests that set the stored edges run on transistors. A spur run
       reads 5 to 8 reference periods from a start within 0.5 ps of the PLL-held phase.
     - the envelope testbench's gated tests of two pulses, and the injection bench's printed CPU (not
       built: ``review_r42``, ``lastide:spec:ref_spur``)
   * - R48
     - Reference-rate ripple of fundamental A on the varactor moves the least-spur delay by
       s_r T0 / gamma with s_r = Kvco A / (2 fref), 5.7, 8.7 and 4.4 ps at tt, slow and fast at the
       5 mV that the ripple row allows, where the envelope can't see it. Misalignment PM, ripple PM and
       the aligned dip's AM add in phase on one sideband.
     - timing_alignment and ref_spur read met when they are not
     - The loop bench prints the ripple at the varactor gate and the shift, the injection bench's PLL
       replays the measured per-cycle vctrl waveform, and spur_dbc is the larger sideband with AM and PM
       together.
     - the loop bench's shift row and the injection bench (not built: ``review_r48``)
   * - R49
     - Near the quiet point the dip beyond the aligned dip is gamma sin^2(2 pi t / T0), 0.80, 0.52 and
       1.06 percent of amplitude at 6 ps at tt, slow and fast. A window narrower than the coarse pass's
       four codes can be stepped over, so the threshold must sit 0.5 to 0.75 percent above the aligned
       dip, while the margin row subtracted the quiet tank's excursion.
     - a chain that passes its rows and can't calibrate
     - The margin is the depth less the aligned code's largest dip with ripple, three offset sigmas and
       the inj_en step, and must be at least the extra dip two codes off. The narrowest quiet window over
       the mismatch run must span four codes. Dips are referred to env through the chain's response to
       one pulse's dip.
     - envelope testbench rows envelope_margin, envelope_window and envelope_window_mismatch, run by
       hand and not in the configuration yet (``lastide:spec:envelope_margin``)
   * - R50
     - A pulse generator that moves the tank by its allowed 0.5 ps and 1 percent on a toggle of inj_en
       puts 1.0 to 1.6 mV at env, more than the margin that makes a four-code window.
     - the cold and in-lock reads flag different codes, or slow has no cold window
     - A toggle moves the tank's amplitude by at most 0.15 percent and its phase by at most 0.2 ps over
       a test burst.
     - pulse testbench rows toggle_phase and toggle_amplitude, and envelope testbench row
       envelope_agreement (by hand, ``lastide:spec:envelope_agreement``)
   * - R51
     - In the clean-clone run of cc49f5e the ten transistor cycles recover 23.3, 21.3 and 19.7 ps of the
       50 ps step at tt, slow and fast and the model 30.4, 27.7 and 22.8 ps, so the model's early response
       is up to 30 percent faster while model_agreement reads 14.5, 12.7 and 6.3 percent.
     - relock and cold start may read short, and the injection bench's held phase moves unlike the
       product's
     - Both runs print the phase recovered by cycle ten and the ratio, and the cause is found and mended
       in the model or carried as a stated margin on relock and cold start.
     - the loop testbench's printed ratio at every corner (not built: ``review_r51``)
   * - R52
     - ripple_mv is read over the ten cycles after the 50 ps step, while the pump still corrects it, and
       reads 3.93, 3.23 and 4.27 mV at tt, slow and fast. The settling run's last 16 cycles in lock read
       0.85, 0.67 and 0.96 mV.
     - the ripple in lock, which sets the spur and R48's shift, has no figure
     - The vctrl_ripple row keeps its figure and says that it reads the recovery from the step, and a
       second row judges the ripple in lock at the varactor feed.
     - the loop testbench's ripple-in-lock row (not built: ``review_r52``)
   * - R53
     - 50 fF on ip and in, which clock the cml_divider, at slow, -40 C and low supplies: fb loses
       edges from 8.0 GHz up.
     - no lock at a crossing
     - cml_divider clock switches at 8 times the reference.
     - fb_chain_cold, pins loaded
   * - R54
     - pump_en rises with the pfd release; down sinks on in 45 ns, up sources in 468 ns: overlaps sink
       -31 pC, no lock by 900 ns.
     - no lock
     - sources tied to the pmos mirror, switches idle until ready.
     - pump_turn_on, pump_enable_charge, lock_ns
