Design review
=============

The plan of Nilsa was reviewed before any circuit was designed, by reviewers who received only the
specification and the plan. Each finding below is a failing case worked by hand. The fix is what the
design now does, and the last column names the bench or run that shows it. Rows F1 to F10 come from
that review. Rows R1 and R2 come from a second reading of the plan and the specification, in which
nothing was simulated; each was then checked with the shortest run that could show it. Rows G1 to
G9 come from a review of the first circuit, read netlist by netlist and run on a clean clone.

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
     - ``fullscale`` prints ``full_scale_v`` from DC records at +-0.25 V; row ``full_scale``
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
       source resistance of 11.15 kohm.
     - ``trimref`` prints the loaded ratio; row ``trim_ladder_ratio`` (0.3%). ``trim`` prints S.
   * - F8
     - With Rz*C = 1.354 T the Rz drop lifted the integrator peak to 0.38 V per side, and each trim
       ramp started early by tau_1.
     - minor
     - Rb*Cp = 1.354 T. Rz*C started at 0.646 T and is now 0.84 T (see G3). The trim target is the
       typical design's S at code 010.
     - ``conversion`` prints ``int_peak_p_v`` and ``int_peak_n_v``; row ``amp_gain_at_swing``
       holds the amplifier's gain at 0.4 V per side; ``trim`` prints S.
   * - F9
     - The long transistor record runs on one core and sets CI's critical path.
     - minor
     - The run time is printed by CI for every bench run; the record is shortened, never the
       limit, if CI exceeds its time (see G2).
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
   * - G1
     - Long transients stopped 1 to 2 ns into a clock edge (617 us at tt, 1008 us at slow), so no
       SNDR was measured at tt or slow. The cause is a NaN from the PSP103 gate-current branch that
       ngspice's OSDI retry never leaves.
     - serious
     - The records run in segments of 64 clocks restarted from node voltages. A segment that stops
       goes on from its last whole clock with gear for 4 clocks, then returns to trap.
     - ``conversion_long``, ``conversion`` and ``fullscale`` at every corner print the segments and
       reruns; rows ``restart_bits`` and ``restart_deviation`` on ``restart``.
   * - G2
     - The whole modulator costs 0.9 to 1.5 s of CPU a clock, so a 4224-clock record took 60 to 100
       minutes and CI with every record would pass 90 minutes.
     - serious
     - Each record is its own bench and the runs go side by side. The sine records are 2048 clocks
       after 64 settling clocks, the long record 2560. The static tap decode left the integrator
       network for the sequencer, which drives four one-hot selects, so every transient evaluates
       28 MOS fewer.
     - CI log, ``ci: bench run times`` and the CPU time of the whole run.
   * - G3
     - Every conversion ran at code 010, so fast and slow ran with RC 15 to 20% off, and tt gave
       64.2 dB with a second harmonic at -69 dBc.
     - serious
     - Each record picks its code from an AC run of the RC at code 010 by the trim rule. With the
       code right, slow still gave 61 dB and fast 64 dB, because the amplifier had not finished the
       Rz step (1 uA through 161 kohm) when the comparator sampled. The array unit is now 1.173 pF
       (C(010) = 5.865 pF) and Rz 139.5 kohm, so Rz*C = 0.84 T, with more lead than 0.646 T for the
       amplifier's settling, and a step two thirds as large.
     - ``conversion`` at every corner, ``conversion_long`` at tt; each prints ``code`` and the
       integrator peak per side.
   * - G4
     - The CMFB left the output common mode 46 mV under its reference at tt.
     - minor
     - The CMFB drives the first-stage loads, so its loop runs through both stages; the error is
       under 1 mV.
     - ``amp_ac`` and ``cmfb_stb`` print ``cm_error_mv`` and ``out_cm_v``.
   * - G5
     - At slow the record started from a spurious operating point and the DAC's fast-start timer
       released inside it; ``cmfb_stb`` at slow reached its operating point only through the
       transient fallback.
     - serious
     - Each record starts from rest with the timer at its released level, set by ``.ic``. The AC
       servo of the stability benches filters through 1 kohm into 1 MF, and their operating points
       converge by gmin stepping at every corner.
     - ``conversion``, ``fullscale``; ``cmfb_stb`` prints the common mode its margin is taken at.
   * - G6
     - The trim's nominal count was 62 at tt, under the specification's 64.
     - serious
     - Vbig/Vs = 35, and the larger array (G3) raises the count to 102 at tt; S_NOM = 204.
     - ``trim`` prints the counts; ``trimref`` holds the ratio to 0.3% of 35.
   * - G7
     - The comparator bench decided one sign from a preset latch.
     - minor
     - It decides +1 mV after a -50 mV decision and -1 mV after a +50 mV decision, both made by the
       circuit, and takes the slower.
     - ``comparator`` at slow, row ``comparator_resolve``.
   * - G8
     - ``dac_noise`` was 53 to 62 uV in band against 12 uV budgeted, which caps SNDR near 67 dB.
     - serious
     - Not fixed yet: larger source and sink devices against flicker noise, with the model.
     - ``dac_noise`` (``make review``); listed in ``signoff/pending``.
   * - G9
     - Two comments claimed what does not hold: the DAC's steering switches as cascodes, and the
       trim's RC deck drawing the same mismatch as the trim deck.
     - minor
     - The DAC comment gives the switches' triode operating point. Both trim decks print 28
       mismatch draws and the bench fails if any differ.
     - ``trim``; a DAC operating point at every corner (doc/notes/dac-switch-triode.md).
