Design notes
============

Each design failure met while the channel was brought up on transistors is kept here with its cause and its fix.
Figures come from the schematic at the corner named, from the bench named, run with ``signoff sim``.

Integrator input pair in triode
-------------------------------

The first integrator used pfet_01v8 diode loads on the NMOS input pair. At 0.5 uA a long pfet_01v8 needs a source-gate
voltage of about 1.1 V at tt and 1.2 V at ss_cold, so the pair's drains sat below its sources' headroom with the
inputs 0.35 V below VDD, and the ``integrator`` bench found no zero crossing of the output current at ss_cold. The
loads and output mirror are pfet_01v8_lvt (0.58 V at tt, 0.77 V at ss_cold), which leaves the pair 0.3 V or more of
drain-source voltage at every corner.

Ladder span and common mode
---------------------------

With 1 kohm units on the mirrored 43 uA the ladder spanned 86 mV instead of 90 mV and RM sat 17 mV above the VGA's
output common mode. The units were lengthened to 1.05 kohm and the top section to 6.0 kohm. RM now lies within 1 mV of
the VGA common mode at tt and within 8 mV at ss_cold and ff_hot, and RH - RL is 90.2, 92.1 and 86.7 mV at tt, ss_cold
and ff_hot.

Precharge level too low and too soft
------------------------------------

VCMC was first set near 0.65 V for a small Vov/Vds of the triode input devices. At that level the Lewis-Gray
comparator did not decide, and it needs about 0.83 V at tt. A 5 uA diode with 2.4 pF then sagged by 0.15 V under the
first PH1E pulses and took more than 300 ns to recover, so the quantizer bench's first samples were decided wrongly.
VCMC is now a diode on 20 uA with 5 pF, which recovers within 150 ns.

At 0.80 V (ff_hot) the latch then failed to regenerate: the regeneration nodes settled together at 1.65 V, and the
offset bench found no trip point within +/-25.6 mV. The diode was narrowed so that VCMC is 1.00, 1.02 and 0.97 V at
tt, ss_cold and ff_hot, and the offset bench finds every trip point at all three corners. That level in turn switched
off the NMOS reset switches at ss_cold (1.0 V of gate drive against a threshold near 0.8 V with body effect), so the
comparator-side nodes were no longer reset, the quantizer bench judged 67 errors of 90 and the channel's MAG stayed
low. The reset switches are now transmission gates with a low-threshold PMOS on PH1EB.

Comparator memory
-----------------

After a decision the losing regeneration node was not fully precharged at the next STROBE (11 mV left), and the
latch's source nodes kept the previous imbalance, so the next decision was biased by tens of millivolts toward the
previous one. The quantizer bench showed 21 errors in 90 samples, each following the previous sample's sign. A PMOS
across the two regeneration nodes equalizes them while STROBE is low, the precharge devices were widened to 4 um, and
NMOS switches on a local STROBE inverter clear the latch's source nodes during reset. An alternating +/-200 mV then
+/-3 mV sequence now decides every sample correctly.

The clearing switches were later removed with the offset resize below, because their mismatch alone gave 3.9 mV of
offset sigma. With the clock switches below the latch NMOS the source nodes no longer hold the previous imbalance.
The trip point of the sign comparator, found after a +200 mV and after a -200 mV decision, moves by plus and minus
0.85 mV at ss_cold toward the previous sign (1.55 mV before the resize), in a bisection of the second decision of a
two-period transient on the ``comparator_speed`` deck's circuit with the input stepped at the end of the first PH2.

Comparator memory after a full-scale decision
---------------------------------------------

The ``comparator_speed`` and ``comparator_offset`` benches first made every decision from the operating point, so
the residue of a previous decision was never seen. Each probe now follows a full-scale decision of the other sign in
the same transient. The input moves from the full-scale level to the probe level with a 200 ps edge as the clock
rises, through the bench's 2.5 kohm sources, after the first decision and before PH1 tracks again. The speed bench
finds every trip point after a -200 mV and after a +200 mV decision. It times the probe 1 mV above the first and
1 mV below the second, from the STROBE edge of the probe's period to outl - outr reaching VDD/2.

On the first comparator the trip point after a low decision lay above the one after a high decision by 0.95 mV at
tt, 3.05 to 3.1 mV at ss_cold and 0.25 mV at ff_hot (1.62 V and -40 C, the same for the three comparators). A run at
ss_cold with the sign comparator's nodes saved placed the residue in the sampler. As PH1E fell, the input pins were
still 0.25 mV from the source and the comparator-side plates held 0.81 mV of residue, and the held value differed by
2.37 mV between the two histories while the latch's source nodes differed by 0.03 mV. On the resized comparator the
bench prints a ``memory_mv`` of -0.3, 1.9 and -1.2 mV at tt, ss_cold and ff_hot, with resolve of 1.27, 1.40 and
1.24 ns (schematic, one ``signoff sim`` run at each corner, 137 to 155 s of CPU each). In a separate bisection at
ss_cold, reference switches three times wider (6 um PMOS, 2 um NMOS) halved the shift, from 0.85 to 0.45 mV each way.
They were not adopted then, because no row needed it and they add charge to the taps; the extracted comparator
later needed the PMOS halves at 4 um for the quantization row (drawn core, bottom plates not settled at the
decision).

Offset bench search
-------------------

The ``comparator_offset`` bench voided a sample when q and qb were not complementary in any of its first four
bisection steps, and its first probe (0 mV) sat on the sign comparator's nominal trip point. The window now lies 0.025
mV high, so that no probe falls on 0 mV. A probe whose q and qb are not complementary is decided again 0.025 mV higher
and that decision is kept, because q and qb stay equal only within microvolts of the trip point, where either branch
is right. A second undecided probe, a full-scale decision that goes the wrong way, and a trip point in the window's
outermost step each print an error line. Each probe then followed -200 mV when it lay above the threshold and +200 mV
when below, which was meant to report the trip point under the history that works against the probe (see the next
section for what it did). With the first comparator the 30-sample run at tt gave 7.50, 11.06 and 7.31 mV against 7.99,
10.84 and 7.61 mV with the old search. With the resized comparator it gives 1.83, 2.63 and 2.07 mV (schematic,
``signoff sim`` at tt, 30 samples, 48 s of CPU a run with eight steps to 0.2 mV).

A 100 ps step limit matched 20 ps within one bisection step at nominal, at less than half the cost. In mismatch
sample 21 at tt, however, the +90 mV comparator's trip point from the operating point read 5.45, 8.75, 9.55 and
9.65 mV at 100, 50, 20 and 5 ps, and at 100 ps a constant input 6.4 mV above its threshold was decided high, high,
low in a repeating pattern. Both benches keep 20 ps. Each step of the offset search now simulates two periods, and
eight steps to 0.2 mV take the place of nine to 0.1 mV to keep the run near 1.5 times the old bench's cost.

Offset search after one history
-------------------------------

The offsets of the CI run of revision e10fa14 (3.18, 2.12 and 2.64 mV at tt, 30 samples, extracted comparator) put
11 of the 30 samples of the +90 mV comparator within the same 0.2 mV step at its threshold (-0.075 mV), and 10 of
the sign comparator's, where a sigma of 3 mV places about two. Samples 9 and 20 were run again outside signoff with
every probe after the same full-scale level. After a -200 mV level the +90 mV comparator of sample 20 trips at
-1.475 mV and after +200 mV at -0.275 mV, and the old search, whose positive probes follow the low level and negative
probes the high one, read -0.075 mV. The trip point moves against the last decision by about 1.1 mV, so probes that
always follow the other sign are helped by the history and read the trip point nearer the threshold by half that
amount, and every sample whose offset lies within it reads zero. The offsets were optimistic.

The search now finds each trip point twice, with every probe of the first pass after a -200 mV level at all three
comparators and every probe of the second after +200 mV, as a full-scale IF sample leaves them. The first pass takes
seven steps to 0.4 mV over +/-25.6 mV and the second four steps over +/-3.2 mV about the first result. The offset is
the mean of the two and the bench prints their difference as ``memory_*_mv``. With all three comparators after the
same level, the -90 mV comparator's trip points moved by up to 2.6 mV more than the memory, because the other two
comparators' last decisions reach it through the shared ladder taps. The old search had given each comparator its own
history, which no IF sample produces. The 30-sample run at tt (``signoff sim``, extracted comparator) reads 3.49, 2.55
and 3.95 mV against the 4.0 mV limit, with a memory of 0.6 to 1.4 mV in every sample and mean trip points of -3.41,
-0.04 and +2.22 mV, and the CI run of revision 732d52e read the same sigmas. In that run the 30 runs added up to 18.6
minutes, against 12.7 minutes for the old search in the CI run of e10fa14 (wall times of single-threaded runs). A later run with
the taps replaced by ideal sources (offset of the outer comparators, below) showed that the taps move the outer trip
points by about 1 mV, a shift of the mean only.

Comparator offset
-----------------

The first comparator gave an offset sigma of 7.99, 10.84 and 7.61 mV (``comparator_offset`` bench at tt, 30 samples,
schematic, CI run of revision 162f9cc) against 4.0 mV. Each matched group's share was measured on the sign comparator
at tt: a 10 mV source in series with the gate of one device of the pair gives the trip point's sensitivity S, the
kit's threshold mismatch gives the device's sigma (3.356 mV um for nfet_01v8 times the model's small-geometry factor,
5.856 mV um for pfet_01v8 and 10.89 mV um for pfet_01v8_lvt, over the square root of the area), and the pair
contributes the square root of 2 times S times that sigma. The sampling switches and the sampling capacitors (5% of
area on one side moved the trip point by less than 0.1 mV) contribute less than 0.3 mV and are left out of the table.

.. list-table::
   :header-rows: 1

   * - Group
     - first design (S, share mV)
     - resized (S, share mV)
   * - input pair
     - 9/0.5: 1.29, 3.24
     - 18/1: 1.90, 2.20
   * - clock NMOS
     - 40/0.15 above the latch: 2.42, 6.51
     - 40/0.15 below the latch: 0.52, 1.40
   * - latch NMOS
     - 80/0.25: 1.64, 2.11
     - 80/0.25: 0.36, 0.46
   * - latch PMOS
     - 80/0.5 lvt: 1.33, 3.24
     - 80/0.5 lvt: 0.37, 0.90
   * - source-node clearing switches
     - 1/0.15 (two pairs): 0.10 and 0.09, 2.89 and 2.60
     - removed
   * - reset switches (NMOS, low-Vt PMOS)
     - 0.08 and 0.05, 0.45 and 0.41
     - 0.07 and 0.07, 0.39 and 0.58
   * - precharge PMOS
     - 0.04, 0.43
     - below 0.01, 0.00
   * - root sum of squares
     - 9.14
     - 2.88

VCMC had been raised from 0.84 V to 1.0 V so that the latch regenerates at ff_hot, and that change was first
suspected, but the shares show otherwise. The clock NMOS sat between the regeneration node and the latch NMOS. Its
source then started near VDD minus a
threshold, so the switch turned on with little gate drive and its threshold mismatch set the moment each side began
to discharge. The small clearing switches carry a threshold sigma of 20 mV each, because the model raises the
mismatch of short, narrow devices about 2.4 times. The clock switches now sit between the latch NMOS and the input
devices, whose drains rest at VSS during reset, and the clearing switches and their STROBE inverter are gone. The
input devices were enlarged to 18/1, which brings their gate capacitance close to the sampling capacitor's and gives
the least input-referred share for a fixed Cs. Moving the clock switches alone left 3.4 mV, and a longer clock
switch (40/0.5) gave 2.75 mV but adds about 0.2 mW on STROBE, so it was not kept. Halving the latch devices raised the
clock switch's sensitivity to 0.86 to 1.28 and the total to 3.6 to 4.3 mV, so the latch keeps its sizes.

The resized comparator gives 2.28, 3.08 and 2.48 mV sigma (``comparator_offset`` at tt, 30 samples, schematic, run
with ``signoff sim``, each probe decided from the operating point; 1.83, 2.63 and 2.07 mV with the search below), and
resolve of 1.43 ns at the ss_cold corner and 1.26 ns at ff_hot, both at 1.62 V and -40 C (``comparator_speed``,
schematic). The outer comparators' nominal trip points moved from plus and minus 1.05 mV to plus and minus 2.8 mV
beyond their thresholds, because the larger input gate lowers the sampler's gain.

Aperture of the sampler
-----------------------

The tracking current of the sampling capacitors flows through the PH1E reset switch, so the comparator-side node was
15 mV off VCMC during fast parts of the IF and the sample was in effect taken about 0.3 ns before PH1E reached VDD/2.
The quantizer bench still showed errors on samples 5 to 13 mV from a threshold. The reset switches were widened from 2
to 10 um, the input switches from 2 to 10 um (PMOS) and from 0.84 to 3 um (NMOS), and the PH1E driver was
strengthened. The quantizer measurement takes the sampling instant where PH1E falls through 0.75 VDD, which is where
the reset switch opens (VCMC plus its threshold). The quantizer bench at tt judged 4 errors with 6 um switches, 2
after the PH1E driver and the 0.75 VDD instant, and 1 with the 10 um switches. The one left is a sample 6.8 mV inside
the -90 mV threshold on a slope of 39 mV/ns. With the ideal taken 0.1 ns earlier every judged sample of that run
agrees, so a tracking lag of about 0.1 ns remains. The instant is now measured in each run (see the quantizer
reference instant below).

Ladder droop during the decision
--------------------------------

The +90 mV and -90 mV comparators each put one sampling capacitor on RH and one on RL, so every period the capacitors
take a charge of about 2 Cs (RH - VCM) from RH and give the same charge to RL, VCM being the VGA output common mode.
By the capacitive divider of the sampled node, about a quarter of it moves as PH2 connects the capacitors to the taps,
before STROBE, and the rest when PH1E resets the comparator-side nodes at the end of PH2. With only 2 pF from each tap
to VDD, rh - rl fell from 88.0 mV at the sample to 85.2 mV at STROBE (``quantizer`` bench at tt, schematic, a 0.12 us
run with the sampled nodes saved). The outer comparators decide against the span at STROBE, so the ideal and the
comparators disagreed by more than half of the 5 mV guard.

A 4 pF MIM capacitor (45 x 45 um) is now placed across RH and RL. The charge leaves one tap and enters the other on
the same edge, so a capacitor across the span holds rh - rl four times better for its area than capacitors to VDD. The
quantizer bench prints the droop as the largest departure of rh - rl from its value at the sample during the 1.5 ns
after STROBE rises: 0.61, 0.47 and 0.69 mV at tt, ss_cold and ff_hot (runs in the table below). The taps' DC values
and the ladder current are unchanged. The mean charge (about 1.5 uA from RH into RL, by hand calculation) still lowers
the span by 3 to 4 mV against the operating point (87.0 mV against 90.2 mV at tt), so the bench judges each sample
against the span at its own sampling instant.

Quantizer reference instant
---------------------------

The quantizer first took its ideal where PH1E falls through 0.75 VDD, a fraction fitted on one tt run. The sample is
taken by a transmission gate whose two halves open at different points of the PH1E and PH1EB edges at each corner, and
it lags the VGA output through the input and reset switches, so the true instant moves with the corner. Judged at the
fixed fraction, the quantizer bench found 3, 4 and 0 errors at tt, ss_cold and ff_hot in the whole sign-off run of
the landed design, all on samples 5 to 9 mV from a threshold on steep parts of the IF.

The bench now measures the aperture in the same run, on the sign comparator, whose references (RM on both sides) the
ladder fault does not touch. The input is quiet for 0.2 us and then carries twelve probe periods from
``tests/cases/quantizer_probe.sp``: full-scale levels of either sign and ramps through zero at the IF record's
steepest slope, every ramp direction once after each sign. During PH2, before STROBE, the comparator's differential
sampled node holds xp - xn = offset - g x(ta), where x is the VGA output and ta the aperture instant. It is read as
STROBE rises through 0.1 VDD. The full-scale probes give g and the offset, and each ramp gives the instant at which x
equalled the value it held. The rising and falling results are averaged, so an error in the offset cancels. The 100 IF
samples that follow are judged at the fall of PH1E through VDD/2 plus the measured delay, against rh - rl at the same
instant. The same held value, scaled by g, gives each IF sample's sampled value, and its largest difference from the
ideal is printed.

The VGA output is kicked by about 5% of x within 0.3 ns after PH1E falls, as the comparators' switches open. The
full-scale probes are therefore read at the found aperture, which lies ahead of the kick, and g is fitted again (three
passes). The ramps leave the source at 21.9 mV/ns, the record's steepest slope, and pass the aperture at 29 to 42
mV/ns at the VGA output, against 38 to 42 mV/ns for the steepest judged IF sample.

Figures from ``signoff sim signoff/digitizer.toml quantizer --corner C``, schematic, with the ladder capacitor above.
The fault rows are the same command run in a copy of the project with the ladder fault applied. CPU time is the user
time of the whole command, while other runs shared the machine.



.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - aperture from PH1E at VDD/2, mean of both ramp directions (ns)
     - -0.378
     - -0.693
     - -0.178
   * - rising and falling ramps alone (ns)
     - -0.379, -0.378
     - -0.699, -0.687
     - -0.177, -0.178
   * - sampler gain g
     - 0.774
     - 0.776
     - 0.759
   * - ramp slope at the aperture, steepest IF sample (mV/ns)
     - 34.0, 40.9
     - 29.0, 38.3
     - 42.2, 42.3
   * - largest sampled-value error (mV)
     - 0.53
     - 2.23
     - 0.17
   * - droop of rh - rl during the decision (mV)
     - 0.61
     - 0.47
     - 0.69
   * - mean rh - rl at the samples (mV)
     - 87.0
     - 89.9
     - 82.6
   * - samples judged (near +, 0, -)
     - 90 (33, 26, 31)
     - 90 (28, 29, 33)
     - 90 (33, 27, 30)
   * - errors
     - 0
     - 0
     - 0
   * - CPU time (s)
     - 264
     - 268
     - 214
   * - errors with the ladder fault
     - 52
     - 56
     - 52
   * - CPU time with the ladder fault (s)
     - 294
     - 297
     - 261

Under the ladder fault every figure is printed, and the aperture, gain and droop agree with the runs without it within
2 ps, 0.1% and 0.01 mV, because they come from the sign comparator and from rh - rl, whose magnitude the fault does not
change.

The resized comparator (see comparator offset) changes the sampler. Its 18/1 input gate lowers the sampler gain g
from about 0.77 to 0.49, and the aperture moves 0.03 to 0.24 ns earlier. The quantizer bench (``signoff sim``, one run
at each corner, schematic) then gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - aperture from PH1E at VDD/2 (ns)
     - -0.487
     - -0.932
     - -0.210
   * - sampler gain g
     - 0.499
     - 0.492
     - 0.488
   * - largest sampled-value error (mV)
     - 1.91
     - 3.52
     - 1.16
   * - droop of rh - rl during the decision (mV)
     - 1.20
     - 1.01
     - 1.28
   * - samples judged, errors
     - 91, 0
     - 89, 0
     - 90, 0

The kick seen on the VGA output when PH1 closes is the charge that the three sampling capacitors on each output draw
as they leave their reference taps, 3 Cs (Vp - RM) a side, which is proportional to the present sample because the
comparator-side nodes were reset while still on the taps. What is left of it at the aperture is a gain error, which
the loop absorbs, and the sampled-value error above, judged at the measured aperture with the kick present, includes
it. The kick after PH1E falls comes after the aperture. Neither cell is changed for them.

Probe ramps behind the sampling instant
---------------------------------------

The first probe record put each ramp's zero crossing 6.4 ns into the period, 0.4 ns ahead of the sampling instant at
tt, with ramps 3 ns long. The VGA delays a ramp by about 1.55 ns, and right after PH1 closes its output is still
recovering from the sampling capacitors' kick, so a ramp that followed a full-scale level of the other sign had not
yet reached its slope. At ss_cold no ramp passed its held value within 1.5 ns of the sampling instant and the run
printed no figure. At tt and ff_hot the ramps passed it on the previous level's falling edge, far from zero, where an
error of a few percent in g moved the result by 0.2 ns. The ramps now last 6 ns, and their zero crossing was moved
to 5.0 ns and then to 4.4 ns into the period. At 5.0 ns the VGA output still crossed zero 0.4 to 0.9 ns after the
aperture, and the largest sampled-value error at ss_cold was 2.4 mV. At 4.4 ns the held ramps lie within 39 mV of
zero at every corner (within 11 mV for a ramp after a level of the other sign), and the aperture found at 5.0 and
4.4 ns agrees within 10 ps at every corner.

Converter bench settling
------------------------

The converter's RC load has a time constant of about 260 ns at tt, so the mean differential output of a short window
still carries the previous window's state. Each window repeats one pattern, and the measurement takes the means of the
last three whole patterns and extrapolates their geometric approach to the steady state. The ratio of successive steps
is printed with the null, and a ratio outside 0 to 0.9 voids the run. Once the windows started near their settled
states, the three pattern means of window c at ss_cold differed by 2 to 3 uV, the simulator's own scatter, and gave a
ratio of -0.78, which voided the run. At the ff_hot_lowvdd crossing the means of window a settled by 0.41 mV and then
turned back by 0.04 mV, which gave -0.10. Steps below 50 uV (0.01 point of duty) now count as settled, the last mean
is taken, and the ratio is printed as 0. The first bench, an analog staircase through the comparators, was driven
through 1 kohm, because through 2.5 kohm the three sampling capacitors did not settle within PH1 and a level 24 mV
beyond +90 mV was read as inside.

Simulation run time and accuracy
--------------------------------

With a 0.1 ns maximum step the core and clock generator took 1.7 s of CPU per 10 ns period. A first attempt loosened
the step control (``trtol=30``) with device bypass, which brought the cost to about 0.75 s per period, but the
converter bench then read levels 24 mV beyond the outer thresholds as inside and the reverse. The same stimulus run
with a 0.05 ns maximum step decided every sample correctly, and so did a run with the default ``trtol``, so the
loosened step control had skipped through the start of regeneration. Device bypass alone decides correctly but moved
the converter null by 0.5 point (36.02% against 36.56% without it). The converter and quantizer benches now run with
the default tolerances and a 1 ns maximum step. The channel and power-up benches, whose figure is a duty over 1,000
samples judged against a band of +/-4 points, add device bypass.

Staircase steps during a decision
---------------------------------

The converter staircase first changed its level 9 ns into the period, inside PH2, while the comparators were
regenerating and the open input switches could couple the step into the sampled node. It was moved to 2.5 ns into the
period, after PH2 has fallen at every corner, before the staircase itself was replaced (see below). The decision
errors seen at that time were traced to the loosened step control above, and no run with default step control was made
with the old phase, so the phase alone is not shown to have caused errors.

Converter staircase read through the comparators
------------------------------------------------

The staircase's levels lay 20 mV from the nominal +/-90 mV thresholds. The outer comparators' offsets (sigma 7 to 9
mV) moved the thresholds by that much, so in mismatch sample 7 at tt, and at the ss_cold_reslow crossing, a level of
the 30 % window was decided outside and both windows read 40 %, which gave no null. The staircase also started from a
different output state at each corner, and a run of 110 samples took 3 to 4 minutes.

The converter is now driven from its own retiming flip-flops (``comparator_flop``, clocked on the fall of PH2), whose
D inputs are digital patterns through 5 kohm with 100 ps edges. MAG is made by the core's
NOR gate and buffer, and each of a, ab, b and bb carries the core's 8 fF wire load. The null is given in counted
duty, the high samples of each pattern over its length, and the measurement reads MAG midway between PH2 falls on
every sample and voids the run if it differs from the pattern. Comparator offsets no longer enter the bench, which
matches the specification's row, a property of the converter alone.

The flip-flop was moved from the ``comparator`` file into a cell of its own, because signoff supplies a cell's file
only to a deck that instantiates that cell. The ``comparator_speed`` bench gave the same resolve_ns (1.3294 to 1.3365
ns, tt) before and after the move.

Converter patterns and results
------------------------------

Each MAG toggle moves charge q between the R1 and R2 branches, which reads as an extra duty of f q / (I T) at f
toggles a sample (I T is about 63 fC), so the patterns are drawn at the IF's own statistics. Windows a and b hold 32 %
and 40 % duty at 0.40 and 0.48 toggles a sample, with direct jumps between the outer comparators, and the null is
interpolated between them. Window c holds window b's levels regrouped into two runs (0.16 toggles a sample), and the
settled outputs of windows b and c give q.

The first patterns put no limit on which comparator made the toggles. Window c then had a different share of upper
and lower toggles from window b, and q read 0.56 fC with 50-sample patterns and 0.14 fC with 25-sample patterns
(``converter`` bench, tt, schematic). Every pattern now has as many upper as lower comparator toggles. Step control
also moves q: the same 25-sample run with ``trtol=20`` read 0.24 fC, and a run with ``reltol=1e-4`` read 0.27 fC
against 0.29 fC at the default tolerance, so q is known to about 0.1 fC. The null moved by 0.01 point between those
tolerances, and the bench keeps the defaults.

The first bench with 50-sample patterns (455 samples) took 3 minutes 27 seconds of CPU at tt. The patterns are now
25 samples long, which puts the whole run at 258 samples. A looser step control (``trtol=20``) brought a run to about
1 minute 20 seconds of CPU, but it moved the null by 0.016, 0.035 and 0.040 point at tt, ss_cold and ff_hot and the
charge per toggle at ss_cold from 0.32 to 0.18 fC, so the bench keeps the default tolerances.

.. list-table:: ``converter`` bench on the schematic, nominal devices
   :header-rows: 1

   * - Corner
     - null_pct
     - Charge per toggle (fC)
     - Tail (uA)
     - Settling ratio a, b, c
     - CPU time
   * - tt
     - 36.77
     - 0.27
     - 6.34
     - 0.33, 0.33, 0
     - 2 min 6 s
   * - ss_cold
     - 36.77
     - 0.32
     - 6.09
     - 0.22, 0.47, 0
     - 2 min 3 s
   * - ff_hot
     - 36.74
     - 0.36
     - 6.54
     - 0.23, 0.28, 0.26
     - 2 min 13 s

CPU times were taken while other simulations shared the machine's cores. The 30-sample mismatch run at tt gave
nulls of 36.69 to 36.91 % (sample 7, which found no null with the staircase, 36.82 %) and charges per toggle of 0.20
to 0.39 fC, in 64 minutes of CPU for its 31 runs. Under the R1/R2 fault the bench reads
62.6 % at tt, outside the row.

Converter bench run time
------------------------

With PH2 and PH2B from the ``clockgen`` cell a converter run cost about 2 minutes of CPU, and the 36 runs that
sign-off makes of it (three corners, 30 mismatch samples and three under the R1/R2 fault) would have taken about 75
of the 200 core-minutes that CI may use. The clock generator makes fourteen edges a period for phases that the
flip-flops never see. PH2 and PH2B now come from a 50 ohm pulse source with 200 ps edges through two inverters as
strong as the clock generator's PH2 drivers, with PH2 high from 7.2 to 11.8 ns as the clock generator makes it at
tt. A run then costs about 35 s of CPU, and the null reads 36.77, 36.79 and 36.74 % at tt, ss_cold and ff_hot against
36.77, 36.77 and 36.74 % with the clock generator (``converter`` bench, schematic, nominal devices). The charge per
toggle reads 0.30, 0.25 and 0.37 fC, within the 0.1 fC to which it is known. Under the R1/R2 fault the bench reads
62.6 % at tt. The first attempt started the pulse low, so its first fall came one period later than the clock
generator's, and the measurement voided every run because MAG then differed from the pattern by one sample.

Converter starting state
------------------------

The first windows started from an initial condition at window a's mean and from three MAG-high samples after window a,
and the null moved by 0.038 point at tt when window b's start was moved by about 12 mV. The mean is the right start
only where the pattern's own ripple passes through it, and window c's first pattern mean lay 31 mV from its settled
value, because its long MAG runs make a large ripple. The generator now rotates each pattern and sets the MAG-high
samples before it on a first-order model of the load (26 samples), so that each window starts at the state that its
own settling reaches at that point of its pattern. The extrapolation then moves the null by 0.004 point at tt.

With the starting differential moved by 20 mV (``--at start_mv=-20``) the null moved from 36.773 % to 36.772 %, and
with one MAG-high sample fewer before window b (its start about 12 mV off, a scratch copy of the bench) it moved to
36.760 %, both at tt on the schematic. The null therefore moves by less than 0.015 point when the starting state
changes, while the null of the last patterns alone, without extrapolation, moved by 0.12 point. The charge per toggle
is less steady and read 0.37 fC in the second of those runs.

Loop time constant
------------------

With a 1 uA tail (gm about 3.5 uS) and 15 pF the first channel runs at tt and ff_hot were still drifting toward lock
10 us after the start, with VREG moving about 2 mV/us, so the MAG duty over the last 1,000 samples read 33.4% (tt) and
32.8% (ff_hot), low against the 36.6% null. The tail is now 3 uA (gm about 11 uS at tt, 9.4 uS at ff_hot) with the
same capacitor, which should bring the loop time constant near 1.5 us at tt. That figure is an estimate from gm, C
and the duty's slope against VREG seen in the first run, not a measurement.

Closed-loop starting points and run length
------------------------------------------

The channel bench preset VREG for 3 dB of gain and the power-up bench for 12 dB. In the 18 us channel run at tt the
MAG duty over the first 100 samples was 26%, only 7 points below the band, against the 8 points that the run must
start outside it. The power-up run started close to lock: MAG is high while the supply dips to 1.0 V, so the
integrator pulled VREG from 1.36 V to 1.28 V before the ramp ended, and the duty over the 100 samples after the ramp
was 23%, inside the band. A preset of 0 dB then started the channel at 3% (a 2.2 us run at tt), and 18 dB started
the power-up run at 48%, because the dip pulled VREG down by 0.16 V. The channel now starts at 2 dB and the power-up
run at 21 dB.

The 17 us channel runs (``channel`` bench, schematic, IF record as a behavioural source) started at 9, 6 and 11% at
tt, ss_cold and ff_hot, crossed the band about 3 us in, overshot to 46 to 48% over the fifth microsecond, and held
31 to 38% in every 100-sample window from 5 us on. The duty over the last 1,000 samples was 34.5, 34.7 and 34.3%, and
each run took about 28 minutes of CPU. The 18 us power-up run at tt started at 67% and read 36.0%, its 100-sample
windows staying within 23 to 52% from 5 us on. The channel runs now end at 15 us and the power-up run at 16 us, so
that each still counts 1,000 samples from 5 and 6 us on, after the overshoot.

Power-up from a full interruption
---------------------------------

The power-up bench first ramped VDD from 0 V with VREG preset to 1.36 V. With VDD at 0 the integrator's output PMOS
drain is forward biased to its n-well, and VREG fell to 0.80 V before the supply returned, below the band, so the loop
started from below and did not reach the band within the run (MAG duty 0% over the last 1,000 samples). A supply
that collapses fully cannot keep VREG above the band in this design.

The bench was then started at a steady 1.0 V and ramped to 1.8 V. VREG held at 1.36 V, but the VGA passed almost no
signal for the rest of the run (5 mV rms at its output) and MAG stayed low while VREG ran to the rail. The steady
state at 1.0 V had charged the two 10 nF off-chip coupling capacitors to a VCMI of 0.4 V, and VCMI, fed through
60 kohm, needs about a millisecond to pull them to its 1.19 V after the ramp. The bench now starts at 1.8 V and dips to
1.0 V for 0.5 us before the 1 us ramp back, which is the interruption the row describes. A start from a long outage
takes about 0.7 ms at tt, set by the coupling capacitors (see cold power-on).

Cold power-on
-------------

A power-on from 0 V leaves both 10 nF off-chip coupling capacitors discharged, and the VGA passes almost no signal
until its input common mode has risen. VCMI hangs from VDD on ``xri`` (59.8 kohm nominal) and supplies the charge of
both capacitors through the termination, so the input common mode follows VCMI with a time constant of R x 2C. While
VCMI is low the first stage's tails have no headroom, MAG stays low and the integrator drives VREG towards the supply.
The loop can take over once the VGA's gain at that VREG places the 90 mV threshold at 0.9 sigma of its output, about
8 dB at -15 dBm.

``make cold-power-on`` runs three benches of ``signoff/cold_power_on.toml`` at tt. ``cold_inputs`` runs the bias, the
input network and the VGA for 8 ms from 0 V with VREG tied to VDD, loaded by the ladder and by the core with its
clocks held in the track phase. It then measures the VGA's gain with a 2 us, -15 dBm, 10 MHz tone at each VCMI level,
with the input network charged to that level as an initial condition. ``cold_ramp`` runs the whole channel for its
first 20 us from 0 V. ``cold_power_on`` runs the whole channel for 30 us from the state in which VCMI has reached
``vcmi_start`` (0.55 V), with the coupling capacitors charged to that level and VREG at the supply. The figures below
are from ``make cold-power-on`` on revision e10fa14's cells (resized and drawn comparator, extracted, and the
integrator with 22.5 pF). The three benches took 0.7, 15.9 and 29.6 minutes, the wall times of single-threaded runs on
an 8-core machine while other runs shared it. The first run, with the first comparator and integrator, gave the same
``cold_inputs`` figures, a VREG slope of 59.5 mV/us and a duty of 33.2 % after the handover.

.. list-table:: Cold power-on, schematic, tt, -15 dBm
   :header-rows: 1

   * - Figure
     - Value
     - Bench
   * - VCMI after 8 ms
     - 1.188 V
     - ``cold_inputs``
   * - time constant of VCMI, fitted between 50 and 90 % of its final level
     - 1.17 ms
     - ``cold_inputs``
   * - VCMI and input common mode within 1 % of final
     - 5.28 ms
     - ``cold_inputs``
   * - VGA gain at VREG = VDD with VCMI settled
     - 20.3 dB
     - ``cold_inputs``
   * - VCMI at which the VGA output first reaches 100.2 mV rms (RH - RL over 0.9)
     - 0.525 V
     - ``cold_inputs``
   * - time from 0 V to that level, and to 0.55 V
     - 0.66 ms, 0.70 ms
     - ``cold_inputs``
   * - VREG slope after the supply ramp, and MAG duty from 10 to 20 us
     - 39.4 mV/us, 0 %
     - ``cold_ramp``
   * - MAG duty over the first 100 and the last 1,000 samples after the handover
     - 62 %, 34.9 %
     - ``cold_power_on``
   * - VREG 30 us after the handover
     - 1.640 V
     - ``cold_power_on``

The VGA's gain at VREG = VDD is -7.3, 0.4, 7.1, 12.6, 16.4 and 20.0 dB at a VCMI of 0.44, 0.48, 0.52, 0.56, 0.60
and 0.70 V. From 0 V, MAG stays low from the end of the supply ramp, and VREG rises at the integrator's current limit,
so it stands near the supply long before the VGA can pass a signal. From the handover the duty enters the band within
2 us. Every 100-sample window from then on reads 27 to 49 %, and the three 1,000-sample spans read 42.2, 35.1 and
34.9 %. VREG holds 1.61 to 1.68 V, at the top of the integrator's reach. The run ends with VCMI at 0.566 V, so the
lock point's later move towards the ``channel`` bench's VREG of 1.31 V was not simulated.

At tt and -15 dBm the channel is therefore in its band about 0.7 ms after the supply. All but a few microseconds of
that is the charge of the coupling capacitors up to the VCMI at which the VGA's top gain meets the loop's need, a time
of tau ln(Vf / (Vf - Vlock)). Scaled from the tt gain probes by the input level, that VCMI is 0.56 V at -20 dBm
(about 0.73 ms) and 0.49 V at -10 dBm (about 0.61 ms). These two are estimates, and no other corner was run.

Without a change to any cell the time can be shortened in three ways.

- Smaller coupling capacitors shorten it in proportion. With 5 nF, ``cold_inputs`` gives a 0.59 ms time constant and
  reaches the lock level at 0.33 ms. The same capacitors set the input's high-pass corner, 1/(pi x 100 ohm x C), which
  is 318 kHz with 10 nF and 637 kHz with 5 nF, a loss of 0.1 and 0.4 dB at 2 MHz.
- A transformer-coupled input with a floating secondary needs no series capacitor. Only the 2 pF on VCMI is then
  charged, in about 0.1 us, and the loop's own slew sets the power-on time.
- A DC-coupled driver whose output common mode sits near VCMI (1.19 V at tt) leaves almost no charge to move.

Device bypass in the closed-loop runs
-------------------------------------

ngspice runs without device bypass by default. The ``channel`` and ``powerup`` benches set ``.options bypass=1`` for
run time. A configuration's ``[spice]`` options come ahead of the deck's own line in each run and do not override it,
so ``make bypass`` runs the ``channel`` bench as it stands and then a copy in ``build/bypass`` with that line set to
``bypass=0``, through ``signoff/bypass.toml``. Both runs were made with the first comparator.

.. list-table:: ``channel`` bench at tt, schematic
   :header-rows: 1

   * - Device bypass
     - duty_pct
     - start_duty_pct
     - vreg_end
     - power_mw
     - CPU time
   * - on (as committed)
     - 34.6
     - 9
     - 1.3051 V
     - 1.891
     - 20.6 min
   * - off
     - 35.4
     - 11
     - 1.3077 V
     - 1.891
     - 24.2 min

Both runs use the same IF record, and their sampling instants agree within 24 ps. Ten of the last 1,000 MAG decisions
differ, and VREG runs 2 to 5 mV higher without bypass. Device bypass therefore lowers the function figure by
0.8 point at tt and saves about 15 % of the CPU time. The shift lies within the closed-loop budget's scatter, but it
is systematic: with bypass the figure is 1.8 points above the band's lower edge instead of 2.6, so the figure that CI
judges is the one nearer that edge. The CPU times were taken while other runs shared the machine.

Drawn core
----------

The core is drawn by ``layout/core.py`` (``make layout``) and checked in ``signoff/core.toml``, which passes DRC in
KLayout and Magic, LVS and extraction, and a short bench of eight decisions at every corner. The converter is
simulated extracted in every bench of ``signoff/digitizer.toml``. The failures met on the way are kept here.

- Tap contacts too close to the tap's end. Magic's licon.7 asks for 0.12 um of tap round a contact in one direction,
  but the tap columns left 0.06 um. The tap columns now keep 0.12 um at their ends.
- Logic row running into the next comparator. After the split into two rows the cell width was taken from the front
  row alone, so the wider logic row overran into its abutted neighbour and KLayout reported overlapping mcons. The
  width is now taken from the wider of the two rows.
- Single-row comparator too slow once extracted. Drawn as one 500 um row, the clock rails reached 0.28 to 0.37 pF and
  outl 74 fF, and the core's decisions failed even at tt. The comparator was redrawn as two mirrored rows about
  180 um wide, with the latch chain's nets kept short.
- Converter null pulled low by coupling between the steering inputs. The extracted null came out at 36.20 % at tt
  against 36.77 % on the schematic, because A, AB, B and BB ran side by side and the BB stub ran next to VCP, which
  slowed the steering edges unequally. Removing those couplings from the netlist brought the null back to 36.76 %,
  which located the cause. Grounded shield tracks between the inputs and a supply stub between each input and each
  output now give 36.76 % (``converter`` bench at tt, extracted).
- Redirection in the core bench. In a control block ``>`` inside ``let`` and ``if`` is taken as output redirection
  (it wrote files named ``0`` and ``0.09``), so the bench uses ``gt`` and ``lt``.
- Retimed decisions late at ss_cold. With the drawn wiring the core bench gave 6 wrong outputs of 16 at ss_cold and 1
  at ff_hot. The clock rails carry 98 to 267 fF of wiring in total (PH2 261 fF, PH2B 267 fF, STROBE 149 fF) against
  the 15 fF that the clock generator's netlist assumed, and the SR latch's 0.42 um PMOS had to charge about 30 fF of
  wiring and the flip-flop's master node. Clock drivers four times wider alone still left 6 wrong outputs. The clock
  generator's PH2, PH2B, STROBE and PH1 drivers were widened two to three times, and the latch chain's inverters and
  NAND gates two to three times. The core bench then gives no wrong output at any corner (``signoff run
  signoff/core.toml``).
- Offset from unequal wiring of the regeneration nodes. With the comparator's extracted view the nominal trip points
  read 6.3, 10.1 and 13.7 mV at tt instead of -1.3, -0.1 and 1.3 mV. outl carried 64.5 fF and outr 68.2 fF, because the
  channel gives each net one track and the two crossings up to the logic row lie at different distances from the axis.
  A schematic run puts the sensitivity at 1.6 mV per fF on outr and 0.5 mV per fF on xn. Each track of the pairs outl
  and outr, xp and xn, tp and tn now spans its partner's mirror image, and outl, xp and tp run on past it by 22, 4.8
  and 3.7 um, which leaves 0.1, 0.2 and 0.2 fF between the partners. That left 1.3, 4.9 and 8.5 mV. The rest came from
  the equalizing PMOS on the axis, whose gate riser ran 0.38 um from its outr riser over 12.6 um, so outr coupled
  0.9 fF more to STROBE than outl did (4.3 mV in a schematic run with that capacitor added). The equalizer is now
  drawn as two parallel halves in mirrored orientation, which LVS merges into the schematic's one device, and the
  extracted trip points read -0.1, 0.1 and 1.7 mV at tt.
- History effect of the extracted two-row comparator. On its extracted view the trip point after a low decision lay
  7.5 mV (tt) and 11.3 mV (ss_cold) below the one after a high decision (``comparator_speed``, 1.62 V and -40 C), and
  the quantizer bench at ss_cold found no crossing of its aperture ramp. With the same wire loads as lumped
  capacitors the schematic showed far less. A PMOS that equalized the latch sources dl and dr during reset raised it
  to 11.3 mV at ss_cold and was removed again. The cause was not traced before the comparator was redrawn (below);
  the redrawn comparator's extracted view reads 1.8 mV at ss_cold.
- Wiring of the two-row comparator too heavy for the sampler and the power budget. The two-row comparator (179 by
  62 um) held 26 fF on xp and xn, 30 fF on tp and tn and 71 fF on outl and outr, its clock lines 33 to 89 fF each
  (360 fF in all), and the core's decision nets 24 to 90 fF. Put on the schematic as lumped estimates these loads
  gave 6 quantization errors at ss_cold, and with its extracted view the channel drew 2.39 mW at tt (``channel``,
  tt, the first latch) against 2.0 mW.
- Stacked comparator. The comparator is now drawn in five rows about one axis: the sampling switches, capacitors
  and reset switches; the Lewis-Gray core; the output buffers and SR latch; and the master and the slave of the
  retiming flip-flop. It measures 80 by 88 um, and its clock lines hold 16 to 41 fF each (165 fF in all), outl and
  outr 39 fF, xp and xn 23 fF, and tp and tn 24 fF (``signoff extract``). The latch was halved at the same time
  (next item).
- Latch halved for power. The latch's NMOS and PMOS pairs went from 80 to 40 um, because their gates and junctions
  were most of the regeneration nodes' load, switched every period: the channel drew 1.83 mW on the schematic
  (clean-clone CI run of revision a67f1de) and draws 1.48 mW with the halved latch (``channel``, tt, schematic). On
  the schematic the halved latch resolves in 0.97 ns at 1.62 V and -40 C against 1.31 ns before, and the 30-sample
  offset run at tt gives sigma 2.14, 3.14 and 2.02 mV against 1.63, 2.33 and 1.85 mV, within the 3.2 mV that the
  review asked for (DR12).
- Risers from both sides of a channel. Once a row's pins reach the channel below as well as the one above, a riser
  rising to its track can pass the end of another net's riser coming down. The channel puts the nets reached only
  from below lowest and those reached only from above highest, orders the nets reached from both sides so that a
  net whose riser from below shares a lane with another's riser from above lies under it, and stops the build when
  no order exists. Two gaps in the rows (1.5 um among the buffers, 2 um at the flip-flop's axis) resolved the two
  cases where the pairs' own risers shared lanes. Two risers of one net 0.065 um apart then failed met2.2 in both
  decks; the notch between them is filled.
- Sampled nodes across the clock rails. With every rail in the channel over the sampling row, the input pair's gate
  riser crossed all the clock rails on its way down to xp, and xp held 28.8 fF. The sampling row's clocks, inputs
  and references now run in a channel under it, and xp holds 22.8 fF, of which 8 fF lies across the sampling
  capacitor to tp.
- Pairs unequal in the stacked channels. A channel gives the two nets of a pair tracks at different heights, and the
  extraction read outl 0.72 fF over outr and tn 0.9 fF over tp; the extracted trip points then lay at -3.3, -1.7 and
  0.1 mV at tt against -1.7, -0.1 and 1.7 mV on the schematic. outr's and tp's tracks run on 8 um past their mirrored
  span, which leaves 0.01 and 0.1 fF between the partners, and the extracted trip points read -0.9, -0.1 and 0.1 mV
  at tt, -1.9, 0.7 and 2.1 mV at ss_cold and -0.1, -0.1 and 0.1 mV at ff_hot (``comparator_offset``).
- Unequal decision wiring in the core. The MAG gate sat at the core's far end, so a ran 225 um and its complement
  ab 20 um, and the core's own wiring read 35 fF on a against 4 fF on ab, which would skew the converter's
  complementary steering edges. The gates now sit beside the converter's steering devices, each decision's track
  spans its complement's, and Q and QB are balanced inside the comparator: the core's own wiring reads 23, 18, 26,
  27 and 10 fF on a, ab, b, bb and s. Those values are the core's estimates in ``cells/core.spice``, and the converter
  bench loads its flip-flops with the same wiring plus the comparators' output tracks (39, 36, 42 and 45 fF); the
  null at tt moved from 36.76 to 36.78 % (``converter``, tt, extracted converter).
- Aperture search on the extracted comparator. The quantizer bench's aperture search fitted the sampler's gain where
  PH1E falls and then looked for each ramp's crossing within 1.5 ns of that instant. With the extracted comparator
  at ss_cold the full-scale probes were still recovering from the previous kick there, the gain read 0.378 against
  0.427 at the aperture, and the value inferred for a ramp after a full-scale P lay 2.03 ns before the instant, so
  the run stopped; at tt a falling ramp passed its value twice in the window, once more in the sampler's own kick
  after the instant. The search now starts from the delay at which a straight line through every probe's held value
  fits best (searched 3 ns either side, a run whose best fit lies at the search's edge fails) and takes the crossing
  nearest the current estimate. On the schematic runs it gives the same aperture as before (-0.939 ns at ss_cold),
  and three pytest cases cover the changes, each failing on the old search.
- Bottom plates not settled at the decision. The extracted comparator's first quantizer run at ss_cold judged 1 of
  89 samples wrong: the sign comparator took -4.97 mV for positive. The sign comparator's decisions near zero
  followed the previous sample (a sample at +1.0 mV after +181 mV read negative). A run that also recorded the
  comparator's nodes showed tp - tn still 7.8 mV from zero when STROBE rose and about 3 mV when the latch decided.
  The references lie near VDD at ss_cold (RM at 1.36 V of 1.62 V), where only the 2 um PMOS of each reference switch
  conducts, and tp's time constant was about 0.5 ns; the value left on tp is the kick that the VGA output takes when
  the sampling switches open, which follows the IF's slope, so consecutive samples of opposite sign moved the
  decision by several mV. The PMOS halves are now 4 um: the same run judges no sample wrong, its largest sampled-value
  error falls from 3.2 to 1.7 mV and the sampler gain read at STROBE rises from 0.435 to 0.517, and the trip points
  at ss_cold move by 0.2 to 0.4 mV (``quantizer`` and ``comparator_offset``, ss_cold).
- Converter window a bent by its starting common mode. With the extracted converter and the drawn core's decision
  wiring, the converter bench at ff_hot_lowvdd (``signoff/crossings.toml``) gave window a's pattern means as 29.087,
  29.608 and 29.522 mV, which no single pole fits (ratio -0.166), and the run gave no null. The initial condition
  puts the outputs' common mode at its tt level, VDD - 0.32 V, while it settles at VDD - 0.39 V there and VDD - 0.25
  V at ss_cold_reslow; the common mode settled over window a's first pattern and bent the differential's first
  mean. Taking the common mode from an operating point first does not serve: at ss_cold_reslow that operating point
  has the outputs at VDD, and the null moved by 0.4 point. Window a now repeats its pattern four times, the first
  as a lead-in like window b's, and the bench runs 2.84 us (283 samples). The nulls read 36.77, 36.83 and 36.73 %
  at tt, ss_cold and ff_hot and 36.83 and 36.80 % at the two crossings (``converter``, one run at each corner,
  extracted converter).
- Run time of the extracted comparator. With Magic's extraction of the comparator the channel bench at tt took 29
  minutes of CPU against 23 on the schematic (``channel``, tt, the first stacked layout), which would put CI over its
  200 core-minutes. The extraction draws each finger as a device and holds 310 capacitors, 221 of them between
  signal nets. ``tools/reduce_netlist.py`` merges the fingers into one device each, drops the shorted dummies, and
  splits each coupling under 0.25 fF between two signal nets into a capacitor from each net to VSS (111 of them,
  8 fF in all), which leaves 75 devices and 213 capacitors; ``signoff/cells.toml`` simulates that netlist as the
  comparator's own extraction, which signoff checks against the schematic and against Magic's capacitance. The
  reduced and the full extraction read the same resolve within 7 ps and memory within 0.1 mV at tt, the same trip
  points within 0.2 mV at ss_cold and the same aperture within 3 ps at ss_cold, and the channel at tt drew 1.77 and
  1.76 mW. That channel run took 21 minutes with the reduced netlist against 30 with the full extraction and 23.5
  on the schematic (wall times of runs made side by side, no more runs than cores). Splitting couplings up to 1 fF
  saved no time (71 against 73 s for one offset run) and moved two trip points by 0.4 and 0.6 mV, so the threshold
  stays at 0.25 fF. ``signoff extract`` on a configuration that names an own extraction writes that netlist into
  ``build/extracted/``, not Magic's, so ``make layout`` takes Magic's extraction from ``signoff/magic.toml``, which
  names the comparator's layout alone.

Comparator benches read too early
---------------------------------

To save run time the searches of ``comparator_speed`` and ``comparator_offset`` were first cut from 19 to 18 ns. With
the drawn wiring the retimed output at ss_cold rose 1.6 ns after PH2's second fall (18.8 ns), so the last point still
held the previous decision: the offset bench at tt found q and qb not complementary and voided the run, and the speed
bench's searches ran to the edge of their window. Both searches now run 20 ns, which reads the retimed decision after
it has settled. With the comparator's extraction simulated, the two benches took 35 and 10 minutes of CI's budget
(clean-clone runs of revision 2b38948 and 4d46195), which then stood at its edge. Both now read each decision on the
comparators' SR latches, which hold it 1.06 to 1.13 ns after the probe's STROBE edge at tt and 1.39 to 1.55 ns at
ss_cold (a bench copy that timed the latch outputs of the +90 mV and sign comparators), and end at 17 ns, 3.3 ns after
that edge at ss_cold. The 30-sample offset run at tt and the speed runs at the three corners give the same figures as
before to the last digit, and the offset run takes 30 instead of 35 minutes of CPU.

Breakpoint rows in the waveform records
---------------------------------------

In the clean-clone CI run of revision 62115c3 the quantizer run at ff_hot under the ladder fault was voided: its
record held two rows at 1.1970000000e-06 s, which ngspice writes at a breakpoint and which agree in every printed
digit, and the waveform reader refused any time that did not increase. The fault's catch at that corner was therefore
lost, although the same record read again gives 51 errors. The reader now keeps the later of rows that share a time
and still refuses a time that decreases.

Crossing runs
-------------

``make crossings`` was run once, outside CI, and stopped at its first failure. At ss_cold_reslow (ss, 1.62 V, -40 C,
res and cap low) the vga bench gave a gain range of 27.3 dB over the integrator's reach (0.005 to 1.61 V) and the
integrator bench an offset of 0.27 mV, a gm of 11.4 uS and a tail node at 0.56 V. The converter bench found no null
there: both windows read a MAG duty of 40.1%, so at that crossing a level of window a that should lie inside the
thresholds was decided outside. The comparator offset bench at that crossing and every bench at ff_hot_lowvdd were
not run. The converter failure is listed in ``signoff/pending`` under ``crossings``.

With the converter driven from its flip-flops, single runs of the converter bench at the two crossings
(``signoff sim benches/crossings.toml converter``, schematic) gave a null of 36.78 % at ss_cold_reslow and 36.77 % at
ff_hot_lowvdd. The rest of ``make crossings`` was not run again.

After the comparator resize ``make crossings`` ran to the end (schematic, one run of each bench at each crossing,
the comparator benches with the resized cell):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_reslow
     - ff_hot_lowvdd
   * - vga gain range (dB)
     - 27.27
     - 27.14
   * - integrator offset (mV)
     - 0.27
     - 0.48
   * - converter null (%)
     - 36.81
     - 36.77
   * - nominal trip points of the +90, 0 and -90 mV comparators (mV from threshold)
     - -2.95, -0.05, 2.95
     - -4.05, 0.05, 4.05
   * - resolve at 1.62 V and -40 C, worst of six (ns)
     - 1.44
     - 1.26

Every block works at both crossings and meets its rows. The converter case that failed there is kept as the row
null_crossings of ``signoff/crossings.toml``, which CI runs after the main configuration (about 1 CPU minute). The
outer comparators' thresholds lie 3 to 4.5% inside plus and minus 90 mV at the crossings, which the quantizer's 5 mV
guard covers at the three corners where the quantization row is judged.

After the comparator was redrawn (stacked rows, halved latch, 4 um reference PMOS) and its reduced extraction was
simulated in every bench, ``make crossings`` ran to the end again (one run of each bench at each crossing; vga and
integrator on the schematic, the comparator and the converter extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_reslow
     - ff_hot_lowvdd
   * - vga gain range (dB)
     - 27.26
     - 27.14
   * - integrator offset (mV)
     - 0.27
     - 0.48
   * - converter null (%)
     - 36.83
     - 36.80
   * - nominal trip points of the +90, 0 and -90 mV comparators (mV from threshold)
     - -0.28, -0.08, 0.13
     - -0.28, -0.08, 0.13
   * - resolve at 1.62 V and -40 C, worst of six (ns)
     - 1.13
     - 0.95

Every block still meets its rows at both crossings. The trip points read the same at both crossings to within the
offset search's 0.2 mV step.

With the changed integrator (22.5 pF and the shorter PMOS mirrors) the vga, integrator and ``loop_model`` benches
were run once more at both crossings (``signoff sim benches/crossings.toml``, without mismatch samples). The gain
range reads 27.33 and 27.29 dB and the integrator's offset 0.30 and 0.52 mV at ss_cold_reslow and ff_hot_lowvdd. The
model settles within 72 us at both, with a phase margin of 72.2 and 71.5 degrees and a null agreement of 0.18 and
0.20 point. ``make crossings`` now runs the ``loop_model`` bench too; the comparator benches were not run again, as
the comparator did not change.

Gain search on a PWL source
---------------------------

The quantizer, channel and power-up benches find VREG with an AC search at 10 MHz. The IF record is a PWL source with
no AC magnitude, so the first search divided by a zero input and every step failed. A zero-volt source with an AC
magnitude of 1 now sits in series with the record's EMF, and the transient is unaffected.

False operating point at ss_cold
--------------------------------

The channel bench's gain search now checks the gain it ends on, and at ss_cold it ended 93 dB from its 3 dB target.
The whole channel's operating point there had left dynamic gmin stepping for true gmin stepping, which reported
success on a solution that does not satisfy the circuit: IBIAS at 10 mV with 10 uA flowing into it, VCMI at 25 mV
below its 60 kohm pull-up, and a VGA that passed nothing (-90 dB at every VREG). The search then ran VREG to the top
of its range, so the landed ss_cold channel run started from an unintended preset. Source stepping finds the right
point at ss_cold (IBIAS 0.77 V, VCMI 0.96 V) but fails at tt. A shunt of 1 Tohm on every node
(``rshunt=1e12`` in the configuration's spice options) lets dynamic gmin stepping converge at all three corners
(IBIAS 0.736, 0.774 and 0.693 V, VCMI 1.19, 0.96 and 1.42 V at tt, ss_cold and ff_hot). It leaks at most 2 pA, which
moves a sampled node of 170 fF by less than a nanovolt in a period.

Loop phase margin
-----------------

The first run of the ``loop_model`` bench (blocks simulated at each corner, the comparator and the converter
extracted) gave a phase margin of 49.2, 45.4 and 58.5 degrees at tt, ss_cold and ff_hot against the 60 degrees of
row loop_stability. The worst lock point lies at -10 dBm, where the VGA's control slope is steepest (70 dB/V at tt,
75 dB/V at ss_cold). With 15 pF the loop crossed over at 202 and 209 kHz there. The converter's pole (252 ns at tt,
318 ns at ss_cold) cost 18 and 23 degrees at that frequency, and the OTA's response about 20 degrees more, read
through the RC described below.

The integrator is now 22.5 pF (MIM 106 by 106 um) and its PMOS mirrors are shorter and wider (next section). The
crossover falls to 142 kHz at tt and 152 kHz at ss_cold, and the margin is 69.1, 66.5 and 74.1 degrees at tt, ss_cold
and ff_hot (``loop_model`` bench, ``signoff sim``, every lock point at -20 and -10 dBm with the offset at both
bounds). The loop time constant at the steepest lock point is 1.0 to 1.5 us. Halving the converter's load capacitor
would add about 7 degrees more on the model, but the converter is drawn, so it was left alone. In the model the larger
capacitor moves the MAG duty of the channel bench's last 1,000 samples by 0.1 to 0.4 point, and the transistor runs
read 34.7, 34.7 and 33.9 % against 34.5, 34.8 and 33.9 % before (``channel`` bench, ``signoff sim`` at each corner).

The first figure of the OTA's phase lag (22 degrees at 200 kHz) came from a deck that drove the OTA through the
40 kohm and 2 pF with which the ``integrator`` bench stands in for the converter. In the loop that RC is already
part of the converter's own response, whose deck loads the converter with the integrator's input, so the pole was
counted twice. On the changed OTA the lag reads 19 degrees at 200 kHz through that RC and 11 degrees driven stiffly,
which is how the model's integrator deck now drives it.

Integrator output near the top of its reach
-------------------------------------------

At ff_hot the loop locks at -20 dBm with VREG at 1.70 V, 0.28 V below VDD, because the VGA's control curve sits about
0.3 V higher there. The OTA's output PMOS (4/16, low-Vt, 0.5 uA) needed about 0.26 V across it, so it had left
saturation there. The input differential at which its current balanced rose from 1.5 mV at 1.3 V to 7.3 mV at 1.7 V
and 21 mV at 1.8 V, and the static error at that lock point was -2.2 points with the offset at -3 mV. No window of
the ff_hot records stayed in the band (the lowest read 33.8 %), so ``settle_us`` read the record's length, 400 us.

A mirror's share of the input-referred offset goes as 1/L at a fixed current, whatever its W/L, while its saturation
voltage goes as the inverse square root of W/L. The PMOS loads are now 30/10 and the outputs 10/10, three times the
W/L at 0.63 times the length, so the saturation voltage halves. The balance input at 1.7 V is now 3.0 mV at ff_hot,
the static error at that lock point -1.3 points at -3 mV, and every ff_hot record settles within 82 us. The offset
sigma over the 30-sample mismatch run rose from 0.57, 0.62 and 0.56 mV to 0.70, 0.76 and 0.70 mV at tt, ss_cold and
ff_hot (``integrator`` bench, ``signoff sim``), against the 1.0 mV that row integrator_offset holds.

DC sweeps under the compatibility mode
--------------------------------------

The loop model's integrator deck sweeps the output current over the input differential and VREG. Run by hand it took
2 s, and inside the bench 46 s, with 6,586 of its 8,917 points going through dynamic gmin stepping. signoff runs
ngspice with ``ngbehavior=hsa``, and that setting alone reproduces the slow sweep (``numdgt``, ``ng_nomodcheck`` and
``norefvalue`` do not). The cause inside ngspice was not traced. The sweep now steps 5 mV and 0.1 V, about a quarter
of the points, which keeps its share of the bench near 13 s.

Simulator notes inside table lines
----------------------------------

At ff_hot one row of the VGA table came back as ``table vga 1.77883Note: Starting dynamic gmin stepping``, because
ngspice writes its notes to standard error and both streams went to one file, so the run failed on an unreadable
row. The bench's runner now keeps the two streams apart and reads figures and tables from standard output alone,
while an error line in either still fails the run.

Model fault that crashed
------------------------

In the clean-clone CI run of revision 2c9c434 the R1/R2 fault did not fail row loop_settle but voided its ff_hot run.
With the null at 63 % the loop locks at -20 dBm with VREG at 1.895 V, and the integrator's small-signal response had
been simulated only from 0.2 to 1.80 V, so the phase-margin step stopped the bench with an error, and signoff counts a
voided run as a crash, not a catch. The response is now simulated at 19 points from 50 mV above VSS to 50 mV below
VDD. A loop that still has no lock point, or whose gain never crosses unity, prints no phase margin, so that row
fails as unmeasured while the settling figure of the same run stands. Under the fault ``settle_us`` reads 400 us at
every corner (CI runs of 7912cc8 and 63391a6).

Gain lookup in the model
------------------------

The model's sample loop reads the VGA gain from a table on a 1 mV grid of VREG. Rounding to the nearest point, as
first written, quantised the gain in steps of up to 0.07 dB where the VGA rises 70 dB/V, enough to move the duty by a
few hundredths of a point and to leave a dead band around the lock point. The pytest case of an ideal loop found it
(its lock read 40.04 % against a 40 % null). The table is now interpolated linearly between its points.

Model converter against the converter bench
-------------------------------------------

The model's converter null, from the converter's two DC states and the charge that each toggle moves, computed for
the converter bench's own two patterns, lies 0.17, 0.20 and 0.19 point below the bench's null at tt, ss_cold and
ff_hot (36.60 against 36.77 % at tt), within the 0.3 point of row model_agreement. The DC states alone null at
36.84 %, and the toggle charge (0.35 fC, 0.55 % of duty a toggle at tt) moves that to 36.59 % at the patterns' 0.45
toggles a sample. The bench's two pattern means sit 1.2 and 0.6 mV above the states' prediction. A charge that each
period moves whatever the decision, such as clock feedthrough of the retiming flip-flops into the steering gates,
would act so, but no run has isolated it.

Model against the transistor loop
---------------------------------

``make loop-check`` runs the model on the channel bench's own IF record from the channel bench's preset VREG at each
corner, with the block parameters of the same corner, and compares the last 1,000 samples and the final VREG with
the channel runs. On the runs of the clean-clone CI runs of revisions 732d52e and 431ef8a, which gave the same
figures (comparator and converter extracted, offsets from the two-pass search):

.. list-table::
   :header-rows: 1

   * - Corner
     - MAG duty, model
     - MAG duty, transistors
     - VREG at 15 us, model
     - VREG at 15 us, transistors
   * - tt
     - 35.5 %
     - 34.7 %
     - 1.3033 V
     - 1.3068 V
   * - ss_cold
     - 35.6 %
     - 34.7 %
     - 1.0473 V
     - 1.0645 V
   * - ff_hot
     - 34.6 %
     - 33.9 %
     - 1.5837 V
     - 1.5754 V

Every corner agrees within the 1 point and 20 mV that the check holds. The model reads 0.7 to 0.9 point above the
transistors at every corner, and device bypass accounts for it: on the 30 us run without bypass (next section) the
model and the transistors agreed within 0.1 point and 1.8 mV, with the offsets of the earlier one-history search. The
nominal trip points of the two-pass search (offset search after one history, above) lie 2.6 mV nearer zero on the
outer comparators at tt than those of the old search, which lowered the model's final VREG by 2 to 4 mV. Over the
first half microsecond the transistors' VREG falls by 11 to 16 mV before it rises, and the model's does not. The
channel bench's operating point leaves the converter at VCP - VCN = -144 mV (tt), between its two states, and the
integrator pulls VREG down until that has decayed 0.35 us later. The model starts the converter at its null, so the
transistor trajectory lags by about 1 us until both meet near 4 us (``doc/loop_check.png``).

Function rows below the null
----------------------------

The ``channel`` runs read 34.7, 34.7 and 33.9 % against a converter null of 36.77 % at tt. ``make channel-30us`` ran
the channel bench at tt for 30 us without device bypass, with the integrator's inputs written out (schematic front
end, comparator and converter extracted). Over 15 to 30 us it read 35.87 % and VREG 1.3208 V at the end, and the
model on the same record from the same preset reads 35.96 % and 1.3190 V.

The OTA's input differential averages +3.9 mV over those samples, which at 494 mV of converter output per unit of
duty is 0.8 point. Its own balance at that VREG is 1.6 mV (the nominal offset and its finite gain, from the model's
DC table), and the rest is the converter's ripple rectified by the OTA, which the model also holds. The model's
converter null at the IF's toggle rate is 36.59 %, 0.2 point under the converter bench's (model converter, above).
Over 5 to 15 us the run without bypass reads 35.5 % against 34.7 % in the channel run with bypass, so device
bypass lowers the function figure by a further 0.8 point. The IF record's own rms
falls from 82.7 mV over its first 5 us to 79.8 mV over 5 to 15 us and 78.6 mV over 15 to 30 us, and VREG follows it
from 1.288 V at 5 us to 1.309 V at 15 us and 1.321 V at 30 us. Following that drift needs about 50 pA from the OTA,
4 uV at its input, so the drift itself moves the duty by much less than 0.01 point.

Long records on the model
-------------------------

``make loop-long`` runs the model outside CI on one record of 2 ms at each corner: -20 dBm from its lock point, a step
to -10 dBm at 0.6 ms and back to -20 dBm at 1.2 ms, and three starts from VREG at 0 V at -20, -15 and -10 dBm. With
the parameters of the ``loop_model`` runs of the CI run of revision 63391a6, every step settles within 45 us (to -10
dBm) and 49 us (back to -20 dBm), counted to the end of the first window from which every window lies in the band, and
the window duty from 200 us after each step on stays within 35.4 to 37.0 %. From VREG at 0 V the loop settles within
72 to 82 us at every corner and level. The windows are 41 us long, so no settling time can read below that.

AGC monitor timing
------------------

With the platform's full-adder map, synthesis built the window sum of ``rtl/agc_monitor.sv`` from ripple chains of
the kit's fa and ha cells, and the path into ``in_band`` missed setup by 1.3 ns at the slow corner (ss_100C_1v60,
max RC, 5 % derate). Timing repair after the clock tree brought it to -0.84 ns. The flow's configuration now clears
``ADDER_MAP_FILE``, so that ABC maps the adders itself. That costs about 24 % more cell area and leaves +0.75 ns
before placement. Padding each cell by two sites in global placement and one in detailed placement gave fewer met1
shorts at the start of detailed routing and about a quarter less CPU for the flow.

SIGN and MAG change 1.3 to 3.1 ns after CLK rises (VDD/2 crossings of MAG against the clock source in the channel
runs of the CI run of revision e10fa14: 1.62 to 1.97 ns at tt, 2.45 to 3.05 ns at ss_cold, 1.29 to 1.49 ns at
ff_hot). A monitor clocked on the rise of CLK would capture them with 1.3 ns of hold margin at ff_hot before its own
clock tree's insertion delay. The monitor is therefore clocked on the fall of CLK, and its SDC gives SIGN and MAG an
input delay of 6.0 to 8.5 ns against that edge. With it the routed monitor has 0.30 ns of setup slack at the slow
corner and 0.29 ns of hold slack at the fast corner (``signoff sim``, ``logic_flow``).

Debian's Icarus 12 (``/usr/bin/iverilog`` on this machine) refuses ``$fgets`` into a string, which both monitor
benches use to read their case files. The Icarus 13 in ``/usr/local/bin`` takes them, and ``.ci/run`` stops with a
message when the ``iverilog`` on PATH is older.

The reset test first printed ``unknowns`` as the count of unknown output bits summed over every clock after reset,
while the row logic_reset counts outputs. Both read 0 on the design, but a fault would have been reported in
bit-clocks (53,248 for a ``count`` left out of the reset). The test now counts each output that is unknown at any
clock after reset once, and prints the bit-clocks beside it as ``unknown_bits``. Without the reset of ``count`` it
reads 1 output, and with ``lock`` also left out it reads 2.

Converter bench length
----------------------

The converter bench's third window (40 % duty with fewer MAG toggles) serves only the loop model's charge per
toggle, while the null rows take their figure from the first two windows. The bench now stops at 2.09 us, after the
second window, and its measurement is told to read windows a and b alone (``--windows a b``). The ``loop_model``
bench runs the same deck on to 2.84 us for the third window. The null is unchanged (36.773, 36.827 and 36.730 % at
tt, ss_cold and ff_hot, the same as in the CI run of e10fa14), and each of the 38 converter runs of a whole
sign-off run takes about a quarter less CPU.

CPU budget
----------

The budget is 200 core-minutes for the whole sign-off run, counted on the slower of the machines of the kind that
CI runs on, which takes about twice as long as the faster (88 and 174 run-minutes for the same work on two 8-core
machines). Run-minutes are the wall times of the single-threaded runs under ``build/signoff/``, from each run's deck
to its log, summed over a clean-clone CI run in which no more runs than cores shared the machine.

.. list-table:: Clean-clone CI runs on this 8-core machine
   :header-rows: 1

   * - Revision
     - Run-minutes
     - Change to the work
   * - e10fa14
     - 95.2
     - the loop model, no monitor
   * - 732d52e
     - 112.6
     - the monitor's benches and flow (2.6), the two-pass offset search (12.7 to 18.6), the shorter converter bench
   * - 431ef8a
     - 94.5
     - the ladder fault on the drawn core's decisions bench instead of the quantizer
   * - 25c7bd7
     - 70.7
     - none (the reset test's figure counts outputs)

The same work took 109 run-minutes in the run of 732d52e (without its 5.7 minutes of ladder-fault quantizer runs and
with the 1.7 minutes of core runs that replace them), 94.5 in the run of 431ef8a and 70.7 in the run of 25c7bd7,
within an hour and a half on one machine; the channel runs alone took 693 to 789 s, 597 to 659 s and 471 to 511 s.
Counted twice over for the slower machine, the whole run needs about 140 to 220 core-minutes, so the budget stays
open.

Three savings were made and measured:

- The comparator's Magic extraction is reduced before the channel's runs (drawn core, above): a channel run at tt
  took 21 minutes against 30 with the full extraction.
- The converter bench stops after the two windows that place the null (converter bench length, above): each of its
  36 runs takes about a quarter less, 9.7 against 11.6 run-minutes in the runs of 431ef8a and e10fa14.
- The ladder fault is judged by the drawn core's decisions bench, 2 wrong outputs of 16 at each corner, where it ran
  the quantizer three times: 1.7 instead of 5.7 run-minutes.

What remains is mostly fixed by rows. In the run of 431ef8a the four closed-loop runs took 43.2 run-minutes, and each
judges 1,000 samples after a 5 us lead, about three and a half loop time constants at ff_hot. The mismatch runs whose
sample counts the locked rows set took 27.5 more (comparator offsets 17.0, converter 8.3, integrator 2.2). The offset
search needs its eleven 17 ns steps at a 20 ps step limit, because one pass reads the trip point nearer the threshold
by half the memory (offset search after one history, above) and a 50 ps limit moved a trip point by 0.8 mV (offset
bench search, above). A shorter channel lead, fewer offset steps, a coarser step limit and fewer mismatch samples were
each weighed and left out, because each would loosen what a row judges.

The transient decks that CI runs set ``.options klu``, so that ngspice-45 solves them with KLU instead of its default
SPARSE 1.3. The log names the solver of each analysis (``Using KLU as Direct Linear Solver``). The loop model's
``.noise`` deck (``benches/loop_model/comparator_noise.sp``) stays on SPARSE, because KLU breaks ``.noise``. The deck's
line follows the ``[spice]`` options that signoff writes into each run's header, and both apply. Every run of
``signoff/digitizer.toml`` below carries ``rshunt=1e12`` ahead of ``klu`` (``signoff/core.toml`` sets no options), and a
bare ngspice deck whose node hangs on two capacitors fails its operating point under KLU alone but solves with the
two lines in that order. The copies of the channel bench that
``make bypass`` and ``make channel-30us`` write keep the line, so that both runs of ``make bypass`` use one solver and
differ in device bypass alone. Their recorded figures (device bypass in the closed-loop runs, above) were made on
SPARSE, and neither target has been run with KLU.

.. list-table:: SPARSE and KLU, ``signoff sim`` on this 8-core machine, 22 December 2026
   :header-rows: 1

   * - Bench
     - Corners, view
     - SPARSE
     - KLU
     - SPARSE CPU
     - KLU CPU
     - Saving
   * - ``channel``
     - tt, schematic with extracted comparator and converter
     - duty_pct 34.7, start_duty_pct 11, vreg_end 1.3067 V, power_mw 1.768
     - duty_pct 34.9, start_duty_pct 11, vreg_end 1.3041 V, power_mw 1.768
     - 525 s, 532 s
     - 417 s, 449 s
     - 21 %, 16 %
   * - ``powerup``
     - tt, as ``channel``
     - duty_pct 36.6, start_duty_pct 71
     - duty_pct 36.5, start_duty_pct 71
     - 586 s
     - 460 s
     - 21 %
   * - ``core``
     - tt, ss_cold, ff_hot, extracted core
     - errors 0, 0, 0
     - errors 0, 0, 0
     - 120 s
     - 84 s
     - 30 %
   * - ``quantizer``
     - tt, ss_cold, ff_hot, schematic with extracted comparator and converter
     - errors 0, 0, 0, judged 90, 91, 91
     - the same
     - 264 s
     - 227 s
     - 14 %
   * - ``comparator_offset``
     - tt, nominal devices, extracted comparator
     - offsets -3.475, -0.475, +2.725 mV
     - the same
     - 27.1 s
     - 24.3 s
     - 10 %
   * - ``comparator_offset``
     - tt, samples 1 to 3, extracted comparator
     - nine offsets from -7.475 to +5.525 mV
     - the same, sample for sample
     - 78.6 s
     - 71.3 s
     - 9 %
   * - ``comparator_speed``
     - tt, ss_cold, ff_hot at 1.62 V and -40 C, extracted comparator
     - slowest resolve_ns 1.0077, 1.1180, 0.9544
     - the same, all 18 values
     - 151 s
     - 123 s
     - 18 %
   * - ``converter``
     - tt, ss_cold, ff_hot, nominal devices, extracted converter
     - null_pct 36.773, 36.827, 36.730
     - the same
     - 30.8 s
     - 28.4 s
     - 8 %
   * - ``loop_model``
     - tt, nominal devices, as ``channel``
     - settle_us 81.92, phase_margin_deg 69.17, null_agreement_pts 0.175
     - the same, every figure
     - 40.5 s for the converter and offset decks
     - 36.1 s for the same decks
     - 11 %

Each SPARSE run is the committed deck of revision 24d680b, copied under ``build/`` and run through a scratch
configuration that includes the bench's own, beside its KLU run on one thread each while other runs shared the
machine. The SPARSE ``loop_model`` run was made in a checkout of 24d680b. A CPU time is the time
from each run's deck to its log in the run folder, summed over corners or samples. Where ``ps`` read the CPU time of
the ngspice process (every run but the first ``channel`` pair), it lay up to 2 % (8 s) below that time in the
closed-loop runs and up to 3 s below it in the others. The ``channel`` bench was run twice with each solver.

Both solvers give the same starting duty, and a rerun of the same deck is bit-identical (the ``channel.txt`` of the
two SPARSE runs and of the two KLU runs match byte for byte). The closed-loop duty is therefore judged against its
own scatter over the 1,000 samples that it counts. The binomial standard deviation, the square root of p (1 - p) /
1000, is 1.5 points for both benches. The standard error from ten blocks of 100 samples is 0.8 point for ``channel``
and 2.5 points for ``powerup``, whose blocks still drift. KLU moves the duty by 0.2 point in ``channel`` (4 of the
last 1,000 MAG decisions differ) and by 0.1 point in ``powerup`` (3 differ), and the sampling instants of the two
solvers agree within 21 ps. ``channel`` and ``powerup`` were compared at tt alone, while CI also runs ``channel`` at
ss_cold and ff_hot.

If the other corners and samples save as these runs do, the four closed-loop runs of the CI run of 431ef8a would
take about 8 run-minutes less than their 43.2, and its comparator offset and converter runs about 2 less than their
25.3. That is about a tenth of the whole run, or some 20 core-minutes on the slower machine. This is an estimate from
the table and no whole run with KLU has been made.

The whole run with KLU and the array was measured side by side with the run before the array: clean clones of
revisions 24d680b and ca5e871, each ``.ci/run`` with an empty HOME, pinned to four cores of this machine each
(``taskset``), the second started 20 s after the first. Run-minutes are counted as above, with command benches from
their command line to their log.

.. list-table:: Side-by-side clean-clone runs on this machine, 22 December 2026
   :header-rows: 1

   * - Bench
     - 24d680b
     - ca5e871
   * - channel (3 runs)
     - 25.4
     - 21.3
   * - comparator_offset (30)
     - 13.1
     - 11.8
   * - loop_model (6)
     - 9.0
     - 8.0
   * - powerup (1)
     - 8.9
     - 7.2
   * - converter (36)
     - 7.5
     - 7.0
   * - quantizer (3)
     - 3.9
     - 3.3
   * - core (6)
     - 3.4
     - 0.7
   * - comparator_speed (3)
     - 2.7
     - 2.2
   * - logic_flow (1)
     - 2.1
     - 2.8
   * - integrator, vga, crossings, logic benches
     - 1.9
     - 2.3
   * - array_decisions (6)
     -
     - 13.3
   * - total
     - 77.7
     - 79.8

The work both runs share took 11.2 run-minutes less, from KLU and from the core bench's step limit, which was 10 ps
and is now the quantizer bench's 1 ns with breakpoints (the decisions row reads 0 wrong outputs of 16 and the ladder
fault 2 at every corner, as before, and each run takes 5 to 8 s instead of 31 to 37 s). The array bench adds 13.3, so
the whole run is 2.1 run-minutes (3 %) longer than before the array, and the row cpu-budget stays open. Three
savings were made for the array and measured:

- ``.options klu`` in the seven transient decks that CI runs (table above).
- The array bench in 32 samples instead of 44, with its zero levels first as the settling time and three judged
  samples a level (array bench, above): 13.3 run-minutes for its six runs, against 19.0 in the clean-clone run of
  eaad0c5, where the whole run read 92.3 against 83.9 for 24d680b, started together on two cores each.
- The core bench at a 1 ns step limit: 0.7 against 3.4 run-minutes.

The logic flow took 0.7 minute longer with the larger monitor, and the rest of the difference lies within the
scatter of repeated runs. A shorter closed-loop lead, fewer offset steps, a coarser step limit in the comparator
benches and fewer mismatch samples were weighed again and left out, because each would loosen what a row judges.

Shared ladder of the array
--------------------------

The array's four slices take their thresholds from one res_high_po string, so that the twelve comparators compare
against the same taps. The string carries the four slices' ladder currents (one 9 x 5 uA sink a slice, 172 uA in
all) through units of a quarter of the single ladder's resistance (w = 8 um against 2 um), so its taps sit where
the single ladder's do and the current is that of four single ladders. A first sketch with one slice's IBL feeding
the whole string would have hung every channel's thresholds on one bias input. With the sum, a slice whose bias
current is missing lowers the string current by a quarter: the span falls from 90.9 to 68.4 mV and RM rises by
64 mV at tt (``array_ladder_bias``, operating point), and the other three loops then lock at a sigma about a
quarter lower.

Each slice's RH, RM and RL come from a branch of its own: a res_high_po from the string's tap, a 4 pF MIM
capacitor across RH and RL and 2 pF from each tap to VDD, the same capacitors as the single ladder's, with the
star's wire load. A slice's sampling charge and regeneration kicks then land on its own capacitors, and the branch
resistors keep them from the other slices for the nanoseconds of a decision. With 525 ohm branches everywhere,
``array_decisions`` at ff_hot read a droop of 1.60 mV, span crosstalk of 0.04 mV and rm crosstalk of 0.43 mV
(``signoff sim`` of ``signoff/array.toml``, drawn cores extracted, this machine). RM's branch carries almost no mean
current (rm moved by 0.6 mV when the resistor was raised), so it now takes 2.1 kohm. That brought rm crosstalk at
ff_hot to 0.15 mV, left it at 0.25 mV at ss_cold and raised it from 0.29 to 0.36 mV at tt, with the droop and span
crosstalk unchanged. RH and RL carry each slice's mean sampling and kick current and keep 525 ohm. The crosstalk
goal of 0.2 mV is met on the span at every corner (0.04 to 0.07 mV) and missed on rm at tt and ss_cold, which
stands in ``signoff/pending``. At tt the largest rm change is one block's (victim 6 mV short of the upper
threshold), where rm at the strobe read 0.36 mV lower with the aggressors at -45 mV than with its neighbours. The
sign comparator takes both its references from rm, so rm reaches SIGN only through mismatch.

The array ladder holds 25,485 um2 of MIM capacitance, against 20,388 um2 for four single ladders: each branch has a
single ladder's capacitors, and the string keeps a set of its own (2 pF on each tap and 4 pF across the span).

Array bench
-----------

``array_decisions`` runs four drawn, extracted cores, each with its own clock generator, bias and integrator load,
on the array ladder, from one clock (``tests/cases/array_samples.sp``). After an 8-sample lead-in the victim (slice
3, on the longest branch) takes six levels, 6 mV either side of zero and of each outer threshold, each held for four
samples, the two levels about zero first. In every block the three aggressor channels step together between inside
(+/-45 mV) and full-scale (+/-200 mV) samples at each sample, and the middle of the three judged samples takes
+45, +200, -45 and -200 mV in turn from block to block, between neighbours of the other magnitude and both signs.
The victim's outer levels are multiples of its own span: the deck stops the transient in the sample before the
first of them, sets the span from the victim's taps at four of its strobes in the zero blocks, and resumes, and the
measurement checks that the span was set in that sample. The inputs' common mode is the victim's RM at the
operating point, where the VGAs' output common mode sits. The step limit is 1 ns with breakpoints at every clock and
input edge, as in the quantizer bench.

A first control block measured ``par('v(rh3)-v(rl3)')``, which ngspice's control-section ``meas`` does not take.
Each failed measure kept its preset value of -1, so the victim's levels were set from a span of -1 V and the run
went on. The deck now measures each tap apart and sets the levels only when all four strobes gave a value.

With an 8-sample lead-in before the victim's first outer level the taps were still settling from the operating
point: at ff_hot rm fell by 40 mV over the first 15 samples with a time constant of about 3 periods, and the span at
the victim's decisions lay 1.8 mV above the lead-in's mean, so the victim's samples sat 4.2 mV from their
thresholds instead of 6 mV. A 14-sample lead-in and five samples a level (44 samples) fixed that, but the six runs
of the bench then took 19.0 run-minutes in the clean-clone run of eaad0c5, more than KLU saved. The zero levels need
no span, so they now come first and serve as the settling time, and each level has three judged samples, 32 samples
in all. The bench prints the smallest distance of the victim's samples from their thresholds
(``victim_distance_mv``). That layout first reset the inputs' common mode to the victim's rm when the span was set,
inside the second zero block, and the step moved rm by 1.2 mV at the next decision (0.76 mV of rm crosstalk at
ff_hot). The common mode now stays at the operating point's RM.

The measurement's first check that the span was set in time read ``v(span)`` at the sampling instants either side of
the first outer level's change and voided every run, because the sample before that change is taken at 156.3 to
156.5 ns, where the deck's stop at 156.5 ns fell. The deck now stops at 150 ns, in the sample before, and the check
reads the two instants that bracket that stop. The first form of the crosstalk goal named the bench's figure
(``array_decisions.crosstalk_mv``), which signoff's goals do not see, and the goals check failed with no figure; the
goal now bounds the row's figure ``spec.array_crosstalk_mv``.

Crosstalk against the victim's own settling
-------------------------------------------

Crosstalk was first read as the spread of the victim's taps across the four judged samples of each victim level,
at every point of the 1.5 ns after STROBE. At ff_hot that read 1.29 mV on rm (0.80 mV at tt), but the waveforms
showed the spread to be the victim's own settling: each change of the victim's level moves its rm by about 3 mV
over a few periods, through its own sign comparator's kicks, while the aggressors' levels changed rm by a few
tenths of a millivolt. Each judged sample is now compared with the mean of its neighbours at the same level,
which removes a linear drift and keeps a step of the aggressors between inside and full scale at its full size,
because their levels alternate between inside and full scale from one sample to the next. The same waveforms read
0.29, 0.25 and 0.43 mV on rm and 0.08, 0.05 and 0.04 mV on the span at tt, ss_cold and ff_hot.

Lock on a narrowband IF
-----------------------

A GPS L1 C/A IF is often 2 to 4 MHz wide. On the loop model (``make narrowband``, tt, -15 dBm, 1,000 windows) the
windows of a 2 MHz IF centred at 10 MHz scatter by 3.20 points rms at a fixed gain of exactly 0.9 sigma (0.78 on
the flat IF), and 44.7 % of them fall outside 36.8 +/- 2.5 %. The loop follows the slow part of the IF's power and
cuts the scatter to 0.74 points, but 1.2 % of the windows still fall outside the band, and under the band's rule
alone LOCK fell 12 times in 1,000 windows. LOCK is now held within 36.8 +/- 5 points (``HOLD_LO``, ``HOLD_HI``)
until four windows in a row lie outside the band (``RELEASE``). With it LOCK did not fall in the same windows. A
loop moved 7.2 points below or 6.5 points above the target by an integrator offset lost LOCK 41 and 51 us after the
step, against 31 and 21 us under the old rule. At a fixed gain a 2 MHz IF still drops LOCK under either rule. The
routed monitor with the new rule has 0.511 ns of setup slack at the slow corner and 0.285 ns of hold slack at the
fast corner, in 619 cells (``signoff sim``, ``logic_flow``, this machine).

Array closed loop
-----------------

``make array-loop`` runs the four slices on the array ladder in closed loop for 15 us at tt, each slice from its own
gain search, with the slices at -20, -17, -13 and -10 dBm on records of their own. The first run started slice 3
(-10 dBm) from 6 dB of VGA gain, taken as its lock gain plus 4 dB by scaling the channel bench's start. Its loop
locked at VREG 1.234 V, only 2.6 dB below the start, and the first 100 samples after 0.1 us read 40 % against the
48.8 % that the row array_loop_start_3 asks. The -10 dBm record's first microsecond also runs low (the first 25
samples read 56 %, the next 25 read 36 %). Every loop locked: MAG duty over the last 1,000 samples read 34.9, 35.9,
36.0 and 35.2 %, and the power per channel 1.769 mW (``signoff sim signoff/array_loop.toml array_loop`` at tt on
revision 08f1887, 53.6 minutes of CPU). Slice 3 now starts from 9 dB.

.. list-table:: Array closed loop, ``signoff sim signoff/array_loop.toml array_loop`` on revision 488c0a5, this machine
   :header-rows: 1

   * - Corner
     - starting duty, -20, -17, -13, -10 dBm (%)
     - duty, last 1,000 samples (%)
     - power per channel (mW)
     - CPU (min)
   * - tt
     - 0, 0, 7, 53
     - 34.9, 36.0, 36.1, 35.2
     - 1.77
     - 62
   * - ss_cold
     - 0, 0, 5, 52
     - 34.7, 35.9, 36.2, 35.4
     - 1.40
     - 68
   * - ff_hot
     - 2, 1, 8, 57
     - 32.6, 35.2, 35.0, 34.7
     - 2.33
     - 56

Every starting duty meets its row, and every loop locks. At ff_hot the -20 dBm slice reads 32.6 %, 0.2 point below
the band, and the row array_loop_function_0 of ``signoff/array_loop.toml`` misses there. That slice locks at VREG
1.68 V, near the top of the integrator's reach, where the loop model's static error at -20 dBm and ff_hot is -1.3
points (loop phase margin, integrator output near the top of its reach, above), and the transistor runs read about
0.8 point below the model through device bypass. The miss is listed as it stands. The 2.33 mW at ff_hot is beyond
the power limit, which the specification states at tt alone (1.77 mW there).

Offset of the outer comparators
-------------------------------

The 30-sample offset run at tt on the extracted comparator read 3.49, 2.55 and 3.95 mV for the +90 mV, sign and
-90 mV comparators, against the 3.2 mV that the design aims at so that a 30-sample estimate passes the 4.0 mV limit
with 95 % confidence. With the ladder's taps replaced by ideal sources in a copy of the bench, the same samples read
3.43, 2.52 and 3.83 mV. Each outer trip point moved about 1 mV outward, so the taps shift the mean and not the
spread, and no ladder change can lower it.

Each matched group's share was measured on all three comparators by the method of the comparator offset section
(extracted, tt). The three tables agree within the search's resolution:

.. list-table::
   :header-rows: 1

   * - Group
     - device sigma (mV)
     - S, share (mV), each comparator
   * - input pair, 18/1
     - 0.82
     - 1.96, 2.27
   * - clock NMOS, 40/0.15
     - 1.90
     - 0.42 to 0.44, 1.13 to 1.18
   * - latch NMOS, 40/0.25
     - 1.29
     - 0.56 to 0.58, 1.02 to 1.06
   * - latch PMOS, low-Vt 40/0.5
     - 2.44
     - 0.24 to 0.26, 0.83 to 0.90
   * - reset NMOS and low-Vt PMOS
     - 3.99 and 5.82
     - 0.06 to 0.07, 0.36 to 0.49
   * - reference switch PMOS, 4/0.15
     - 7.56
     - 0.02, 0.21 to 0.26
   * - root sum of squares
     -
     - 2.93 to 2.97

At its trip point an outer comparator's sampled nodes return to VCMC as the sign comparator's do, so its sampler
gain is the same, and the rows differ by the draw of the 30 seeds. The schematic's devices are ordered differently
from Magic's and read 2.30, 2.98 and 2.32 mV, and any redraw renumbers the extracted devices and draws again, so
sizes are compared on the schematic, where a change of size keeps each device's draw.

Every share scales with the sampler's gain, Cs/(Cs + Cgate + Cpar), about 0.5. Three attempts were recorded
(``signoff sim`` of ``comparator_offset``, 30 samples, tt):

- Sampling capacitors twice as large, alone or with their switches, left more than 3.2 mV of memory after a
  full-scale decision even at tt, and the offset search's second pass ran to its edge in every sample.
- A lower input pair W/L lowers the latch's referred share: 12/1.5 read 1.94, 2.63 and 2.17 mV, and with sampling
  capacitors 1.5 times larger 9/2 read 1.70, 2.23 and 1.98 mV (schematic). Both fail the core bench's decisions at
  ff_hot, 1 to 9 wrong outputs of 16, drawn and schematic. A wider pair (27/1) raised every sigma by 1.3 to 1.6
  times.
- Sampling capacitors 1.5 times larger (11.3 x 11.3 um) with every sampling, reference and reset switch 1.5 times
  wider, drawn, with the ladder's span capacitor at 6 pF to hold the droop within 2 mV: 2.40, 2.43 and 2.45 mV
  extracted, resolve 0.95 to 1.11 ns, no quantization error, 1.80 mW at tt, and ``signoff/core.toml`` passed.
  Its memory at 1.62 V and -40 C rose from 1.4 to 6.2 mV at ss_cold, where the ``loop_model`` bench's offset deck
  then found no trip point, which voids rows loop_settle, loop_stability and model_agreement there. The change was
  reverted.

The outer comparators therefore stay at 3.49 and 3.95 mV, within the 4.0 mV limit and above the 3.2 mV design
target, which stands in ``signoff/pending``. The memory that the larger sampler leaves at ss_cold comes with the
bench's 2.5 kohm sources that stand for the VGA output, and a remedy needs a stiffer VGA output, at a cost in
power, or another precharge level VCMC, neither of which was tried.

Channel split into a slice and a ladder
---------------------------------------

The channel is now one ``slice`` (bias, VGA, clock generator, core, integrator and the wire loads between them) on
one ``ladder``, with the same devices, so that the array can reuse the slice. The split reorders the simulator's
nodes and moves the closed-loop results by a few decisions: with SPARSE the channel bench at tt read 34.9 % after the
split against 34.7 % before, and the powerup bench 36.6 % both times (``signoff sim`` at tt, this machine). With KLU as
well, the clean-clone run of ca5e871 reads 34.8, 34.7 and 33.9 % for row function and 36.5 % for function_typical,
against 34.7, 34.7, 33.9 and 36.6 % in the run of 24d680b, and every other single-channel figure is the same.
