Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it. Each fault found is kept
below with its failing case, its severity, the fix and the test or run that covers it. A row marked *waits* is
covered only once the named part (drawn core, loop model or AGC monitor) exists, and that part stands in
``signoff/pending`` until then.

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
     - Row vga_range, covered now. The model's clamp *waits* for the loop model (row loop_settle).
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
     - Row null on the schematic now; on the extracted layout and row model_agreement *wait* for the drawn core and
       the model.
   * - DR5
     - The offset budget counted the input pair only. The Lewis-Gray latch pair's mismatch reaches the input
       multiplied by Vov/Vds of the triode inputs (3 to 6), giving 8 to 34 mV with 1 to 4 um2 latch devices.
     - serious
     - Every matched device is budgeted, latch devices are 20 um2 or more and VCMC is low so that Vov/Vds stays
       near 1.
     - Rows offset_pos, offset_zero, offset_neg, resolve and power, run now on the schematic. Resolve and power
       are met. The offset rows are not (sigma 8.5 and 7.4 mV on the outer comparators at tt) and stand open. The
       VCMC of 1.0 V that the ff_hot corner needs for regeneration is the likely cause (not isolated by a run). Resolve on the extracted layout *waits* for the drawn core.
   * - DR6
     - Both planted circuit faults sat in the drawn core, so once the core is extracted a schematic patch either
       changes nothing or breaks the extraction match.
     - serious
     - One fault is in the ladder, which stays schematic (RH and RL exchanged). The R1/R2 fault patches the
       schematic now and will patch the layout script once the core is drawn.
     - The faults check. The R1/R2 fault is caught by row null at every corner. The ladder fault is run but cannot
       be caught while row quantization already fails, and stands open. The layout half *waits* for the drawn core.
   * - DR7
     - A power-up from VREG at a rail needs 6,000 to 14,000 periods, beyond the 30-minute run limit, and the run
       times summed past the CI budget.
     - serious
     - No transistor run starts from a rail. Both converter duties go in one run. Run lengths are sized from the
       measured samples per minute, long runs carry ``minutes`` and start first.
     - CI wall time printed by ``.ci/run``; run times listed in the README. Covered now.
   * - DR8
     - A settling figure defined on the mean of 16 records still jitters by 0.5 point and its worst excursion
       reaches 1.9 points against 1.0 left in the budget.
     - serious
     - MAG duty is counted over 4,096-sample windows stepped by 1,024, as the monitor counts it.
     - Row loop_settle and the model's own tests. *Waits* for the loop model.
   * - DR9
     - Three sampling capacitors load the VGA with about 0.5 pF a side and the comparator-side node still holds
       about 0.8 of the previous sample, so the previous sample's residue at the VGA reaches 24 mV after PH1.
     - serious
     - PH1E resets the comparator-side node 0.3 ns before PH2 falls, while the input node is still on its
       reference, so that charge goes into the taps and cancels. The VGA is sized for three time constants in PH1.
       The quantizer's ideal is the VGA output at the sampling instant.
     - Row quantization, run now and open: 3, 4 and 0 errors at tt, ss_cold and ff_hot, each 5 to 9 mV from a
       threshold on a steep part of the IF, from the sampler's remaining tracking lag. The bench prints the samples
       judged at each threshold. The largest error of the sampled value against the ideal is not printed yet.
   * - DR10
     - The loop gain spreads about 13 times across lock points and corners, so an RC pole placed from the slowest
       case lands inside the fastest loop's band.
     - moderate
     - VGA slope within four times over the lock range, RC pole at 0.5 to 1 MHz placed from the fastest case, loop
       time constant 1.5 to 6 us.
     - Row loop_stability. *Waits* for the loop model.
   * - DR11
     - The R1/R2 budget left out the resistor heads. With 1 kohm units 1 um wide the null's 3 sigma is 0.51
       points.
     - moderate
     - Units of about 4.1 kohm at 2 um width, 19 units (12 in R1, 7 in R2), converter current about 6.6 uA.
     - Rows null_mismatch and null_mismatch_stretch, run now on the schematic: 36.45 to 36.64% in 29 of 30
       samples. In sample 7 the comparators' offsets exceeded the staircase's clearance and no null was found, so
       the row is open. On the extracted layout they *wait* for the drawn core.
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
       in ``doc/design_notes.rst``, open. The loop model's crossing runs *wait* for the model.
   * - DR15
     - The loop model applies an assumed integrator offset sigma of 1.0 mV and no bench measures it. An OTA with
       3 mV sigma would put the loop 1.2 points further off while every row stays green.
     - serious
     - A fixed-seed 30-sample mismatch run of the integrator, loaded as in the channel, holds its offset sigma to
       the 1.0 mV that the budget assumes (project row integrator_offset). The model is to take the measured mean
       plus and minus 3 sigma at its corner.
     - Row integrator_offset, covered now at every corner. The model's use of the measured figure *waits* for the model.
