Design review
=============

The plan of Nilsa was reviewed before any circuit was designed, by reviewers who received only the
specification and the plan. Each finding below is a failing case worked by hand. The fix is what the
design now does, and the last column names the bench or run that shows it. Rows F1 to F10 come from
that review. Rows R1 and R2 come from a second reading of the plan and the specification, in which
nothing was simulated; each was then checked with the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A PTAT-only DAC current gave a full scale of 0.39 V at -40 C and 0.63 V at 105 C, so a 0.45 V
       input overloads at the slow corner, and scaling -6 dBFS to each corner hid 2 dB at fast.
     - serious
     - Idac is the sum of a PTAT and a CTAT current, both set by rppd like Rin, zero-TC at 27 C.
       Every bench drives 0.25 V peak, whatever the corner.
     - ``conversion`` prints ``full_scale_v`` from DC runs at +-0.25 V; row ``full_scale``
       (0.465 to 0.535 V, see R1). The 0.45 V run at slow is not built yet.
   * - F2
     - Quantisation noise was budgeted from 6.02N + 1.76 with a step of FS. With levels of +-FS it is
       39 uV ideal and 42 to 48 uV with the passive pole, so the stretch row fails on quantisation.
     - serious
     - Noise budget corrected. The passive pole sits near 2.5 kHz at typical.
     - ``model_sndr`` is to print the noiseless SQNR at each corner; the model is not built yet.
   * - F3
     - Both DAC halves mirror one bias core. Its wideband noise multiplies the +-1 bitstream and folds
       into the band at full size, 21 to 45 uV against 12 uV budgeted.
     - serious
     - Both DAC gate lines are filtered below 1 kHz, with a fast-start path for power-up.
     - ``dac_noise`` (``make review``) prints the DAC noise referred to the input at each corner,
       an estimate from .noise. It is 53 to 62 uV, over the 12 uV budget, and listed as open.
   * - F4
     - With Ra in rhigh the passive pole spread from 0.57 to 1.6 of typical, reaching 7 kHz at fast,
       and the comparator saw only 1.7 mV per quantiser unit at slow.
     - serious
     - Ra stays rhigh at 2.61 Mohm with tau_p = 64 us at typical. Comparator input noise is to stay
       under 0.3 mV rms at slow.
     - AC of the passive section and comparator .noise at slow are not built yet.
   * - F5
     - The virtual-ground capacitance with Rin and Rz in parallel makes a pole near 2.9 MHz in the
       integrator loop, leaving about 45 degrees against the 55 degree row.
     - serious
     - Rz*C = 0.646 T (the smaller root). Rc is a lead, 41 kohm against 1/gm2 of about 9 kohm.
     - ``loop_stb`` at every corner (schematic until the core is drawn). The run with the
       virtual-ground capacitance doubled is not built yet.
   * - F6
     - At ss, 1.08 V and -40 C short-channel transmission gates at vdd/2 are nearly off, and the trim
       picked code 000.
     - serious
     - Every analog switch is a transmission gate of L = 1 um and W/L of at least 4. The cosim
       bridges drive the IP through kit buffers on the corner's supply.
     - ``trim`` at slow. The R_on sweep is not built yet.
   * - F7
     - The ladder's source resistance differed between big and small taps, so S came out 17% low at
       typical and the trim picked code 011.
     - serious
     - rppd ladder with series resistors on the small taps, so both tap pairs have a differential
       source resistance of 10.7 kohm.
     - ``trimref`` prints the loaded ratio; row ``trim_ladder_ratio`` (0.3%). ``trim`` prints S.
   * - F8
     - With Rz*C = 1.354 T the Rz drop lifted the integrator peak to 0.38 V per side, and each trim
       ramp started early by tau_1.
     - minor
     - Rz*C = 0.646 T and Rb*Cp = 1.354 T. The trim target is the typical design's S at code 010.
     - ``conversion`` prints ``int_peak_p_v`` and ``int_peak_n_v``; ``trim`` prints S.
   * - F9
     - The long transistor record runs on one core and sets CI's critical path.
     - minor
     - The run time is printed by CI for every bench run; the record is shortened, never the
       limit, if CI exceeds its time.
     - CI log, ``ci: bench run times``.
   * - F10
     - The 3-bit code step alone leaves up to 11% RC error, so an off-corner RC of +11% reaches
       14.6% against the 15% row.
     - minor
     - Every other trim error must stay under 3% together.
     - ``trim_rc_mismatch`` samples; the split of each error term is not printed yet.
   * - R1
     - A DAC current 30% high at fast gives a full scale of 0.65 V. The model takes its DAC current
       from the same corner, so model and transistors agree and the SNDR rows still pass, while
       nothing judges the gain error.
     - serious
     - Full scale is judged on the transistors, from the densities of the two DC runs.
     - Row ``full_scale`` on ``conversion`` at every corner.
   * - R2
     - The DAC gate lines settle behind a filter of at least 159 us. If the fast-start path fails or
       releases early, the bias core still settles in time and the start-up row passes, while full
       scale is wrong for hundreds of microseconds.
     - serious
     - The fast-start path is held by a timer that outlasts the 100 us ramp.
     - ``startup`` includes ``nilsa_dac`` and prints the later of the core and DAC currents
       reaching their final value within 10%, for both ramps.
