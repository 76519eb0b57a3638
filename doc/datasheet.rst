Two-bit IF digitizer with resistor-ratio AGC
============================================

The digitizer is a SKY130 analog macro that turns a differential 2 to 40 MHz GNSS IF into a sign bit (SIGN) and a
magnitude bit (MAG) at 100 MS/s. Its gain loop holds the MAG duty cycle at 36.8 %, the probability that a Gaussian
sample exceeds 0.9 sigma in magnitude, which places the outer thresholds near the point of least correlation loss.

A two-stage VGA brings the IF to about 100 mV rms at three switched-capacitor Lewis-Gray comparators with thresholds
of -90, 0 and +90 mV, taken from a res_high_po ladder. The two outer comparators drive a current-steering OR whose
tail current flows into R1 (12 units) while MAG is high and into R2 (7 units) while it is low. Averaged by an RC
load, the differential output nulls at a MAG duty of R2/(R1 + R2) = 7/19 = 36.84 %, so the duty target is a ratio
of two matched resistors. A Gm-C integrator on 22.5 pF of MIM capacitance turns the converter's output into the
VGA's control voltage VREG. No charge pump and no off-chip capacitor is needed.

An AGC monitor in synthesisable SystemVerilog counts MAG over 4,096-sample windows and asserts LOCK once two
consecutive windows lie in the duty band, then holds it while the windows stay within a wider band. It observes the
loop and does not act on it.

Four channels can be built as an array on one shared threshold ladder, each with its own gain loop (Four-channel
array, below).

Block diagram
-------------

::

    INP --+-[25]-+-[25]-+-- INN           +------------------------------------+
          |    VCMI     |                 |  core                              |
          +-> vga: stage 1 -> stage 2 --->|  3 x (SC sampler, Lewis-Gray       |--> SIGN --+
                 ^ VREG      ^ VREG       |       comparator, SR latch)        |--> MAG ---+--> agc_monitor --> LOCK
                 |                        |  retiming flip-flops on PH2 fall   |
                 |                        |  converter: OR steering, R1/R2,    |
                 |                        |  RC load, shared CM resistor       |
                 |                        +--------+---------------^-----------+
                 |                                 | VCP, VCN      | RH RM RL
        VREG <---+--- integrator (OTA + MIM C) <---+           ladder (res_high_po)
    CLK -> clockgen -> PH1, PH1E, PH2, STROBE      bias <- IBIAS (10 uA)

Pins
----

.. list-table:: Channel (cell ``channel``)
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Description
   * - INP, INN
     - input
     - IF, AC coupled off chip, -20 to -10 dBm into the on-chip 50 ohm termination to VCMI
   * - CLK
     - input
     - 100 MHz sample clock, CMOS levels
   * - IBIAS
     - input
     - 10 uA bias current sunk by the channel
   * - SIGN, MAG
     - output
     - CMOS levels. Each changes once a period, 1.3 to 3.1 ns after CLK rises, and holds until the next period
   * - VREG
     - output
     - gain control voltage, high impedance, for observation only
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - IF band, flat noise-like signal
     - 2
     -
     - 40
     - MHz
   * - IF power into 50 ohm
     - -20
     - -15
     - -10
     - dBm
   * - Clock frequency
     -
     - 100
     -
     - MHz
   * - Bias current IBIAS
     -
     - 10
     -
     - uA
   * - Load on SIGN and MAG
     -
     - 22
     -
     - fF

The characteristics below were simulated at three corners: tt (1.8 V, 27 C, typical devices and passives),
ss_cold (1.62 V, -40 C, slow devices, resistors and capacitors high) and ff_hot (1.98 V, 125 C, fast devices,
resistors and capacitors low). The shortest benches were also run at two crossings of those ranges (slow and cold
with resistors low, fast and hot at 1.62 V), and every block met its rows there (design notes, crossing runs).

Characteristics
---------------

Min and Max are taken over the three corners and Typ is tt, unless the condition names a corner or a mismatch run.
The view says what a figure rests on. *Extracted* means the comparator and the converter as drawn in the core and
extracted by Magic, with the other blocks as schematics with estimated wire loads. *Model* means the loop model of
``model/``, whose parameters are simulated at the same corner in the same run. Every figure comes from the run named
in the last column (see `Runs`_).

.. list-table::
   :header-rows: 1
   :widths: 26 22 7 7 7 7 12 12

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - View
     - Run
   * - MAG duty, closed loop
     - -15 dBm, from 8 points below the band, last 1,000 of 1,500 samples
     - 33.9
     - 34.7
     - 34.7
     - %
     - extracted
     - CI
   * - MAG duty, closed loop after a supply ramp
     - tt, -15 dBm, from above the band
     -
     - 36.6
     -
     - %
     - extracted
     - CI
   * - Converter null
     - nominal devices
     - 36.73
     - 36.77
     - 36.83
     - %
     - extracted
     - CI
   * - Converter null, mismatch
     - tt, 30 samples
     - 36.62
     -
     - 37.01
     - %
     - extracted
     - CI
   * - Converter differential swing, MAG high to MAG low
     - DC states
     - 463
     - 494
     - 522
     - mV
     - extracted
     - CI
   * - Converter output pole
     -
     - 200
     - 252
     - 318
     - ns
     - extracted
     - CI
   * - Comparator resolve time, 1 mV beyond the trip point
     - 1.62 V and -40 C at each process corner, after a full-scale opposite decision, from STROBE
     - 0.95
     - 1.00
     - 1.12
     - ns
     - extracted
     - CI
   * - Comparator offset sigma, +90 mV comparator
     - tt, 30 samples
     -
     - 3.49
     -
     - mV
     - extracted
     - CI
   * - Comparator offset sigma, sign comparator
     - tt, 30 samples
     -
     - 2.55
     -
     - mV
     - extracted
     - CI
   * - Comparator offset sigma, -90 mV comparator
     - tt, 30 samples
     -
     - 3.95
     -
     - mV
     - extracted
     - CI
   * - Comparator memory, trip point after a high decision less after a low one
     - tt, 30 samples
     - 0.6
     - 1.1
     - 1.4
     - mV
     - extracted
     - CI
   * - Comparator input-referred noise at the VGA output
     - ``.noise`` estimate with sampled kT/C
     - 0.97
     - 1.38
     - 4.38
     - mV rms
     - extracted
     - CI
   * - Quantization errors, samples more than 5 mV from a threshold
     - VREG held, 100 samples
     - 0
     - 0
     - 0
     - samples
     - extracted
     - CI
   * - Sampler aperture, from PH1E falling through VDD/2
     -
     - -0.94
     - -0.51
     - -0.23
     - ns
     - extracted
     - CI
   * - VGA gain range over the integrator's reach
     -
     - 22.95
     - 28.20
     - 32.12
     - dB
     - schematic
     - CI
   * - Integrator offset sigma
     - 30 samples at each corner
     - 0.70
     - 0.70
     - 0.76
     - mV
     - schematic
     - CI
   * - Integrating capacitance
     -
     - 20.0
     - 22.6
     - 25.2
     - pF
     - schematic
     - CI
   * - Loop settling from either rail
     - -20 and -10 dBm, integrator offset +/-3 mV, 32 records
     - 81.9
     - 81.9
     - 81.9
     - us
     - model
     - CI
   * - Loop phase margin
     - steepest lock point, both levels and offset bounds
     - 66.5
     - 69.2
     - 74.1
     - deg
     - model
     - CI
   * - Loop crossover
     - at the steepest lock point
     - 110
     - 141
     - 152
     - kHz
     - model
     - CI
   * - Model null against the converter bench
     -
     - 0.17
     - 0.17
     - 0.20
     - points
     - model, extracted
     - CI
   * - Power, loop locked
     - -15 dBm, bias current included
     - 1.40
     - 1.77
     - 2.33
     - mW
     - extracted
     - CI
   * - Power-on to the duty band
     - tt, -15 dBm, from 0 V, 10 nF coupling capacitors
     -
     - 0.7
     -
     - ms
     - schematic
     - cold power-on

The specification's power limit of 2.0 mW holds at tt. At ff_hot the channel draws 2.33 mW, mostly in the clock
generator and the comparators, whose switched charge grows with the supply.

Comparator noise
~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the comparator noise is an
estimate. The sign comparator is held at its balance point with STROBE high, and its ``.noise`` output over the
latch's own band is referred to the input gates through the gain at 1 MHz. That is then referred to the VGA output
through the sampler's charge gain (0.51 to 0.56), measured in the same deck, and the sampled kT/C of both sampling
capacitors (0.22 to 0.31 mV) is added. The estimate is small against the 100 mV rms signal at lock, and the loop
model adds it to each comparator's input.

Power
-----

.. list-table:: Supply power by block, tt, loop locked at -15 dBm, samples 100 to 300 (run power-blocks)
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Power (mW)
     - Budget (mW)
   * - Clock generator (``clockgen``)
     - 0.584
     - 0.30
   * - Comparators, latches, retiming flip-flops, converter and output gates (``core``)
     - 0.509
     - 0.55
   * - VGA (``vga``)
     - 0.478
     - 0.50
   * - Bias (``bias``), with the 10 uA bench current at VDD
     - 0.110
     - 0.15 (with the integrator)
   * - Ladder (``ladder``)
     - 0.077
     - 0.10
   * - Integrator (``integrator``)
     - 0.007
     -
   * - Total
     - 1.764
     - 2.0 (limit)

The clock generator draws 0.28 mW more than the 0.30 mW of its budget, and the total stays within the limit. The
converter's 6.4 uA tail current is part of the core's figure. At the three corners the channel runs read 1.77 mW (tt),
1.40 mW (ss_cold) and 2.33 mW (ff_hot).

Power-on
--------

From a power-on at 0 V the channel reaches its duty band about 0.7 ms after the supply at tt and -15 dBm. The time
is set by the two off-chip 10 nF coupling capacitors, which VCMI charges through about 60 kohm with a time constant
of 1.2 ms. Until VCMI reaches about 0.52 V the VGA's first stage has no headroom, MAG stays low and the integrator
holds VREG at the supply. The loop takes over within a few microseconds after that. Smaller coupling capacitors
shorten the time in proportion but raise the input's high-pass corner (318 kHz with 10 nF). A transformer-coupled
input, or a driver whose common mode sits near VCMI (1.19 V), removes the delay.

.. list-table:: Cold power-on, schematic, tt, -15 dBm (run cold power-on)
   :header-rows: 1
   :widths: 70 30

   * - Figure
     - Value
   * - VCMI time constant
     - 1.17 ms
   * - VCMI at which the VGA's top gain meets the loop's need
     - 0.525 V
   * - time from 0 V to that level
     - 0.66 ms
   * - MAG duty over the last 1,000 of 3,000 samples after the handover
     - 34.9 %

Four-channel array
------------------

The array (cell ``array``) places four slices on one threshold ladder, so that its twelve comparators compare against
the same res_high_po string. A slice is the channel without its ladder, and each slice keeps its own bias, VGA,
clock generator, core and integrator, so each channel's gain loop is its own. The four slices share one CLK. A
multi-antenna or multi-band receiver feeds the four inputs, and the outputs may be correlated downstream.

.. list-table:: Array pins (cell ``array``)
   :header-rows: 1
   :widths: 24 10 66

   * - Pin
     - Direction
     - Description
   * - INP0 to INP3, INN0 to INN3
     - input
     - one IF a slice, as INP and INN of the channel
   * - CLK
     - input
     - 100 MHz sample clock of all four slices
   * - IBIAS0 to IBIAS3
     - input
     - 10 uA a slice. Each slice's bias also supplies a quarter of the ladder's current
   * - SIGN0 to SIGN3, MAG0 to MAG3
     - output
     - as SIGN and MAG of the channel
   * - VREG0 to VREG3
     - output
     - each slice's gain control voltage, for observation only
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

The shared ladder (``array_ladder``) is one string on the sum of the four slices' ladder currents, with the single
ladder's tap voltages, and a star of branches to the slices. Each branch has its own capacitors, 4 pF across RH and
RL and 2 pF from each tap to VDD, behind 525 ohm in RH and RL and 2.1 kohm in RM. A slice's sampling charge and its
comparators' kicks therefore land on its own branch, and the branch resistors keep them from the other slices during
a decision.

.. list-table:: Shared ladder against four single ladders (schematic)
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Shared ladder
     - Four single ladders
   * - string current, tt
     - 172 uA (4 x 43 uA)
     - 4 x 43 uA
   * - supply power, tt
     - 0.31 mW (0.077 mW a slice)
     - 4 x 0.077 mW
   * - MIM area
     - 25,485 um2
     - 20,388 um2

A slice whose bias current is missing takes its quarter of the string current with it. The span of the other three
slices then falls from 90.9 to 68.4 mV and RM rises by 64 mV at tt (87.0 to 65.5 mV at ff_hot, 93.2 to 70.2 mV at
ss_cold, run array-ladder-bias). Their loops hold the MAG duty, because the target is set by the converter's
resistor ratio, and lock at a signal about a quarter smaller, 2.5 dB less gain. Every slice must be biased for the
specified thresholds.

.. list-table:: Array decisions, four drawn cores on the shared ladder (run array)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - wrong SIGN and MAG outputs of 256, victim 6 mV either side of each threshold
     - 0
     - 0
     - 0
   * - droop of rh - rl during a decision, worst branch (limit 2.0 mV)
     - 1.65 mV
     - 1.42 mV
     - 1.61 mV
   * - crosstalk on the victim's rh - rl (limit 1.0 mV, goal 0.2 mV)
     - 0.043 mV
     - 0.051 mV
     - 0.062 mV
   * - crosstalk on the victim's rm (limit 1.0 mV, goal 0.2 mV)
     - 0.340 mV
     - 0.320 mV
     - 0.129 mV
   * - victim's smallest distance from a threshold at its decisions
     - 5.75 mV
     - 5.85 mV
     - 5.32 mV

Crosstalk is the change of the victim's taps during its decisions when the other three channels step together
between inside samples (+/-45 mV) and full-scale samples (+/-200 mV). An outer threshold is +/-(rh - rl), so a span
that moves by d while another channel's MAG is high gives the two channels' MAG a spurious correlation of
2 phi(0.9) d / sigma, -0.53 % per mV at 100 mV rms. On the loop model with two independent flat IFs of 4,194,304
samples each (``make array-correlation``), the span crosstalk above, a third of it for each aggressor, gives a
spurious MAG correlation of -6.9e-5 at tt, -8.6e-5 at ss_cold and -1.1e-4 at ff_hot. The sign comparator takes both
references from RM, so rm moves its common mode and reaches SIGN only through the comparators' mismatch.

In closed loop the four slices lock independently on the shared ladder. Each starts from its own gain search, three
of them well below the band and the -10 dBm slice above it, and each is judged over the last 1,000 of 1,500
samples. The power is the array's supply power over four, with the bias currents, from 5 to 15 us.

.. list-table:: Array closed loop, 15 us, schematic with the cores extracted (run array-loop)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - starting MAG duty, slices at -20, -17, -13 dBm (limit 24.8 % or less)
     - 0, 0, 7 %
     - 0, 0, 5 %
     - 2, 1, 8 %
   * - starting MAG duty, slice at -10 dBm (limit 48.8 % or more)
     - 53 %
     - 52 %
     - 57 %
   * - MAG duty, last 1,000 samples, -20, -17, -13, -10 dBm (limit 32.8 to 40.8 %)
     - 34.9, 36.0, 36.1, 35.2 %
     - 34.7, 35.9, 36.2, 35.4 %
     - 32.6, 35.2, 35.0, 34.7 %
   * - VREG at 15 us, -20, -17, -13, -10 dBm
     - 1.371, 1.325, 1.270, 1.234 V
     - 1.119, 1.081, 1.023, 0.986 V
     - 1.684, 1.608, 1.536, 1.487 V
   * - power per channel (limit 2.0 mW at tt)
     - 1.77 mW
     - 1.40 mW
     - 2.33 mW

At ff_hot the -20 dBm slice reads 32.6 %, 0.2 point under the band. It locks at VREG 1.68 V, near the top of the
integrator's reach, where the loop model puts the static error of the OTA's finite gain at about -1.3 points, and
device bypass in the transistor runs takes about 0.8 point more (design notes). The single channel is judged at
-15 dBm, where it reads 33.9 % at ff_hot.

.. figure:: array_loop.png

   VREG of the four slices of the array's closed loop at tt, each from its own gain search (run array-loop).

AGC monitor
-----------

``rtl/agc_monitor.sv`` registers SIGN and MAG on its clock and counts the registered MAG in blocks of 1,024 samples.
The last three block counts and the running one make a 4,096-sample window, so a new window ends every 1,024
samples, as the loop model counts it. At the end of each window the monitor presents the window's count, pulses
``valid`` for one clock, sets ``in_band`` when the count lies within the band, and asserts ``lock`` when this window
and the one before it are both in the band. Once asserted, ``lock`` is held while each window lies within the wider
hold band and fewer than RELEASE windows in a row lie outside the band. A window outside the hold band, or the
RELEASE-th window in a row outside the band, clears ``lock``. With RELEASE = 1 every window outside the band clears
``lock``, whatever the hold band. The default hold band (36.8 +/- 5 points) and release count (four windows) are
chosen from the window scatter of a locked loop on a 2 MHz IF (Lock on a narrowband IF, below). The first window ends
4,096 samples after the first sample counted after reset.

.. list-table:: Monitor ports
   :header-rows: 1
   :widths: 14 10 10 66

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - sample clock; CLK inverted, so that it samples SIGN and MAG between their edges
   * - rst
     - input
     - 1
     - synchronous reset, active high
   * - sign, mag
     - input
     - 1, 1
     - SIGN and MAG of the channel
   * - sign_q, mag_q
     - output
     - 1, 1
     - SIGN and MAG registered, for the correlators
   * - count
     - output
     - 13
     - MAG-high samples in the last window, 0 to 4,096
   * - valid
     - output
     - 1
     - high for one clock when a window ends and ``count`` is updated
   * - in_band
     - output
     - 1
     - the last window's count lies within BAND_LO to BAND_HI
   * - lock
     - output
     - 1
     - asserted when the last two windows lay within the band, then held as above

.. list-table:: Monitor parameters
   :header-rows: 1
   :widths: 20 15 65

   * - Parameter
     - Default
     - Meaning
   * - BLOCK
     - 1,024
     - samples between window ends
   * - BLOCKS
     - 4
     - blocks in a window
   * - BAND_LO
     - 1,405
     - lowest count in the band, 34.30 % of 4,096 (36.8 - 2.5 %)
   * - BAND_HI
     - 1,609
     - highest count in the band, 39.28 % of 4,096 (36.8 + 2.5 %)
   * - HOLD_LO
     - 1,303
     - lowest count of the hold band, 31.81 % of 4,096 (36.8 - 5 %), at most BAND_LO
   * - HOLD_HI
     - 1,712
     - highest count of the hold band, 41.80 % of 4,096 (36.8 + 5 %), at least BAND_HI
   * - RELEASE
     - 4
     - windows in a row outside the band that clear ``lock``, 1 or more

.. list-table:: Monitor registers
   :header-rows: 1
   :widths: 20 10 70

   * - Register
     - Bits
     - Contents
   * - sign_q, mag_q
     - 1, 1
     - inputs of the last clock
   * - primed
     - 1
     - set one clock after reset, once ``mag_q`` holds a sample
   * - sample
     - 10
     - position in the running block
   * - block
     - 11
     - MAG-high samples of the running block so far
   * - history
     - 3 x 11
     - counts of the last three blocks
   * - filled
     - 2
     - blocks completed since reset, up to three
   * - outside
     - 3
     - windows in a row outside the band, up to RELEASE
   * - count, valid, in_band, lock
     - 13, 1, 1, 1
     - the outputs

Every register is cleared by ``rst``. After reset the outputs are low, ``valid`` first rises 4,097 clocks after
``rst`` falls, and then every 1,024 clocks. ``lock`` can rise at the second window end, 5,121 clocks after reset.

SIGN and MAG change 1.3 to 3.1 ns after CLK rises (channel runs, tt, ss_cold and ff_hot). A monitor clocked on the
rise of CLK would meet them with 1.3 ns of hold margin at ff_hot before its own clock tree's delay, so the monitor
is clocked on the fall of CLK, which leaves about 2 ns of setup and 6 ns of hold. The constraints in ``flow/`` hold
that window.

Lock on a narrowband IF
~~~~~~~~~~~~~~~~~~~~~~~

A narrow IF holds fewer independent samples in a window than the flat 2 to 40 MHz IF, so its window counts scatter
more. The tables below come from the loop model (``make narrowband``, run narrowband) at -15 dBm. Each IF is one
record of Gaussian noise, white within its band and zero outside it, with a fixed seed, and the narrow bands are
centred at 10 MHz. Each record gives 1,000 windows after its first 20,000 samples. At a fixed gain MAG is taken at
exactly 0.9 sigma of the record. In the loop the model starts at the lock point and runs with the nominal
integrator offset. The model's VGA has one gain for the whole band, the ``loop_model`` bench's band gain for the
flat IF and its gain at 10 MHz for the narrow ones.

.. list-table:: Window duty scatter against IF bandwidth, loop model, tt, -15 dBm (run narrowband)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - IF
     - Fixed gain: mean (%)
     - rms (points)
     - outside 36.8 +/- 2.5
     - Loop: mean (%)
     - rms (points)
     - outside 36.8 +/- 2.5
   * - flat, 2 to 40 MHz
     - 36.81
     - 0.78
     - 0.1 %
     - 36.27
     - 0.16
     - 0.0 %
   * - 2 MHz
     - 36.72
     - 3.20
     - 44.7 %
     - 36.09
     - 0.74
     - 1.2 %
   * - 4 MHz
     - 36.75
     - 2.21
     - 25.5 %
     - 36.06
     - 0.53
     - 0.0 %
   * - 8 MHz
     - 36.75
     - 1.61
     - 12.6 %
     - 36.18
     - 0.35
     - 0.0 %
   * - 16 MHz
     - 36.87
     - 1.15
     - 3.3 %
     - 36.31
     - 0.23
     - 0.0 %

The loop follows the slow part of the IF's power, so a locked loop scatters a fifth to a quarter as much as a fixed
gain. Its mean sits 0.5 to 0.7 point below 36.8 %, where the model's loop settles at this level with the nominal
offset. On a 2 MHz IF 1.2 % of the loop's windows still fall outside the band, and under the band's rule alone
(RELEASE = 1) each of them cleared LOCK for at least two windows. The hold band and the release count keep LOCK through them.

.. list-table:: LOCK under the band's rule alone and under the default hold rule, 1,000 windows, loop model, tt,
                -15 dBm (run narrowband)
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Case
     - Mean (%)
     - Band alone: LOCK high
     - falls
     - Hold rule: LOCK high
     - falls
   * - loop, flat IF
     - 36.27
     - 99.9 %
     - 0
     - 99.9 %
     - 0
   * - loop, 2 MHz
     - 36.09
     - 97.5 %
     - 12
     - 99.9 %
     - 0
   * - loop, 4, 8 and 16 MHz
     - 36.06 to 36.31
     - 99.9 %
     - 0
     - 99.9 %
     - 0
   * - fixed gain, flat IF
     - 36.81
     - 99.7 %
     - 1
     - 99.9 %
     - 0
   * - fixed gain, 2 MHz
     - 36.72
     - 39.6 %
     - 96
     - 66.0 %
     - 54
   * - fixed gain, 4 MHz
     - 36.75
     - 62.4 %
     - 105
     - 90.1 %
     - 23
   * - fixed gain, 8 MHz
     - 36.75
     - 80.9 %
     - 58
     - 97.3 %
     - 8
   * - fixed gain, 16 MHz
     - 36.87
     - 94.8 %
     - 17
     - 99.7 %
     - 1

LOCK is low at the first window of every record, which has no window before it. A loop that really leaves the band
still loses LOCK. On the 2 MHz record an integrator offset applied at window 500 moves the lock point 8 points away
(the offset from the model's lock-point search), and the loop's windows then lie 7.2 points below or 6.5 points above
36.8 %.

.. list-table:: Offset step on the locked loop, 2 MHz IF, loop model, tt, -15 dBm (run narrowband)
   :header-rows: 1
   :widths: 16 17 17 25 25

   * - Offset
     - Mean before (%)
     - Mean after (%)
     - Band alone: LOCK falls after
     - Hold rule: LOCK falls after
   * - -37.6 mV
     - 36.11
     - 29.63
     - 30.7 us
     - 41.0 us
   * - +41.6 mV
     - 36.11
     - 43.33
     - 20.5 us
     - 51.2 us

A fixed gain, as from a loop much slower than the window, still drops LOCK on a narrow IF under either rule. At a
fixed gain a longer window (BLOCK) lowers the scatter as the square root of its length, with the four band parameters
scaled to it.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Run
     - What it was
   * - CI
     - the whole ``signoff run`` of ``signoff/digitizer.toml`` that ``.ci/run`` made on a fresh clone of revision
       431ef8a (the CI run of 732d52e gave the same figures)
   * - power-blocks
     - ``make power-blocks`` at tt on the cells of revision 431ef8a: the channel with a zero-volt source in each
       block's supply, VREG preset to the CI channel run's final 1.307 V, 3 us at -15 dBm
   * - cold power-on
     - ``make cold-power-on`` at tt on the cells of revision 431ef8a
   * - array
     - the whole ``signoff run`` of ``signoff/array.toml`` on this machine on revision ca5e871, the drawn cores
       extracted, the array ladder, bias, clock generators and integrators schematic; the clean-clone CI run of the
       same revision gave the same figures
   * - array-loop
     - ``signoff sim signoff/array_loop.toml array_loop --corner tt,ss_cold,ff_hot`` (``make array-loop`` with
       ``ARRAY_CORNERS=tt,ss_cold,ff_hot``) on revision 488c0a5, 62, 68 and 56 minutes of CPU at tt, ss_cold and
       ff_hot
   * - array-ladder-bias
     - ``signoff sim signoff/array_loop.toml array_ladder_bias`` at each corner on revision 8180d2e, operating points
       of the array ladder with four bias cells, then with one slice's bias current removed
   * - narrowband
     - ``make narrowband`` on revision 7d377ac, with the block parameters of ``signoff sim signoff/digitizer.toml
       loop_model --corner tt -j 1`` on the same revision (comparator and converter extracted, the other blocks
       schematic)

Curves
------

Each plot is written by ``doc/plots.py`` (``make plots``) from the run named under its title.

.. figure:: duty_from_rails.png

   MAG duty of the loop model from VREG at 0 V and at VDD, at -20 and -10 dBm, with the nominal integrator offset.
   The grey band is 36.8 +/- 2.5 %. The first window ends after 41 us.

.. figure:: loop_check.png

   VREG of the model and of the transistor channel runs from the channel bench's preset at each corner
   (``make loop-check``).

.. figure:: vga_gain.png

   VGA band gain against VREG at the three corners, from the ``loop_model`` bench's AC runs.

.. figure:: converter_null.png

   Converter output against MAG duty: the converter bench's two windows at 32 and 40 % and the line through them, and
   the line between the converter's two DC states. The dashed line is 7/19.

.. figure:: comparator_offsets.png

   Trip points of the 30 mismatch samples at tt, each the mean of the trip points after a low and after a high
   full-scale decision.

.. figure:: core_layout.png

   The drawn core: three comparators in mirrored rows on shared rails, under the converter's common-centroid R1/R2
   array in its tap ring.
