Design review
=============

The receiver plan, the Moipul receiver architecture, was reviewed before any
design work. Each finding below was worked as a concrete case at the worst
corner, and the plan was changed before the first circuit was drawn. The table
gives the case, its severity, the fix, and the test or run that covers it in
this project. Cases R1 to R5 come from a second review of the plan and were
checked against the first-cut circuits. Cases F1 to F6 come from a review of the
first cut's netlists and of the logs of its whole run, G1 to G5 from a further
review of the revised plan against the same logs, H1 to H12 from a review of the
drawn core by measurement, and J1 to J4 from a review of the offset loop that
the architecture's section "Revision after the drawn core" plans. Where a row
says open, the finding is not mended in this design, and the rows that would
show it stand unmet in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - L1 and the 50 ohm source are a DC path from RF_G to ground, so a gate
       biased from VB_LNA through 10 kohm sits near 5 mV and the LNA is dead.
     - fatal
     - MIM DC block Cblk between RF_G and M1's gate inside the LNA; shunt match
       elements return to the bias.
     - lna_ac (gain, S11 and lna_id_ma at every corner)
   * - D2
     - The squarer's own output current integrates over the 6 ns window; 1 mV of
       quad mismatch rails amp5t and the VTH trim can no longer see an echo.
     - fatal
     - Auto-zero of the differential and common-mode output current from -5 to
       2 ns with the LNA off, held on MIM caps.
     - frames at every corner and over 8 mismatch samples; frames prints the
       no-echo integral
   * - D3
     - Nothing sets the integrator common mode; a 2% mismatch between the NMOS and
       PMOS halves drifts 0.6 V in 6 ns.
     - serious
     - The same auto-zero nulls the common-mode current; VCM is low impedance.
     - frames prints the CORR common mode at 9 ns of every frame in its log
       (the "cm" column of each frame line)
   * - D4
     - The worst-corner signal budget was optimistic and the 7 ns echo reached only
       19 to 27 mV against a 30 mV margin.
     - fatal
     - Budget rebuilt at the latch instant for the 7 ns echo with an 80 mV floor.
     - detect at every corner; frames prints step_3ns_mv, step_5ns_mv and
       step_7ns_mv at every corner, whose weakest must reach the 80 mV floor
       (the README's results give where it does not); the model's detection
       map against input level and echo delay
   * - D5
     - Four drains at 250 uA give about 10 kohm per integrating node, so the 5 ns
       echo keeps 7% of its integral by 9 ns.
     - fatal
     - Weak-inversion squarer at tens of microamps with high-resistance outputs;
       node time constant at least 20 ns and droop at most 15%.
     - frames prints droop_3ns_pct. The 15% droop budget is not met: 57.3,
       98.6, -44.4 and 37.1% at tt, ss_hot, ss_cold and ff_cold in the run named
       in the README (open, H2)
   * - D6
     - StrongARM kickback dips VTH and AMP_OUT unequally while the latch decides.
     - serious
     - At least 1 pF of MIM on VTH, kickback isolation, threshold read at the latch
       instant.
     - kickback bench (kickback_mv, trip point with the real amp5t and VTH source)
   * - D7
     - The squarer keeps charging CORR after 9 ns, and EN_LNA falling rings the
       tank while the latch decides.
     - serious
     - Squarer current steered off CORR when INT falls; EN_LNA held to 9.5 ns.
     - frames prints hold_change_mv; the -20 dBm at 10 ns frame; the common-mode
       step of the integrating nodes at the strobe is described in the design
       notes
   * - D8
     - wake reads 0 ns for a dead LNA, powerup scores a railed AMP_OUT as two
       detections, and a failed meas keeps an earlier frame's value.
     - serious
     - Last exit from the 1 dB band with a failing figure for a low envelope; a
       no-input frame in powerup; one preset variable a frame with end-time and
       operating-point checks.
     - wake, frames and powerup as written; the circuit faults are pending
   * - D9
     - The wake-up budget left out the input network.
     - minor
     - Input network settling budgeted; mostly passive match with Q at most 2.
     - wake (lna_wakeup) at every corner
   * - D10
     - Two trim bits of 3.5% span 10.5%, not 12%.
     - minor
     - Steps of about 4%.
     - lna_ac prints trim_code and peak_ghz at every corner
   * - D11
     - On a 2-core machine the planned CPU time takes about 50 minutes.
     - minor
     - The frames deck does not grow, and each bench's CPU time is recorded.
     - CPU times in the README
   * - R1
     - Squarer shot noise: at 20 uA the output current noise integrated for 6 ns on
       50 fF is about 3.9 mV rms, which amp5t turns into tens of mV against the
       30 mV margin; noise added at the VTH source is filtered away.
     - serious
     - The frames, frames45, quick and recovery benches size the squarer's output
       current noise by .noise with the nodes integrating and inject it across
       CORR_P and CORR_N, where it arises, with the input noise at RFIN. The
       circuit fix (more integration capacitance and current) is open.
     - no_false_detect and detect at every corner, with the noise estimate in
       the loop; their mismatch rows are unmet and pending (H1)
   * - R2
     - A reset switch closed through auto-zero shorts the nodes whose current the
       loop must null, so 2 mV of loop offset leaves 0.5 uA.
     - serious
     - The reset closes only from 2 to 3 ns; auto-zero senses the high-impedance
       integrating nodes through current-memory cells.
     - corr_az (residual figures); frames no-echo integral
   * - R3
     - Auto-zero active from 9.5 to 12 ns winds up on the held echo and corrupts
       the next frame.
     - serious
     - Auto-zero only while EN_RX is high and EN_LNA, INT and STB are all low.
     - recovery bench: a -20 dBm echo at 5 ns, then a -40 dBm echo
   * - R4
     - wake ran one carrier phase; ringing in antiphase can push the envelope
       past the 1 dB band.
     - minor
     - wake runs the tone at 0, 90, 180 and 270 degrees and prints the longest
       settling time.
     - wake (lna_wakeup) at every corner
   * - R5
     - No bench showed the settling of the auto-zero loops; a ringing loop could
       freeze a different error from another start state.
     - serious
     - corr_az starts the auto-zero with both nodes 0.2 V above and below VCM, and
       with them 0.2 V apart in both directions, and prints the residual current
       of each; the memory cell is a first-order loop. The common-mode residual
       is 0.9 to 6.6 uA: the memory auto-zeroes each node at its diode level and
       integrates near VCM (open).
     - auto_zero_step_up and auto_zero_step_down at every corner;
       residual_diff_up_ua and residual_diff_down_ua printed by corr_az
   * - F1
     - The decision is noise-bound: the squarer's output current noise over the
       6 ns window gave about 70 mV at AMP_OUT against a 30 mV margin.
     - fatal
     - The step-to-noise ratio is bought with tank swing: 5.5 nH tank halves, 60 um
       input devices at 2.5 mA and a smaller trim raise the LNA gain by 8.5 dB,
       which multiplies the ratio by about 7. The margin is set from the noise,
       offset, spread and kickback allocation.
     - frames prints noise_mv (an estimate from injected noise sized by .noise) and
       step_to_noise at every corner and sample; detect and no_false_detect
   * - F2
     - At ss_hot the 3 ns and 5 ns steps missed the 80 mV floor, and droop was read
       from a single noisy draw.
     - fatal
     - Tank swing as in F1; budget figures are read from a noise-free run of the
       same frames.
     - frames prints step_3ns_mv, step_5ns_mv, step_7ns_mv, droop_3ns_pct and
       integral_5ns_mv from its noise-free run; detect at ss_hot
   * - F3
     - Over mismatch the no-echo AMP_OUT moved by up to 150 mV from frame to frame,
       because the auto-zero did not settle and slow bias nodes carried state.
     - fatal
     - VCM held by a buffer, so the correlator's dumps no longer build up over a
       frame train; the common-mode loop runs in idle, so the nodes no longer
       collapse at the start of each frame, and the idle presets are lvt, so
       they clear the nodes at ss_cold. The spread is 0.43 to 16.7 mV over the
       corners and 1.4 to 27.8 mV over mismatch on the extracted core (run of
       commit ae1102b): RESET still overlaps the end of the auto-zero and the
       memories cannot null the squarer halves' mismatch (open, pending rows
       noecho_spread and auto_zero_step_up/down; design notes, "Auto-zero: what
       this design's attempts showed").
     - noecho_spread and noecho_spread_mismatch (at most 10 mV, noise-free run);
       corr_az differential and common-mode steps
   * - F4
     - The integral moved 8 to 10 mV from 9.0 to 9.3 ns, so the decision was not
       taken on the level the trim read.
     - serious
     - The latch instant is the comparator's own, after the hold edge; the trim
       reads AMP_OUT at 11.0 ns. The hold gate is driven hard enough to fall
       before EN_LNA does, so the squarer no longer integrates the LNA's turn-off.
       AMP_OUT minus VTH at the latch instant is printed for every frame.
     - frames prints hold_change_mv and, for every frame, AMP_OUT minus VTH at the
       latch instant
   * - F5
     - The leaf schematics were grids of labelled devices without wires.
     - serious
     - All leaves redrawn in their topology with wires and port labels; the
       correlator is five sheets (squarer, bias and common-mode loop, phase
       logic, memory twice) joined by wires.
     - the schematics; netlists compared as sorted device lines before and after
       each redraw, the correlator also with netgen (197 devices, circuits match)
   * - F6
     - The whole sign-off took 324 CPU minutes because noise sources set a 10 ps
       breakpoint over the whole run.
     - serious
     - Noise only where it reaches the decision, on a grid of 9.73 ps steps while
       an echo is present, 38.92 ps while the LNA is on and 97.3 ps through the
       auto-zero, entered through behavioural pwl() sources that set no
       breakpoints; decks without noise run at reltol 2e-4 with a 100 ps step
       cap, and a mismatch sample's noise-free deck stops after the spread
       frames. The power-up deck, which carries the logic and with it trtol 1,
       runs at the default reltol, and signoff runs at most six simulations at
       once: 95.4 CPU minutes and 17.7 minutes on 8 cores in the run of commit
       0c19047, with the model, the logic bench and the flow.
     - the user time of the whole run, recorded in the README
   * - G1
     - Squarer current cannot buy the step-to-noise ratio in moderate inversion,
       and a wider squarer loads the tank.
     - fatal
     - Tank swing as in F1; the squarer's load on the tank is not increased.
     - frames (noise_mv, step_to_noise); energy at tt
   * - G2
     - A first-order memory auto-zero freezes about T/(2 tau) of the window's noise
       variance, plus kT/C of its hold capacitors.
     - serious
     - The frames benches inject the squarer noise through the auto-zero as well,
       so the memory freezes it as the circuit would. The hold capacitors' kT/C
       has a per-frame current source in the runner, set to zero until the
       memory is resized; the slower final auto-zero phase is open.
     - frames noise_mv, which includes the frozen term
   * - G3
     - The auto-zero's time constant on several hundred fF left half of its start
       error, and the reset switch settled only 60 to 87%.
     - serious
     - Memory gm, hold capacitance and reset switch to be sized with the node
       capacitance; thirteen recorded sizings of the memory, and five attempts
       on the common-mode loop, the phase logic and the memory in this design,
       did not meet the residual (design notes); open.
     - auto_zero_step rows at every corner; corr_az's differential steps
   * - G4
     - The 30 mV margin was over-allocated once the comparator's own offset stays
       after the trim.
     - serious
     - Margin of 0.2 V from the allocation; the spread is read without noise.
     - no_false_detect and its mismatch row; noecho_spread
   * - G5
     - The plan's timing text still closed the reset during auto-zero.
     - serious
     - Reset closed only from 2 to 3 ns, as built.
     - corr_az and frames
   * - H1
     - The squarer's differential output current with no input has a sigma of
       about 6 uA, mostly from the NMOS quad; the memories remove about half of
       it, and the no-echo AMP_OUT spans 0.13 to 1.79 V over the 8 samples.
     - fatal
     - Open: an offset loop through amp5t replaces both memories (the next
       design step).
     - detect_mismatch, no_false_detect_mismatch and noecho_spread_mismatch,
       unmet and pending; frames prints the no-echo AMP_OUT of every sample; the
       model's yield record draws 200 parts from the samples' offset spread
   * - H2
     - The squarer's output cascodes are in triode at the slow corners behind
       the series steering switches, so the node time constant is 1.8 to 4.5 ns.
     - fatal
     - Open: the next design step steers at the cascode gates.
     - frames prints droop_3ns_pct at every corner (unmet, D5)
   * - H3
     - ready fails at ss_cold because VCM is at 0.35 V when the first frame
       starts.
     - serious
     - Open: the next design step.
     - ready, unmet and pending at ss_hot and ss_cold
   * - H4
     - The logic took COMP at the 10 ns clock edge, 5 to 100 ps after the latch
       resolved at the slow corners.
     - serious
     - CLK rises 5 ns after transmit, so COMP is taken at 15 ns and DET is high
       from 15 to 25 ns. The flow's SDC takes COMP's arrival from the slowest
       COMP rise that the frames bench prints at the four corners, with margin.
     - frames prints comp_rise_ns at every corner; flow_setup and flow_hold;
       logic_bench checks that COMP is taken only in the cycle after the strobe
   * - H5
     - The comparator's preamplifier runs across the hold edge, so the decision
       weighs a level that the trim does not read.
     - serious
     - A long-channel strobe input starts the preamplifier after the hold edge
       has settled, and the latch 1.2 to 2.4 ns after STB. Once decisions
       followed the held level, detect at ss_hot fell from 6 to 2 of 6, since
       its echoes' steps sit under the margin there.
     - ready at ss_hot (met only with VTH trimmed after power-up); the
       overload bench's rows at tt, -20 C, 1.89 V and at ss_hot; detect at
       ss_hot (pending)
   * - H6
     - ngspice lowercases the co-simulation's path, so in a folder whose path has
       a capital letter the logic did not load, DET stayed low, and the
       false-detection rows passed with zero counts.
     - serious
     - moipul_rx loads the logic by a relative name from the run folder, where
       the runner copies it and runs ngspice; the runner refuses a log with
       "Unable to open input file" or "mismatched XSPICE/co-simulator", and a
       deck whose logic is not built.
     - the runner tests: the logic loads in a folder with capitals, the same
       deck without it fails, and a missing build fails; make demo from a path
       with capitals
   * - H7
     - The LNA and correlator block benches take their bias from ideal sources.
     - serious
     - Open: the next design step feeds them from bias_gen.
     - lna_wakeup, s11, the rejection rows and lna_stability as rerun then; the
       datasheet's plots already use bias_gen
   * - H8
     - The VCM buffer and the common-mode loop have no stability shown.
     - serious
     - Open: the next design step adds a phase-margin row for each loop.
     - none yet
   * - H9
     - The receiver missed ready at five of six crossed corners.
     - serious
     - Open: the crossed corners are rerun after the next design step.
     - make crossed, with its misses in the design notes, "Crossed corners"
   * - H10
     - The whole run took 88 to 98 CPU minutes before the model, the logic bench
       and the flow.
     - minor
     - The new benches are short (model 4.9, flow 2.1 CPU minutes), the trim
       searches of wake and lna_stab run at 4 GHz alone, and the counting decks
       keep a 1 ns step cap; 95.4 CPU minutes in the run of commit 0c19047,
       102.0 in the run before it with a 100 ps cap in every deck, and 117.6
       in a run of the same benches at commit 3da9952, on a slower machine
       (over the limit; the margin is open).
     - the user time of the whole run, recorded in the README
   * - H11
     - A typical or fast part at 85 C detects 2 of 6 echoes or none, because the
       integrating nodes leak.
     - fatal
     - Open: the PMOS stack runs in triode at the hot part's higher IB_CORR;
       eight attempts reached 20 ns only with 25% less IB_CORR, which upset
       the common-mode loop or the decision.
     - detect_hot_typical, detect_hot_fast and detect_spaced (pending)
   * - H12
     - The comparator's preamplifier carries state from one frame to the next, so
       the 50 ns benches are optimistic against the 1 us frame spacing.
     - serious
     - MR1 and MR2 hold the preamplifier's outputs at VDD between strobes.
     - ready at ss_hot; detect_spaced, at 1 us spacing at ss_hot (pending)
   * - J1
     - A correction injected into the output nodes keeps flowing after the hold.
     - fatal
     - Open: the offset loop of the next design step injects at the cascode
       sources.
     - none yet
   * - J2
     - A one-integrator offset loop cannot meet range, noise, phase margin and
       energy together at ss_hot.
     - fatal
     - Open: a two-integrator loop with a zero in the next design step.
     - none yet
   * - J3
     - A fast loop freezes about ten times the window's own noise variance.
     - serious
     - Open: a slow final phase in the next design step.
     - none yet
   * - J4
     - 0.5 pJ of correction current carries less than a 3 sigma part needs.
     - minor
     - Open: a correction range of 18 uA each way in the next design step.
     - none yet
