Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by reading, arithmetic and small
cycle-by-cycle phase models, and reported only faults that they could show with a failing case. A second
reading of the plan added R11 to R15. Every fix below is part of the plan that the circuits follow. Where
the test or run that covers a finding is not built yet, the finding stands in signoff/pending under the
key given in the last column.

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
       time step, twenty times the estimate, so the settling run and the injection testbench stay
       outside CI until the model carries them (``lastide:spec:lock_typical``,
       ``lastide:spec:ref_spur``).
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
     - logic bench drift case and a drift row (not built: ``logic``, ``model``)
   * - R12
     - An oscillator 10 MHz off slips 0.32 count a 64-cycle window, so neither loss rule is met and the
       lock bit stays set while the output slips. After wake, two 16-cycle windows can match before
       the phase has settled.
     - false lock indication
     - Lock also requires the pfd's up and down pulses to stay within about 200 ps of the reset width,
       to set lock and to keep it.
     - logic bench slip case (not built: ``logic``)
   * - R13
     - A bank that passes band_low and band_high over the whole vctrl window can still miss 8.16 GHz at
       vctrl = vdd/2, where the band search runs, so cold start at 255 MHz ends in band fail.
     - blocks cold start at the ends of the reference range
     - The bank covers 7.84 to 8.16 GHz at vctrl = vdd/2 at every corner, and the bank testbench prints
       that coverage as its own rows. Cold start is run at 245 and 255 MHz.
     - bank testbench rows band_low_mid and band_high_mid; model cold start (not built: ``model``)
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
