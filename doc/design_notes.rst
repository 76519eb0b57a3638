Design notes
============

Each design failure met while the channel was brought up on transistors is kept here with its cause and its fix.
Figures come from the schematic at the corner named, from the bench named, run with ``signoff sim``.

Integrator input pair in triode
-------------------------------

The first integrator used pfet_01v8 diode loads on the NMOS input pair. At 0.5 uA a long pfet_01v8 needs a
source-gate voltage of about 1.1 V at tt and 1.2 V at ss_cold, so the pair's drains sat below its sources' headroom
with the inputs 0.35 V below VDD, and the ``integrator`` bench found no zero crossing of the output current at
ss_cold. The loads and output mirror are pfet_01v8_lvt (0.58 V at tt, 0.77 V at ss_cold), which leaves the pair
0.3 V or more of drain-source voltage at every corner.

Ladder span and common mode
---------------------------

With 1 kohm units on the mirrored 43 uA the ladder spanned 86 mV instead of 90 mV and RM sat 17 mV above the VGA's
output common mode. The units were lengthened to 1.05 kohm and the top section to 6.0 kohm. RM now lies within
1 mV of the VGA common mode at tt and within 8 mV at ss_cold and ff_hot, and RH - RL is 90.2, 92.1 and 86.7 mV at
tt, ss_cold and ff_hot.

Precharge level too low and too soft
------------------------------------

VCMC was first set near 0.65 V for a small Vov/Vds of the triode input devices. At that level the Lewis-Gray
comparator did not decide, and it needs about 0.83 V. A 5 uA diode with 2.4 pF then sagged by 0.15 V under the first
PH1E pulses and took more than 300 ns to recover, so the quantizer bench's first samples were decided wrongly. VCMC
is now a diode on 20 uA with 5 pF, which recovers within 150 ns.

Comparator memory
-----------------

After a decision the losing regeneration node was not fully precharged at the next STROBE (11 mV left), and the
latch's source nodes kept the previous imbalance, so the next decision was biased by tens of millivolts toward the
previous one. The quantizer bench showed 21 errors in 90 samples, each following the previous sample's sign. A PMOS
across the two regeneration nodes equalizes them while STROBE is low, the precharge devices were widened to 4 um, and
NMOS switches on a local STROBE inverter clear the latch's source nodes during reset. An alternating +/-200 mV then
+/-3 mV sequence now decides every sample correctly.

Aperture of the sampler
-----------------------

The tracking current of the sampling capacitors flows through the PH1E reset switch, so the comparator-side node
was 15 mV off VCMC during fast parts of the IF and the sample was in effect taken about 0.3 ns before PH1E reached
VDD/2. The quantizer bench still showed errors on samples 5 to 13 mV from a threshold. The reset switches were
widened to 6 um, the input switches to 6 um (PMOS) and 2 um (NMOS), and the PH1E driver was strengthened. The
quantizer measurement takes the sampling instant where PH1E falls through 0.75 VDD, which is where the reset switch
opens (VCMC plus its threshold).

Converter bench settling
------------------------

The converter's RC load has a time constant of about 200 ns, so the mean differential output of a short window still
carries the previous window's state. The bench repeats a 10-sample pattern, and the measurement takes the means of
the last three whole patterns of each window and extrapolates their geometric approach to the steady state. The
fitted ratio (0.62 and 0.70 per 100 ns at tt) is printed with the null. The staircase is driven through 1 kohm,
because through 2.5 kohm the three sampling capacitors did not settle within PH1 and a level 24 mV beyond +90 mV was
read as inside.

Simulation run time
-------------------

With a 0.1 ns maximum step the core and clock generator took 1.7 s of CPU per 10 ns period. The transistor benches
now use a 1 ns maximum step, ``bypass=1`` and ``trtol=30``. Charge is conserved at any step and the Newton
tolerances keep their defaults, so sampled charge is not affected. The cost fell to about 0.75 s per period.
