Design review
=============

The plan of Nilsa was reviewed before any circuit was designed, by reviewers who received only the
specification and the plan. Each finding below is a failing case worked by hand. The fix is what the
design now does, and the last column names the bench or run that shows it. Rows F1 to F10 come from
that review. Rows R1 and R2 come from a second reading of the plan and the specification, in which
nothing was simulated; each was then checked with the shortest run that could show it. Rows G1 to
G9 come from a review of the first circuit, read netlist by netlist and run on a clean clone. Rows
H1 to H8 come from the corner tests of the plan's review and from drawing the core. Rows I1 to I4
come from building the model and the sequencer's bench and flow. Rows J1 to J8, J17 and J18 come from
a review of the landed design, run on a clean clone and on cases that no bench ran, and carry the
same numbers as that review. Rows K1 to K9 come from the work that answered them. Rows L1 to L7
come from a second review of the landed design, which read every cell and ran cases that no bench
ran, on power-up, trim reset and the corners between the locked ones; each names the run that
answers it. That review's findings on extraction, layout and the CI's CPU are still open and are
listed in the README's results. Row M1 comes from reading the datasheet against ``make fullscale``.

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
     - ``agreement`` prints ``full_scale_v`` from DC records at +-0.25 V; row ``full_scale``
       (0.465 to 0.535 V, see R1). ``make overload`` runs a 0.45 V peak at slow and prints the
       recovery (doc/notes/overload-recovery.md).
   * - F2
     - Quantisation noise was budgeted from 6.02N + 1.76 with a step of FS. With levels of +-FS it is
       39 uV ideal and 42 to 48 uV with the passive pole, so the stretch row fails on quantisation.
     - serious
     - Noise budget corrected. The passive pole sits near 2.5 kHz at typical. The 39 uV of the
       linear formula is itself optimistic for a single-bit quantiser: an ideal loop gives 69.4 to
       70.6 dB at -6 dBFS by the project's own SNDR conventions, about 56 uV.
     - ``model_sndr`` prints the noiseless ``sqnr_db`` beside ``sndr_db`` at each corner;
       ``tests/test_measure.py`` runs the ideal loop.
   * - F3
     - Both DAC halves mirror one bias core. Its wideband noise multiplies the +-1 bitstream and folds
       into the band at full size, 21 to 45 uV against 12 uV budgeted.
     - serious
     - Both DAC gate lines are filtered below 1 kHz, with a fast-start path for power-up.
     - ``dac_noise`` (``make review``) prints the DAC noise referred to the input at each corner,
       an estimate from .noise (see G8). ``model_sndr`` applies it to the model as a multiplicative
       term, white and flicker.
   * - F4
     - With Ra in rhigh the passive pole spread from 0.57 to 1.6 of typical, reaching 7 kHz at fast,
       and the comparator saw only 1.7 mV per quantiser unit at slow.
     - serious
     - Ra stays rhigh at 2.61 Mohm with tau_p = 64 us at typical. Comparator input noise is to stay
       under 0.3 mV rms at slow, which needed 41 fF on its integration nodes (H2).
     - ``passive_ac`` prints the pole and zero with the comparator load (1.54 and 107 kHz at slow,
       4.47 and 154 kHz at fast) and the comparator's input noise; row ``comparator_noise`` at slow.
   * - F5
     - The virtual-ground capacitance with Rin and Rz in parallel makes a pole near 2.9 MHz in the
       integrator loop, leaving about 45 degrees against the 55 degree row.
     - serious
     - Rz*C = 0.646 T (the smaller root). Rc is a lead, 41 kohm against 1/gm2 of about 9 kohm.
     - ``loop_stb`` at every corner on the extracted core; row ``loop_pm_doubled_cvg`` (45 degrees)
       on the same loop with 0.5 pF more on each virtual ground.
   * - F6
     - At ss, 1.08 V and -40 C short-channel transmission gates at vdd/2 are nearly off, and the trim
       picked code 000.
     - serious
     - Every analog switch is a transmission gate of L = 1 um and W/L of at least 4. The cosim
       bridges drive the IP through kit buffers on the corner's supply.
     - ``trim`` at slow. ``switch_ron`` (``make review``) sweeps the gate from 0.3 to 0.8 V at slow
       and at ff, 105 C, 1.08 V (H1).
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
     - ``trim`` prints each term (``term_*_pct``) at every corner and mismatch sample
       (doc/notes/trim-error-terms.md).
   * - R1
     - A DAC current 30% high at fast gives a full scale of 0.65 V. The model takes its DAC current
       from the same corner, so model and transistors agree and the SNDR rows still pass, while
       nothing judges the gain error.
     - serious
     - Full scale is judged on the transistors, from the densities of the two DC runs.
     - Row ``full_scale`` on ``agreement`` at every corner, and row ``model_full_scale`` on the
       model's own full scale in ``model_sndr``.
   * - R2
     - The DAC gate lines settle behind a filter of at least 159 us. If the fast-start path fails or
       releases early, the bias core still settles in time and the start-up row passes, while full
       scale is wrong for hundreds of microseconds.
     - serious
     - The fast-start path is held while the supply rises and released once it stops (row L1).
     - ``startup`` includes ``nilsa_dac`` and prints the later of the core and DAC currents
       reaching their final value within 10%, after ramps of 1 us, 1 ms and 10 ms.
   * - G1
     - Long transients stopped 1 to 2 ns into a clock edge (617 us at tt, 1008 us at slow), so no
       SNDR was measured at tt or slow. The cause is a NaN from the PSP103 gate-current branch that
       ngspice's OSDI retry never leaves.
     - serious
     - The records run in segments of 64 clocks restarted from node voltages. A segment that stops
       goes on from its last whole clock with gear for 4 clocks, then returns to trap.
     - ``conversion_long``, ``conversion`` and ``agreement`` at every corner print the segments and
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
     - Each sink and source device sits on 0.81 Mohm of rppd, so its flicker and channel noise are
       suppressed by gm R of about 9. The figure fell to 20.3, 17.2 and 24.7 uV at tt, slow and fast.
       The floor is 4kT/R within vdd/2 of headroom, so 20 uV is missed at tt and fast
       (doc/notes/dac-flicker-noise.md).
     - ``dac_noise`` (``make review``), which also prints ``dac_noise_lf_uv`` from 10 Hz;
       ``model_sndr``; listed in ``signoff/pending`` with three attempts.
   * - G9
     - Two comments claimed what does not hold: the DAC's steering switches as cascodes, and the
       trim's RC deck drawing the same mismatch as the trim deck.
     - minor
     - The DAC comment gives the switches' triode operating point. Both trim decks print 28
       mismatch draws and the bench fails if any differ.
     - ``trim``; a DAC operating point at every corner (doc/notes/dac-switch-triode.md).
   * - H1
     - The transmission gates of every analog switch reached 5.2 kohm at 0.67 V at slow, over the
       plan's 5 kohm, because the NMOS is nearly off there and the 8/1 PMOS carries alone.
     - minor
     - The PMOS of every such gate is 10/1. The worst on-resistance is 4.4 kohm at slow and 2.5 kohm
       at ff, 105 C, 1.08 V (doc/notes/switch-on-resistance.md).
     - ``switch_ron`` (``make review``).
   * - H2
     - The comparator's input noise over its integration window was 0.33 mV rms at slow, over the
       plan's 0.3 mV, since dp and dn fell in 0.27 ns and the noise bandwidth was 1.8 GHz.
     - minor
     - 41 fF MIMs on dp and dn stretch the integration to 0.85 ns; the noise is 0.20 mV rms at slow
       and the resolve time at 1 mV 3.6 ns (doc/notes/comparator-noise.md).
     - ``passive_ac``, row ``comparator_noise``; ``comparator``.
   * - H3
     - At ss with fast passives the operating points of ``loop_stb`` and ``cmfb_stb`` failed, and
       the transient fallback left the DAC timer low and the outputs 1 V apart, so no margin was
       measured there.
     - minor
     - Both decks set the DAC timer and the loop nodes in a ``.nodeset``, and ``loop_stb``'s servo
       is 20 uA/V (doc/notes/servo-gmin-stepping.md).
     - ``make crossings`` (doc/notes/corner-crossings.md).
   * - H4
     - The first drawn comparator decided -1 mV wrong on its extracted netlist. Its latch nodes a
       and b coupled 1.22 and 1.64 fF to clki, and 0.04 fF of difference moves the threshold by
       about 1 mV.
     - serious
     - The latch is drawn mirror-exact around its crossing, with a and b each between two clki
       tracks: 1.942 against 1.938 fF (doc/notes/comparator-layout-symmetry.md).
     - ``signoff/nilsa_comp.toml``, row ``comp_resolve_alone`` on both signs; ``comparator``.
   * - H5
     - Magic's netlist holds every finger and resistor segment as a device of its own, 213 in the
       amplifier against 30 in the schematic, so a clock of the modulator cost 1.4 s of CPU against
       0.7 s, and the sine records would pass CI's 45 minutes.
     - serious
     - ``layout/reduce.py`` joins parallel fingers and series segments back into the schematic's
       devices and moves the capacitance of each joined node half to each end, keeping all of
       Magic's wiring capacitance. The modulator simulates this netlist, which signoff holds to
       the schematic. A clock costs 0.74 s.
     - ``make layout``, ``tests/test_reduce.py``; CI bench run times.
   * - H6
     - The trim bench compared the two decks' mismatch draws on the schematic's device names, so it
       failed on the extracted integrator, whose devices are renumbered.
     - minor
     - The devices are found in the netlist: every rppd and cmim of the network and the amplifier's
       input pair.
     - ``trim``.
   * - H7
     - On the extracted core the virtual grounds carry 52 fF each to vss and 72 fF between them. The
       loop's crossover fell from 3.2 to 2.2 MHz and its margin from 81 to 68 degrees at tt.
     - minor
     - None needed: the margin holds 55 degrees at every corner, and 45 degrees with 0.5 pF more on
       each virtual ground.
     - ``loop_stb``, rows ``loop_phase_margin`` and ``loop_pm_doubled_cvg``.
   * - H8
     - The sine record at fast is marginal. On the extracted core it gives 66.2 dB, with the second
       harmonic at -66.7 dBc. Small changes move it from 62.7 to 67.0 dB (schematics with and
       without the comparator's integration capacitors or the wider switch PMOS), and balancing
       the core's p/n wiring gave 66.6 dB with added capacitors and 64.1 dB with mirrored routing.
     - serious
     - The width of the DAC's steering switches moves the fast record from 62.1 to 70.3 dB, most
       likely through the charge they inject into the virtual grounds at each edge. Every steering
       switch is now 2/1 (doc/notes/dac-switch-width.md).
     - ``conversion`` at fast; listed in the open items of the README.
   * - I1
     - The DAC's flicker noise below 1 kHz makes the static .noise figure from 10 Hz 86 to 142 uV,
       which as an additive input noise would hold the model's SNDR near 63 dB. The DAC noise
       multiplies the bitstream, so its low-frequency part acts as a gain error on the signal.
     - serious
     - The model splits the DAC noise into a white part held for a clock and a K/f part, built as
       nine first-order processes, both applied to the DAC current as a multiplicative term.
     - ``model_sndr`` prints ``dac_band_uv``, ``dac_low_uv`` and ``dac_folded_uv`` with the SNDR.
   * - I2
     - The model's trim counts are 106 and 106 at the nominal RC against 102 and 102 on the
       transistors, so a trim run around the model lands about 4% high.
     - minor
     - About 1.2 counts are the model amplifier's finite gain-bandwidth. The sequencer's bench
       checks each count against the model's own ideal count and the trimmed RC against 15%.
     - ``seq_bench``, nine RC values over -25 to +25%.
   * - I3
     - The model's state went NaN for good when a control pin was unknown at a step.
     - minor
     - The model holds its state while cap or a ``tm_*`` pin is unknown.
     - A 64-clock run of ``benches/model_tb.sv`` with the code unknown for the first 1 us, run by
       hand, converted normally after it.
   * - I4
     - The hold slack of the routed sequencer at fast is 0.12 ns, just above the 0.1 ns margin
       that the flow repairs to.
     - minor
     - None needed: the row asks for no negative slack with a 5% derate.
     - ``seq_flow`` prints ``hold_slack_fast_ns``.
   * - J1
     - ``model_sndr`` at fast gave 66.20 dB with its one seed; the same parameters over 8 seeds gave
       65.77 to 66.70 dB, three seeds under 66 dB.
     - serious
     - Each tone runs over three fixed seeds, and its figure is the SNDR of the noise power summed
       over them, with the seeds' spread printed beside it.
     - ``model_sndr`` prints ``sndr_<tone>hz_db`` and ``sndr_<tone>hz_seed_min_db`` and
       ``_max_db`` (doc/notes/model-figures.md).
   * - J2
     - ``passive_ac`` took the two -45 degree points as the pole and the zero. They satisfy
       fp fz = m1 m2 and fz - fp = m1 + m2, so at fast fp was 4.23 kHz, not 4.47 kHz, and the fast
       SNDR fell to 65.55 dB with it.
     - serious
     - ``passive_ac`` solves fp and fz from the two points and prints the section's gain, and the
       model takes Ra, (Ra + Rb) Cp and Rb Cp from them with the resonator's load.
     - ``passive_ac``, ``tests/test_modelblocks.py`` (section recovered from its loaded response).
   * - J3
     - The W + K/f fit of the DAC noise gave a negative W, so all of it was booked as K/f; the folded
       term counted white noise twice; a fixed 500 kohm referred it.
     - serious
     - ``dac_noise`` writes its spectrum, and the bench draws a per-clock relative DAC error from
       that shape, which the model multiplies into its DAC level. The corner's own Rin refers the
       printed figures. ``dac_noise_budget`` was judged again on the steered figure and stays open.
     - ``model_sndr`` prints ``dac_white_uv``, ``dac_band_uv``, ``dac_low_uv`` and the steered
       ``dac_noise_uv``; ``tests/test_modelblocks.py`` checks the synthesis.
   * - J4
     - The model's Euler step was not converged: SQNR 67.6 to 67.7 dB at T/256 against 67.8 to 68.4 dB
       at T/64.
     - minor
     - The model integrates its linear network exactly over each step; the step only samples the
       input.
     - The worst tone rerun at T/256 moved by -0.06 to -0.22 dB in a clean-clone CI run of
       ``model_sndr`` (doc/notes/model-figures.md).
   * - J5
     - A 2048-clock record has 7 noise bins; chunks of one model record spread with an sd of 2.9 dB,
       so a transistor record of 66.6 dB could not tell 66 from 69 dB.
     - serious
     - Each transistor sine record prints the model's figure for the same tone, length and code, and
       the mean, sd, lowest and highest SNDR over 32 chunks of that length, noiseless and with noise.
     - ``conversion`` and ``conversion_long`` print ``model_same_record_db`` and
       ``model_chunk_*``.
   * - J6
     - The record at tt was held back by its second harmonic (-67.5 dBc), and the codes either side of
       the trimmed one gave 65.5 and 72.8 dB. Each DAC edge steps the virtual ground by about 0.175 V
       differential, which the linear model cannot show.
     - serious
     - Not removed. Each sine record now prints its harmonics and its SNDR without them. With the
       loop of doc/notes/sndr-margin.md the second harmonic is -77 dBc at tt, -69 dBc at slow and
       -70 dBc at fast; its cause is not found. Codes 001, 010 and 011 at tt give 70.7, 74.1 and
       68.5 dB (doc/notes/trim-window.md).
     - ``conversion`` prints ``hd2_dbc`` and ``sndr_without_harmonics_db``; ``make trimwindow``
       runs the codes either side at tt.
   * - J7
     - ``full_scale`` came from 256-bit densities, which only take the values 64/m V, one bit from the
       limit at fast, and moved by +-9 mV with the loop state at the window's ends.
     - serious
     - The density of each DC record is corrected by the change of the array's charge over its window,
       and full scale from the DAC currents times Rin is printed beside it.
     - ``agreement`` prints ``full_scale_v``, ``full_scale_raw_v`` and ``full_scale_dac_v``.
   * - J8
     - ``make convert`` failed in a fresh clone (no extracted core) and would have taken 40 minutes.
     - serious
     - ``make convert`` draws and extracts the core when its netlists are missing and runs a
       1536-clock record by default, in about 21 minutes on one core. No honest setting reached the
       10 minutes aimed at.
     - A fresh clone with an empty HOME.
   * - J17
     - ``model_sndr``'s 953 Hz tone was the kindest at fast; at 2.5 kHz with noise it gave 65.2 dB.
     - serious
     - ``sndr_db`` is the worst of four tones near 1, 2.5, 4 and 6 kHz.
     - ``model_sndr``.
   * - J18
     - A noiseless single-bit loop with a coherent tone falls into limit cycles, so a noiseless record
       can move by several dB with a small change.
     - minor
     - The model's figure for the same record and its chunk spread stand beside each transistor
       record. No dither was added.
     - ``conversion``.
   * - K1
     - The amplifier benches gave the array's cap1 pin as ``{vdd}``, a node of its own held at 0 V, so
       they ran at code 000. At code 010 the loop margin at fast is 60.7 degrees, not 65.7.
     - minor
     - The pin goes to ``vdd`` (doc/notes/bench-code-node.md).
     - ``loop_stb``, ``amp_ac``, ``cmfb_stb``, ``amp_swing``.
   * - K2
     - With the resonator and a larger Cp the model still gives 67.6 dB at fast and 68.2 dB at slow
       against the 69 dB aimed at, and the transistor record at slow 66.6 dB.
     - serious
     - Three attempts are recorded in doc/notes/sndr-margin.md; the fast corner is held by the passive
       pole at 4.7 kHz and by the DAC's reference noise below 1 kHz.
     - ``model_sndr``, ``conversion``.
   * - K3
     - The larger Cp raised the passive section's settling to about 160 us at slow, so the comparator
       bench's judged input had not settled within its 1.2 ms.
     - minor
     - Each step now gets 2 ms.
     - ``comparator`` at slow.
   * - K4
     - The bias core's mirror flicker passes the DAC's gate filter below its pole and, steered by the
       bit, puts 33 to 43 uV of skirts around the signal.
     - serious
     - The core's mirrors are four times larger in area; the steered DAC noise is 25 to 26 uV.
     - ``model_sndr`` prints ``dac_noise_uv``; ``startup`` holds the power-up row.
   * - K5
     - The exact-step model stalled the sequencer's Icarus bench, because its free-running grid
       drifted against the clock and every step needed a new matrix exponential.
     - minor
     - The grid restarts at every clock edge and the step matrices of four step lengths are kept.
     - ``seq_bench``.
   * - K6
     - With the resonator in place, the trim's RC deck with the section bypassed found no operating
       point for one mismatch draw and fell back to a railed transient one (RC error 2.9e7 %).
     - serious
     - The RC deck keeps the bypass off and ties the resonator pair's far ends to the opposite
       outputs, so the pair carries no current and the gain is the integrator's alone.
     - ``trim`` at tt and its five mismatch samples; a power-up run of the whole modulator with
       the pair is not built (``signoff/pending``).
   * - K7
     - The restart check read 95 uV against its 50 uV. A first-half run that stops at the middle
       takes other time steps than the whole run and already differs from it by about 30 uV there,
       and at reltol = 1e-4 the step control alone moves the integrator by up to about 60 uV.
     - minor
     - The second half restarts from the whole run's own state at the middle boundary, a triangle
       source puts a time point on every boundary, and the check runs at reltol = 1e-5
       (5.1 uV at tt).
     - ``restart`` at tt.
   * - K8
     - The trim transient at slow stopped twice on the simulator's gate-current NaN.
     - minor
     - The trim is rerun with up to two more settings, each changing the method and the tolerance.
     - ``trim`` at slow.

   * - K9
     - At ff, 1.32 V, 105 C with worst-case passives the comparator bench's judged input settles at
       0.967 mV, outside its 2%, so the resolve time there is not measured. The crossing margins
       that found no operating point before now converge (loop 59.7 degrees or more, CMFB 63.6).
     - minor
     - Not mended; listed in ``signoff/pending``.
     - ``make crossings`` (doc/notes/corner-crossings.md).
   * - L1
     - With a 1 ms supply ramp the DAC's fast-start timer released at 704 us at slow, with the
       supply at 0.76 V (519 us at tt, 343 us at fast), and the source current then crept back over
       10 to 19 ms. The startup bench's 100 us ramp and 600 us record did not show it.
     - serious
     - The path is held while the supply rises, sensed by a 6 pF capacitor's charging current, and
       released 1.0 to 3.7 ms after the supply stops (doc/notes/dac-fast-start-release.md).
     - ``startup`` ramps 1 us, 1 ms and 10 ms and records 20 ms after each; row ``bias_startup`` at
       every corner, and ``make crossings``.
   * - L2
     - An operating point of the integrator with its virtual grounds following its outputs, as in
       trim reset, found a second DC state at slow with both outputs at vss, and no run of the reset
       loop existed.
     - serious
     - No change was needed: the reset loop did not enter that state in any case run.
     - ``reset_loop`` (trim state applied during 1 us and 20 us supply ramps, on a running
       modulator, and from outputs and virtual grounds at vss) with row ``reset_loop_rails`` at
       every corner. Ramps longer than 20 us are not run on the whole modulator.
   * - L3
     - At ff, 1.32 V, 105 C the bias's CTAT device XMC sat at Vds 80 mV against a Vdsat of 137 mV,
       and full scale from the DAC currents moved by 3.5 to 5.5% from 27 to 105 C and by 7.8%
       between 1.32 and 1.08 V at ff, 105 C. Nothing judged full scale over temperature or supply.
     - serious
     - XMF lifts XMC's drain (98 mV or more above Vdsat), the core runs at W/L 4 with a cascode on
       XMN2 and XMN1 drained onto a shifted node (doc/notes/bias-ctat-headroom.md). The worst
       deviation fell from 9.01% to 3.98%; the +-3% aimed at is missed at 5 of 27 points, set by the
       DAC's reference copies, and stays in ``signoff/pending``.
     - ``make fullscale`` (27 points of process, temperature and supply, schematic).
   * - L4
     - In the loop at slow the amplifier's input pair had Vds 71 mV against a Vdsat of 86 mV, while
       XMD's comment claimed 0.15 V across it.
     - serious
     - A 135 kohm rhigh strip in series with XMD lifts the cascode gate; the pair keeps 61 mV over
       Vdsat at slow and 45 mV at ss with fast passives (doc/notes/amp-headroom-swing.md).
     - ``amp_ac`` prints ``pair_headroom_mv``; row ``amp_pair_headroom`` (at least 40 mV) at every
       corner, and ``make crossings``.
   * - L5
     - At ss, 1.08 V, 105 C the amplifier gave 49.7 dB at 0.4 V per side, 6 dB down at 0.338 V, and
       no bench ran that crossing.
     - serious
     - The second-stage PMOS are W/L 80 and the first-stage loads 1.5 um long: 66.7 dB at 0.4 V per
       side there, 61.1 dB at ff, 1.08 V, 105 C.
     - ``make crossings`` now runs ss_hot_low and ``amp_swing``.
   * - L6
     - ``signoff/pending`` listed a crossing without an operating point that converged at main.
     - minor
     - The row was dropped after a rerun of ``make crossings``.
     - ``make crossings``.
   * - L7
     - The overload and clock-duty records were made with the previous DAC cell.
     - minor
     - Both were run again with the present DAC, bias and amplifier: no lock-up at 0.45 V at slow, and 67.8 to 73.1 dB at 45% and 55% duty at tt and slow (doc/notes/overload-recovery.md, doc/notes/clock-duty.md).
     - ``make overload``, ``make duty``.
   * - M1
     - The datasheet said full scale held everywhere; over supply and temperature it spans 0.459 to
       0.551 V, outside ``full_scale`` at ss, 1.32 V and ff, 1.08 V, 27 C or below.
     - minor
     - Datasheet and ``signoff/pending`` give it.
     - ``make fullscale``.
