Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it. Each fault found is kept
below with its failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the converter common mode fixed 0.8 V below VDD, the integrator's NMOS tail node falls to about 0 V at
       ss_cold (1.62 V, res high), so its gm, current limit and gain collapse, and the common mode reaches 1.26 V at
       ff_hot.
     - serious
     - The common mode sits about 0.35 V below VDD at the null: 0.22 V across the shared resistor and 0.12 V across
       R1 and R2, so only about 0.05 V moves with the resistor corner.
     - ``integrator`` bench prints the tail node (``tail_v``: 0.77, 0.56 and 0.99 V at tt, ss_cold and ff_hot);
       rows function and integrator_offset. Covered now on the schematic.
   * - DR2
     - A five-transistor OTA cannot drive VREG below its own tail node (0.3 V at tt, 0.55 V at ff_hot), so the VGA
       range swept from 0.2 V to VDD - 0.2 V was never reachable, and the loop model had no output limit.
     - serious
     - Balanced OTA with a mirrored output. The ``vga`` bench finds the integrator's reach in the same deck and
       measures the gain range over it.
     - Row vga_range, covered now. The model takes the integrator's measured current against input and VREG,
       which holds its reach (row loop_settle), covered now.
   * - DR3
     - The channel bench preset VREG near lock and judged 20 us against a 3 to 10 us loop, so a dead or inverted
       integrator could pass.
     - serious
     - The channel run starts at least 8 points below the band at every corner, the power-up run starts above it
       after a supply ramp, and each judges 1,000 samples or more after three loop time constants.
     - Rows function and function_typical, covered now.
   * - DR4
     - Decisions land at STROBE + tau_r ln(V/v_od), so small overdrives resolve late, rising MAG edges lag falling
       ones and the converter reads the duty 0.3 to 1.3 points low.
     - serious
     - A, B and S are retimed by flip-flops on the fall of PH2, so every transition is at one instant.
     - Rows null and model_agreement on the extracted converter, covered now.
   * - DR5
     - The offset budget counted the input pair only. The Lewis-Gray latch pair's mismatch reaches the input
       multiplied by Vov/Vds of the triode inputs (3 to 6), giving 8 to 34 mV with 1 to 4 um2 latch devices.
     - serious
     - Every matched device is budgeted, latch devices are 20 um2 or more and VCMC is low so that Vov/Vds stays
       near 1.
     - Rows offset_pos, offset_zero, offset_neg, resolve and power, on the extracted comparator. The first
       comparator missed the offset rows (7.99, 10.84 and 7.61 mV), and the clock switches and input pair were
       moved and resized (design notes, comparator offset). Covered now.
   * - DR6
     - Both planted circuit faults sat in the drawn core, so once the core is extracted a schematic patch either
       changes nothing or breaks the extraction match.
     - serious
     - One fault is in the ladder, which stays schematic (RH and RL exchanged). The R1/R2 fault patches the
       schematic now and will patch the layout script once the core is drawn.
     - The faults check. The R1/R2 fault, which patches the schematic and the layout script, is caught by row null
       on the extracted converter. The ladder fault was caught by row quantization (53 to 59 errors in the CI run
       of 732d52e) and is now judged by the drawn core's decisions row, 2 wrong outputs of 16 at every corner, to
       save CPU. Covered now.
   * - DR7
     - A power-up from VREG at a rail needs 6,000 to 14,000 periods, beyond the 30-minute run limit, and the run
       times summed past the CI budget.
     - serious
     - No transistor run starts from a rail. Both converter duties go in one run. Run lengths are sized from the
       measured samples per minute, long runs carry ``minutes`` and start first.
     - CI wall time printed by ``.ci/run``; run times listed in the README. The 200 core-minutes, counted on the
       slower machine, are not met and stand open in ``signoff/pending`` (design notes, CPU budget).
   * - DR8
     - A settling figure defined on the mean of 16 records still jitters by 0.5 point and its worst excursion
       reaches 1.9 points against 1.0 left in the budget.
     - serious
     - MAG duty is counted over 4,096-sample windows stepped by 1,024, as the monitor counts it.
     - Row loop_settle and the window counter's tests in ``tests/test_model.py``, covered now.
   * - DR9
     - Three sampling capacitors load the VGA with about 0.5 pF a side and the comparator-side node still holds
       about 0.8 of the previous sample, so the previous sample's residue at the VGA reaches 24 mV after PH1.
     - serious
     - PH1E resets the comparator-side node 0.3 ns before PH2 falls, while the input node is still on its
       reference, so that charge goes into the taps and cancels. The VGA is sized for three time constants in PH1.
       The quantizer's ideal is the VGA output at the sampling instant.
     - Row quantization, covered now on the schematic with the aperture measured in the run (DR17). The bench
       prints the samples judged at each threshold and the largest error of the sampled value against the ideal
       (``sample_error_mv``).
   * - DR10
     - The loop gain spreads about 13 times across lock points and corners, so an RC pole placed from the slowest
       case lands inside the fastest loop's band.
     - moderate
     - VGA slope within four times over the lock range, RC pole at 0.5 to 1 MHz placed from the fastest case, loop
       time constant 1.5 to 6 us.
     - Row loop_stability, taken at the steepest lock point of both input levels and both offset bounds, covered
       now (DR35).
   * - DR11
     - The R1/R2 budget left out the resistor heads. With 1 kohm units 1 um wide the null's 3 sigma is 0.51
       points.
     - moderate
     - Units of about 4.1 kohm at 2 um width, 19 units (12 in R1, 7 in R2), converter current about 6.6 uA.
     - Rows null_mismatch and null_mismatch_stretch, covered now on the schematic with the converter driven from
       its flip-flops (DR20). On the extracted layout they *wait* for the drawn core.
   * - DR12
     - With a true offset sigma of 4.0 mV a 30-sample estimate exceeds 4.0 mV for 47% of seed sets.
     - moderate
     - Design for 3.2 mV or less.
     - Rows offset_pos, offset_zero, offset_neg, run now and open (see DR5).
   * - DR13
     - With VREG held at one value the comparators see 100 mV rms at tt but about 40 mV at another corner, so few of
       the 100 samples test the outer thresholds.
     - moderate
     - The quantizer bench finds its own VREG at each corner with a short AC search.
     - Row quantization; the bench prints the count judged at each threshold. Covered now.
   * - DR14
     - The phases summed to 9.4 ns, and the ends of the gain window (res low and cold, res high and hot) are
       crossings that no CI run covers.
     - moderate
     - Phases of 4.75 and 0.25 ns. The vga bench is run once at both crossings outside CI.
     - ``make crossings``, run once and stopped at its first failure (no converter null at ss_cold_reslow), results
       in ``doc/design_notes.rst``. ``make crossings`` has since run to the end, and the ``loop_model`` bench was run at
       both crossings on the changed integrator (design notes, crossing runs). Covered now.
   * - DR15
     - The loop model applies an assumed integrator offset sigma of 1.0 mV and no bench measures it. An OTA with
       3 mV sigma would put the loop 1.2 points further off while every row stays green.
     - serious
     - A fixed-seed 30-sample mismatch run of the integrator, loaded as in the channel, holds its offset sigma to
       the 1.0 mV that the budget assumes (project row integrator_offset). The model is to take the measured mean
       plus and minus 3 sigma at its corner.
     - Row integrator_offset, covered now at every corner. The model takes the integrator's nominal current table
       at its corner and adds plus and minus 3 mV (DR25), covered now.
   * - DR16
     - Offset sigma 8.5 and 7.4 mV on the outer comparators at tt, single samples of 16 mV on the sign comparator.
       The latch and clock NMOS (W/L 320 and 267) swamp the triode input pair (W/L 18), so the latch's mismatch
       reaches the input multiplied, and VCMC had to rise to 1.0 V for ff_hot.
     - serious
     - Measure each matched group's share of the offset, then resize within the Lewis-Gray topology so that the
       input pair dominates, for 3.2 mV sigma.
     - Rows offset_pos, offset_zero and offset_neg. The shares were measured (design notes, comparator offset): the
       clock NMOS above the latch gave 6.5 mV and the small source-clearing switches 3.9 mV. The clock switches
       now sit below the latch NMOS, the clearing switches are gone and the input pair is 18/1. The 30-sample run
       at tt gives 1.83, 2.63 and 2.07 mV with the search of DR22 (schematic, ``signoff sim``), resolve 1.40 ns
       at ss_cold.
   * - DR17
     - The quantizer's ideal was taken where PH1E falls through 0.75 VDD, a fraction fitted on one run. The sample
       is taken 0.18 to 0.70 ns before PH1E's midpoint depending on the corner, so the landed misses (3, 4 and 0 at
       tt, ss_cold and ff_hot) came from the reference instant.
     - serious
     - The quantizer bench measures the aperture on the sign comparator in the same run, with ramps through zero
       in both directions at the IF's steepest slope, each after full-scale levels of both signs, read from the
       comparator's held sample, and judges every IF sample there. It prints the largest sampled-value error and
       fails when fewer than 80 samples, or fewer than 10 near either outer threshold, are judged.
     - Row quantization at every corner (``tests/test_quantizer.py`` for the measurement), which the ladder fault
       failed with 53 to 59 errors in the CI run of 732d52e. Covered now on the extracted comparators.
   * - DR18
     - Nothing judged the closed-loop runs' starting duty and the gain searches never checked their result, so a
       run that started inside the band would pass with a dead loop. The check, once added, found the ss_cold
       channel search ending 93 dB from its target on a false operating point (DR28).
     - serious
     - Project rows channel_start (at most 24.8 %) and powerup_start (at least 48.8 %) on the duty counted over
       the first 100 samples, gain searches (channel, power-up and quantizer) that stop the run when they end more
       than 0.5 dB from their target,
       and a duty measurement that refuses a record ending more than a period early.
     - Rows channel_start and powerup_start; ``tests/test_channel.py``. Covered now.
   * - DR19
     - Every probe of the speed and offset benches is one decision from the operating point, so the memory of an
       opposite decision is never seen.
     - serious
     - Every probe of both benches follows a full-scale decision of the other sign in the same transient; the
       speed bench finds the trip point after each history, prints the shift as ``memory_mv`` and times resolve
       from the probe's STROBE edge. The memory was 3.1 mV at ss_cold on the first comparator and is 1.9 mV on the
       resized one.
     - Rows resolve, offset_pos, offset_zero and offset_neg, on the extracted comparator. The offset search's
       histories were later found to flatter the offsets (DR42). Covered now.
   * - DR20
     - The converter staircase sat 20 mV from fixed thresholds (lost at ss_cold_reslow and in mismatch sample 7),
       started from a different state at each corner, and read the duty as MAG's time above VDD/2. Every MAG toggle
       moves charge between R1 and R2, so the null depends on the toggle rate.
     - serious
     - The converter is driven from its own retiming flip-flops by digital patterns at the IF's toggle statistics,
       each window starting near its settled state. The null is in counted duty, the charge per toggle is measured
       from two windows of equal duty, and a settling ratio outside 0 to 0.9 voids the run.
     - Rows null and null_mismatch (all 30 samples measured); the converter tests in ``tests/test_measure.py``.
       Covered now on the extracted converter.
   * - DR21
     - The ladder taps sagged within each period as the sampling capacitors' charge landed on them: rh - rl fell
       from 88.0 mV at the sample to 85.2 mV at STROBE at tt, more than half the 5 mV guard.
     - serious
     - A 4 pF MIM capacitor across RH and RL, where the charge leaving one tap enters the other. The quantizer
       bench prints the droop during the decision and judges each sample against the span at its instant.
     - Row quantization; the bench's ``droop_mv`` (0.61, 0.47 and 0.69 mV at tt, ss_cold and ff_hot). Covered now.
   * - DR22
     - The offset bench counts an undecided step among its first four bisection steps as an error, and the sign
       comparator's first probe sits on its own trip point, so one metastable step voids a sample.
     - moderate
     - The window lies 0.025 mV high, so no probe falls on 0 mV, and an undecided probe is decided again
       0.025 mV higher; a second undecided probe, a wrong full-scale decision or a trip point at the window's edge
       prints an error.
     - Rows offset_pos, offset_zero and offset_neg (all 30 samples give figures). Covered now.
   * - DR23
     - A power-on from 0 V with the input coupling capacitors discharged has not been shown; VCMI charges 10 nF
       through about 60 kohm.
     - moderate
     - A cold power-on run outside CI, recorded, and the power-on time stated.
     - ``make cold-power-on`` at tt (schematic): in the band about 0.7 ms after the supply, set by the coupling
       capacitors' 1.2 ms time constant (design notes, cold power-on; README). Other corners and levels were
       not run.
   * - DR24
     - The landed sign-off took 52 to 54 minutes on 8 cores, about 300 core-minutes, against 200. A 2-core CI
       machine would pass its 120 minutes.
     - serious
     - IF records as behavioural sources, shorter closed-loop runs, a converter bench of its own flip-flops and
       clock drivers, a shorter quantizer run, and each bench's CPU time listed in the README.
     - The whole sign-off run of CI, whose time .ci/run prints (32 minutes on 8 cores, about 155 core-minutes,
       in the last run); the README's table of run times. Covered now.
   * - DR25
     - A bench without samples cannot draw the integrator's mismatch, so a model bench would take 0 mV of offset.
     - serious
     - The model takes the nominal offset plus and minus 3 mV, the bound that row integrator_offset holds.
     - Row loop_settle, covered now.
   * - DR26
     - Under the R1/R2 fault no window ever enters the band, so the settling figure would have no value and the
       fault would count as a crash.
     - serious
     - A record that never settles reports its own length; the converter's null is extrapolated outside its
       bracket.
     - The faults check: the R1/R2 fault fails row null (62.6 % printed) and row loop_settle (400 us, the record's
       length). Covered now.
   * - DR27
     - A phase margin from the RC pole alone ignores the OTA's mirror poles near 1 MHz, about 15 degrees at the
       fastest loop.
     - moderate
     - The model takes the integrator's own AC response at the corner.
     - Row loop_stability, covered now (DR35, DR40).
   * - DR28
     - At ss_cold the whole channel's operating point ended true gmin stepping on a false solution (IBIAS at
       10 mV with 10 uA flowing into it, VCMI at 25 mV), so every gain search read -90 dB and the landed channel
       run at ss_cold started from an unintended VREG.
     - serious
     - A 1 Tohm shunt on every node (``rshunt=1e12`` in the configuration's spice options) lets dynamic gmin
       stepping converge at every corner.
     - The gain-search checks of the channel and power-up benches (DR18), which stop a run whose search misses.
       Covered now.
   * - DR29
     - The drawn core loads each clock line with 98 to 267 fF and the SR latch's outputs with about 30 fF, against
       15 fF and a few fF in the schematics, so the retimed decisions missed the fall of PH2 at ss_cold (6 wrong
       outputs of 16 in the core's own bench).
     - serious
     - The clock generator's PH1, PH2 and STROBE drivers and the comparator's latch-chain inverters and NAND gates
       are two to three times wider.
     - Row decisions of ``signoff/core.toml`` (no wrong output at tt, ss_cold and ff_hot). Covered now.
   * - DR30
     - On the extracted comparator the nominal trip points read 6.3, 10.1 and 13.7 mV at tt instead of -1.3, -0.1
       and 1.3 mV: outl and outr differed by 3.7 fF and the equalizer's gate riser coupled 0.9 fF more to outr.
       The stacked comparator (DR31) again left outl 0.72 fF over outr and tn 0.9 fF over tp (-3.3, -1.7 and
       0.1 mV at tt).
     - serious
     - Mirrored track spans for the pairs with short trims (now outr and tp, 8 um each), and the equalizer drawn as
       two mirrored halves. The extracted trip points read -0.9, -0.1 and 0.1 mV at tt, -1.9, 0.7 and 2.1 mV at
       ss_cold and -0.1, -0.1 and 0.1 mV at ff_hot.
     - ``comparator_offset`` prints the nominal trip points at every corner in CI, now on the comparator's
       extraction, and row quantization fails on a trip point more than 5 mV off. Covered now.
   * - DR31
     - The two-row comparator's wiring was heavy: 26 fF on xp and xn, 30 fF on tp and tn, 360 fF of clock lines,
       and its extracted view showed a history effect of 7.5 to 11.3 mV. With that view the channel drew 2.39 mW
       at tt against 2.0 mW, and the quantizer bench at ss_cold found no aperture.
     - serious
     - The comparator is drawn in five stacked rows (80 by 88 um), with the sampling row's rails under it, and its
       latch is halved. Its clock lines hold 165 fF, xp 23 fF and tp 24 fF, and the history effect reads 1.4 mV at
       ss_cold on the extracted view.
     - Rows resolve, quantization, power and the offset rows, judged on the comparator's extraction in every bench
       of ``signoff/digitizer.toml``. Covered now.
   * - DR32
     - With the comparator's extraction the quantizer bench at ss_cold judged 1 of 89 samples wrong (-4.97 mV read
       positive): tp - tn was still 7.8 mV from zero as STROBE rose, because the 2 um PMOS that alone conducts near
       VDD set a 0.5 ns time constant on tp, and the value left on it follows the IF's slope, so a decision moved by
       several mV between samples of opposite sign.
     - serious
     - The reference switches' PMOS halves are 4 um. The run then judges no sample wrong, and its largest
       sampled-value error falls from 3.2 to 1.7 mV.
     - Row quantization at every corner on the extracted comparator. Covered now.
   * - DR33
     - The quantizer's aperture search fitted the sampler's gain where PH1E falls, where the full-scale probes are
       still recovering from the previous kick, and demanded one crossing of each ramp within 1.5 ns of that
       instant: on the extracted comparator it stopped the run at ss_cold (the crossing lay 2.03 ns early) and at
       tt (a ramp passed its value again in the sampler's kick).
     - serious
     - The search starts from the delay at which one line fits every probe's held value best, fails when that lies
       at the search's 3 ns edge, and takes the crossing nearest its estimate.
     - Three pytest cases in ``tests/test_quantizer.py``, each failing on the old search; row quantization.
       Covered now.
   * - DR34
     - Magic's extraction of the comparator (each finger a device, 310 capacitors) made the channel bench cost 29
       minutes of CPU at tt against 23 on the schematic, which would put CI over its 200 core-minutes.
     - moderate
     - ``tools/reduce_netlist.py`` merges the fingers, drops shorted dummies and splits couplings under 0.25 fF
       to VSS; signoff simulates that netlist as the comparator's own extraction after checking it against the
       schematic and Magic's capacitance. Two clean-clone runs still added up to 191 and 201 run-minutes, so the
       comparator benches now read the SR latches and end at 17 ns (the offset run 30 instead of 35 minutes).
     - pytest cases in ``tests/test_reduce_netlist.py``; the reduced and the full extraction agree within 7 ps on
       resolve and 0.2 mV on the trip points (design notes). Covered now.
   * - DR35
     - The VGA rises 70 to 75 dB/V at the -10 dBm lock points, so with 15 pF the loop crossed over at 202 kHz (tt)
       and 209 kHz (ss_cold), where the converter's pole and the OTA left 49.2 and 45.4 degrees of phase margin
       against 60 (``loop_model`` bench, first run).
     - serious
     - The margin is taken at the steepest lock point over both input levels and both offset bounds. The
       integrating capacitor is 22.5 pF and the OTA's PMOS mirrors faster (DR36): 69.1, 66.5 and 74.1 degrees at tt,
       ss_cold and ff_hot. The channel and power-up runs were made again on the changed loop.
     - Row loop_stability at every corner; rows function and function_typical. Covered now.
   * - DR36
     - At ff_hot the -20 dBm lock point lies 0.28 V below VDD, where the OTA's output PMOS (saturation voltage about
       0.26 V) had left saturation: the OTA balanced at 7.3 mV, the loop sat 2.2 points low with the offset at
       -3 mV, and no record settled (``settle_us`` 400 us).
     - serious
     - PMOS mirrors at three times the W/L and 10 um length, which halves their saturation voltage for the same
       offset share per unit length: every ff_hot record settles within 82 us, and the offset sigma reads 0.70 to
       0.76 mV against 1.0 mV.
     - Rows loop_settle and integrator_offset at every corner. Covered now.
   * - DR37
     - With an OTA gain of 49 to 52 dB the loop settles below the converter's null wherever VREG sits away from
       mid-supply, which a gm with a fixed offset does not show.
     - serious
     - The model's integrator is its output current against input differential and VREG from DC sweeps at the
       corner, and the bench prints the static error at each lock point (-0.96 to +0.33 points at tt, -1.3 to
       +0.2 points at ff_hot).
     - ``static_error_*`` figures of the ``loop_model`` bench; row loop_settle. Covered now.
   * - DR38
     - Nothing compared the model's loop with the transistor loop, so a model that missed an effect would still
       pass its rows.
     - serious
     - ``make loop-check`` runs the model on the channel bench's record from its preset at each corner and holds the
       last 1,000 samples' duty within 1 point and the final VREG within 20 mV of the channel runs of the last
       sign-off run; it fails when those runs are missing.
     - ``make loop-check``, outside CI: 0.8 to 0.9 point and 0.1 to 14.8 mV at the three corners (design notes).
       Covered now.
   * - DR39
     - The sampler attenuates the signal about 2 to 1 into the comparator's gate, so a ``.noise`` estimate at the
       latch understates the noise referred to the VGA output twice over.
     - moderate
     - The ``loop_model`` bench measures the sampler's charge gain (0.51 to 0.56) and the sampling capacitance in the
       same run, refers the latch's ``.noise`` estimate through that gain and adds the sampled kT/C of both
       capacitors, printing each part.
     - ``comparator_noise_*`` figures of the ``loop_model`` bench. Covered now.
   * - DR40
     - The integrator's phase lag was read through the 40 kohm and 2 pF that stand in for the converter, which the
       converter's own response already holds, so the loop's margin counted that pole twice (19 against 11 degrees
       at 200 kHz on the changed OTA).
     - moderate
     - The model's integrator deck drives the OTA's inputs stiffly; the converter's deck loads the converter with
       the integrator's input.
     - Row loop_stability. Covered now.
   * - DR41
     - Under the R1/R2 fault the ff_hot loop locks at VREG 1.895 V, outside the VREG points where the integrator's
       AC response was simulated, so the bench stopped with an error and the fault counted as a crash (clean-clone
       CI run of 2c9c434).
     - serious
     - The response is simulated over the whole reach, and a loop with no lock point or no unity crossing leaves
       only its phase margin unprinted, which fails that row, while the settling figure stands.
     - The faults check: ``settle_us`` 400 us under the fault at every corner. Covered now.
   * - DR42
     - The offset search made every probe above the threshold follow -200 mV and every probe below follow +200 mV.
       The trip point moves against the last decision by about 1.1 mV, so that history helped each probe and the
       search read the trip point nearer the threshold by half the memory. In the CI run of e10fa14, 11 of 30
       samples of the +90 mV comparator read -0.075 mV, and the sigmas read 3.18, 2.12 and 2.64 mV.
     - serious
     - Each trip point is found after a -200 mV level at all three comparators and again after +200 mV, and the
       offset is the mean of the two; the bench prints the difference as ``memory_*_mv``. The 30-sample run at tt
       reads 3.49, 2.55 and 3.95 mV.
     - Rows offset_pos, offset_zero and offset_neg; the comparator offsets of the ``loop_model`` bench. Covered now.
   * - DR43
     - SIGN and MAG change 1.3 to 3.1 ns after CLK rises. A monitor clocked on the same edge would capture them
       with 1.3 ns of hold margin at ff_hot before its clock tree's insertion delay, and an SDC that treated them
       as flip-flop outputs on the monitor's clock (2 ns late at most) would time a window that the channel does not
       give.
     - moderate
     - The monitor is clocked on the fall of CLK, and its SDC gives SIGN and MAG an input delay of 6.0 to 8.5 ns
       against that edge, from the MAG edges of the channel runs at every corner.
     - Rows logic_setup and logic_hold. Covered now.
   * - A1
     - Aggressors swung between minus and plus full scale would read zero crosstalk for any ladder, because RH
       feeds the P side of the +90 mV comparator and the N side of the -90 mV one, so a sign change only
       exchanges their roles on the same taps. The disturbance that matters depends on MAG: at an inside sample
       both losing regeneration kicks land on RH and both winning kicks on RL.
     - serious
     - The three aggressors of ``array_decisions`` step together through +45, +200, -45 and -200 mV, so every
       step between inside and full scale occurs in both directions, and the droop is judged on every branch over
       every sample.
     - Rows array_droop_mv and array_crosstalk_mv at tt, ss_cold and ff_hot. Covered now.
   * - A2
     - A fault that exchanged one slice's taps in ``array`` would leave ``array_decisions``, which wires its cores
       to the ladder in its own deck, unchanged, and an exchanged aggressor at full scale still reads MAG high.
     - serious
     - ``array_ladder`` has one RH/RM/RL branch triple per slice, used by both the bench and ``array``. The fault
       exchanges slice 1's RH and RL branches inside ``array_ladder``, and every channel's SIGN and MAG are judged
       on every sample.
     - The faults check of ``signoff/array.toml``: 22 wrong outputs, the aggressor's inside samples, at every
       corner. Covered now.
   * - A3
     - The array's CI cost was counted on the faster machine and without its fault reruns, and a whole-array
       quantization run would cost four quantizer circuits, while the whole run already stood at 140 to 220
       core-minutes against 200.
     - serious
     - ``.options klu`` in the transient decks pays for the array bench and its fault reruns, both measured side by
       side on one machine. The array's closed loop and its power per channel run outside CI (``make
       array-loop``).
     - Side-by-side clean-clone runs of 24d680b and ca5e871: 77.7 and 79.8 run-minutes, KLU and the core bench's
       step limit saving 11.2 and the array bench costing 13.3 (design notes, CPU budget). Still open: row
       cpu-budget in ``signoff/pending``.
   * - A4
     - Every slice of the array's closed loop started by the channel bench's rule would place the -10 dBm slice at
       about 32.6 % duty, the band's lower edge, so a stalled integrator there would pass.
     - serious
     - The -10 dBm slice starts from its lock gain plus 4 dB (about 57 %), the others from 2 dB or 1 dB (at least 8
       points below the band), and each slice's starting duty is printed and judged.
     - ``make array-loop``: rows array_loop_start_0 to array_loop_start_3 of ``signoff/array_loop.toml``. The first
       run started the -10 dBm slice from 6 dB, only 2.6 dB above its lock, at 40 %. From 9 dB it read 53, 52 and
       57 % at tt, ss_cold and ff_hot, and the other slices 0 to 8 %. Covered outside CI.
   * - A5
     - Victim samples at fixed voltages would sit at the wrong distance from thresholds that move with the corner
       (span about 99 mV at ss_cold and 82 mV at ff_hot), and one slice's IBL feeding the whole ladder would hang
       every channel's thresholds on one bias input.
     - moderate
     - The victim's levels are multiples of its own span, measured after the lead-in of the same run, and the
       bench prints their smallest distance from the thresholds at the decisions (``victim_distance_mv``). The
       string current is the sum of the four slices' shares, and the datasheet gives the taps with one share
       missing (``array_ladder_bias``).
     - ``victim_distance_mv`` in every ``array_decisions`` run; ``make array-loop``. Covered now.
   * - DR44
     - On a 2 MHz IF centred at 10 MHz the 4,096-sample window counts scatter by 3.20 points rms at a fixed gain
       of exactly 0.9 sigma (0.78 on the flat IF), and 44.7 % of the windows lie outside 36.8 +/- 2.5 %. In the
       loop the scatter falls to 0.74 points, but 1.2 % of the windows still fall outside, and LOCK fell 12 times
       in 1,000 windows while the loop stayed locked (loop model at tt, ``make narrowband``).
     - moderate
     - LOCK is acquired as before and then held while every window lies within 36.8 +/- 5 points (``HOLD_LO``,
       ``HOLD_HI``) and fewer than four windows in a row (``RELEASE``) lie outside the band. On the same records
       LOCK did not fall, and a loop moved 7 points off the target still lost it within 51 us.
     - ``make narrowband``; row logic_bench on the extended ``monitor_windows`` cases, one count either side of
       each hold edge and at the third and fourth windows outside; the fault monitor_window_4095. Covered now.
   * - DR46
     - The first ``array_decisions`` runs read crosstalk as the spread of the victim's taps across the samples of
       one victim level. That spread held the taps' settling from the operating point (rm still moving 20 to
       30 mV after an 8-sample lead-in at ff_hot) and the victim's own settling after each change of its level
       (about 3 mV on rm over a few periods), so the row read 0.80 mV at tt and 1.29 mV at ff_hot, mostly
       from the victim itself, and the victim's samples lay 4.2 mV instead of 6 mV from the thresholds.
     - moderate
     - The lead-in is 14 samples, and each judged sample's tap values are compared with the mean of its two
       neighbours at the same victim level, which removes a linear drift and keeps every step of the aggressors
       between inside and full scale at full size. The same waveforms then read 0.29 and 0.43 mV.
     - ``tests/test_array.py`` (a drift alone reads no crosstalk, a kick on one aggressor level reads its size);
       row array_crosstalk_mv. Covered now.
   * - DR45
     - The outer comparators' offset sigma read 3.49 and 3.95 mV against the 4.0 mV limit (sign comparator 2.55),
       30 samples, extracted, tt. A 30-sample estimate of 3.95 mV leaves the true sigma up to about 5.3 mV at 95 %
       confidence, against the 3.2 mV that DR12 designs for.
     - serious
     - Open. With ideal taps the same samples read 3.43, 2.52 and 3.83 mV, so the taps shift the mean only, and
       every group's share is the same on all three comparators (root sum 2.93 to 2.97 mV). A 1.5 times larger
       sampler with its switches read 2.40 to 2.45 mV drawn, but its memory at ss_cold (6.2 mV) voided the loop
       model's offset deck there, and it was reverted. Three attempts are recorded in the design notes.
     - Rows offset_pos, offset_zero and offset_neg (met against 4.0 mV); the design target stands in
       ``signoff/pending`` as offset-margin.
