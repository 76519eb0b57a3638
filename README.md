# Two-bit IF digitizer with resistor-ratio duty-cycle AGC

A SKY130 analog macro that digitizes a differential 2 to 40 MHz GNSS IF at 100 MS/s into a sign bit (SIGN) and a
magnitude bit (MAG), and holds the MAG duty cycle at 36.8%, the Gaussian probability that |x| exceeds 0.9 sigma.
The duty target is set by a ratio of two res_high_po resistors (R2/R1 = 7/12) in a current-steering OR of the two
outer comparators, and a Gm-C integrator on MIM capacitance closes the gain loop. No charge pump and no off-chip
capacitor is needed. The channel runs from 1.62 to 1.98 V and -40 to 125 C on a 10 uA bench current.

```
 INP --+-[25]-+-[25]-+-- INN           +------------------------------------+
       |    VCMI     |                 |  core                              |
       +-> vga: stage 1 -> stage 2 --->|  3 x (SC sampler, Lewis-Gray       |--> SIGN
              ^ VREG      ^ VREG       |       comparator, SR latch)        |--> MAG
              |                        |  retiming flip-flops on PH2 fall   |
              |                        |  converter: OR steering, R1/R2,    |
              |                        |  RC load, shared CM resistor       |
              |                        +--------+---------------^-----------+
              |                                 | VCP, VCN      | RH RM RL
     VREG <---+--- integrator (OTA + MIM C) <---+           ladder (res_high_po)
 CLK -> clockgen -> PH1, PH1E, PH2, STROBE      bias <- IBIAS (10 uA from the bench)
```

## Results

Every figure below is from the whole `signoff run signoff/digitizer.toml` that `.ci/run` made on a fresh clone of
revision e10fa14, at the corner of its column; the revisions since change only the docs. The comparator and the
converter are simulated extracted from the drawn layout: the converter as Magic extracts it, the comparator from
Magic's extraction reduced by `tools/reduce_netlist.py` (parallel fingers merged, couplings under 0.25 fF between
signal nets split to VSS), which signoff checks against the schematic and Magic's capacitance. The VGA, ladder, bias,
clock generator and integrator are simulated from their schematics with junction areas and estimated wire loads, and
the core's own wiring of the decisions as lumped estimates taken from the drawn core's extraction. The loop rows come
from the model, whose parameters the `loop_model` bench simulates at the same corner. The View column names what a
row's figure rests on. That run ended SIGNOFF OPEN, with only the logic rows open and the three planted faults
caught, and the crossings and core configurations SIGNOFF PASS. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C,
res and cap high), ff_hot (1.98 V, 125 C, res and cap low). A row marked *open* stands in `signoff/pending` with its
reason.

| Row | View | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| null | extracted converter | 35.8 to 37.8 % | 36.77 | 36.83 | 36.73 | pass |
| null_stretch (stretch) | extracted converter | 36.3 to 37.3 % | 36.77 | 36.83 | 36.73 | pass |
| null_mismatch | extracted converter | 35.8 to 37.8 %, 30 samples at tt | 36.62 to 37.01 | | | pass |
| null_mismatch_stretch (stretch) | extracted converter | 36.3 to 37.3 %, 30 samples at tt | 36.62 to 37.01 | | | pass |
| resolve | extracted comparator | 3.0 ns at 1.62 V and -40 C | 1.00 to 1.01 | 1.11 to 1.12 | 0.95 | pass |
| offset_pos | extracted comparator | sigma 4.0 mV, 30 samples at tt | 3.18 | | | pass |
| offset_zero | extracted comparator | sigma 4.0 mV, 30 samples at tt | 2.12 | | | pass |
| offset_neg | extracted comparator | sigma 4.0 mV, 30 samples at tt | 2.64 | | | pass |
| quantization | schematic front end, extracted comparators | 0 errors of 100 | 0 | 0 | 0 | pass |
| vga_range | schematic | 16 dB or more | 28.20 | 32.12 | 22.95 | pass |
| loop_settle | model | 200 us | 81.9 | 81.9 | 81.9 | pass |
| loop_stability | model | 60 deg or more | 69.1 | 66.5 | 74.1 | pass |
| model_agreement | model, extracted converter | 0.3 points | 0.17 | 0.20 | 0.19 | pass |
| power | channel, extracted comparators and converter | 2.0 mW at tt | 1.77 | | | pass |
| function_typical | channel, extracted comparators and converter | 32.8 to 40.8 % at tt | 36.6 | | | pass |
| function | channel, extracted comparators and converter | 32.8 to 40.8 % | 34.7 | 34.7 | 33.9 | pass |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | RTL, routed logic | | not built | | | *open* |
| integrator_offset (project row) | schematic | sigma 1.0 mV, 30 samples at every corner | 0.70 | 0.76 | 0.70 | pass |
| channel_start (project row) | channel, extracted comparators and converter | 24.8 % or less | 11 | 8 | 13 | pass |
| powerup_start (project row) | channel, extracted comparators and converter | 48.8 % or more at tt | 71 | | | pass |
| null_crossings (project row, `signoff/crossings.toml`) | extracted converter | 35.8 to 37.8 % at the two crossings | 36.83 (ss_cold_reslow) | | 36.80 (ff_hot_lowvdd) | pass |
| decisions (project row, `signoff/core.toml`) | extracted core | 0 wrong outputs of 16 | 0 | 0 | 0 | pass |

The drawn core (`make layout`, picture in `doc/core_layout.png`) passes DRC in KLayout and Magic and LVS in
`signoff/core.toml`, in 41,191 um2. Each comparator is drawn in five rows about one axis, 80 by 88 um: the sampling
switches and capacitors, the Lewis-Gray core, the output buffers and SR latch, and the two halves of the retiming
flip-flop. The three comparators abut on their rails, under the converter's common-centroid R1/R2 array.

Under the planted faults, the ladder's taps exchanged gave 54, 59 and 53 quantization errors at tt, ss_cold and
ff_hot, the R1/R2 exchange in the schematic and the layout script gave a null of 62.48 to 62.58 % and held the
model's loop near 63 % (`settle_us` 400 us, the record's length, at every corner), and one R1 unit wired to R2's net
in the layout script failed LVS. In the same run the quantizer bench measured the sampler's
aperture at -0.51, -0.94 and -0.23 ns from PH1E's fall through VDD/2, the droop of rh - rl during the decision at
1.85, 1.42 and 1.88 mV, and the largest error of a sampled value against the ideal at 0.74, 1.69 and 0.47 mV at tt,
ss_cold and ff_hot, judging 90, 91 and 91 of its 100 samples. The comparator offsets come from a bisection in which
every probe follows a full-scale decision of the other sign; resolve is taken on the decision after a full-scale
opposite one, timed from STROBE, and the trip point after a low decision lies -0.8, 1.4 and -1.7 mV from the one
after a high decision (`memory_mv`).

In the same run the `loop_model` bench found the steepest lock point at -10 dBm at every corner (VGA slope 70, 75
and 59 dB/V at tt, ss_cold and ff_hot), where the loop crosses over at 142, 152 and 110 kHz, a time constant of 1.1,
1.0 and 1.5 us. The static error at the lock points, from the OTA's finite gain and the offset at its bounds, lies
within -0.96 to +0.44 points at tt and ss_cold and -1.30 to +0.20 at ff_hot, and every window of the 32 records per
corner ends within 34.8 to 37.1 %. The comparator noise, an estimate from `.noise` referred to the VGA output, is 1.38,
4.38 and 0.97 mV rms at tt, ss_cold and ff_hot (of which the sampled kT/C is 0.25, 0.22 and 0.31 mV), against a signal
of about 100 mV rms at lock. The integrating capacitance reads 22.6, 25.2 and 20.0 pF and the converter's pole 252,
318 and 200 ns. On the model the loop agrees with the transistor channel runs within 0.8 to 0.9 point of duty and
15 mV of VREG (`make loop-check`, `doc/loop_check.png`, design notes), the difference being device bypass in the
transistor runs.

## Commands

The project needs `signoff`, the sign-off command installed on the design machine, ngspice and the sky130A kit under
`PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on
the pending list.

| Command | What it does |
|---|---|
| `make run` | after `make layout`, the main job: the whole channel at tt, closed loop at -15 dBm from below the band; prints MAG duty (`duty_pct`), VREG (`vreg_end`) and power (`power_mw`) |
| `make test` | the tests: pytest on the measurement, layout and netlist-reduction code, then `make layout` and `signoff run` of `signoff/digitizer.toml`, `signoff/crossings.toml` and `signoff/core.toml`, after printing `signoff/pending` |
| `make cases` | rewrites the IF records, the converter patterns and the quantizer's probe record under `tests/cases/` |
| `make crossings` | the shortest benches at the crossings of the supply, temperature and passive ranges, outside CI |
| `make cold-power-on` | the cold power-on at tt outside CI: input network, bias and VGA over 8 ms from 0 V, the whole channel over its first 20 us, then the whole channel from VCMI = 0.55 V; prints the time constant, the lock level and its time, and the MAG duty |
| `make bypass` | the channel bench at tt as it stands (device bypass on), then a copy with bypass off, outside CI |
| `make channel-30us` | the channel bench at tt for 30 us without device bypass, with the integrator's inputs written out, outside CI |
| `make loop-check` | after a whole sign-off run, the loop model on the channel bench's record and start at each corner against the channel runs (last 1,000 samples' duty within 1 point, final VREG within 20 mV); writes the trajectories to `build/loop_check/` |
| `make loop-long` | after a whole sign-off run, the loop model on 2 ms records at each corner: input steps from -20 to -10 dBm and back, and starts from VREG at 0 V |
| `make plots` | `doc/loop_check.png` from the trajectories of `make loop-check` (matplotlib) |
| `make layout` | draws the core with `layout/core.py` into `build/gds/` (core, comparator and converter), writes the netlist that LVS compares with the core under `build/lvs/`, and reduces Magic's extraction of the comparator into `build/reduced/` (`signoff/magic.toml`, `tools/reduce_netlist.py`); needs `PYTHON_EXE`, a Python with the klayout module |
| `signoff run signoff/core.toml` | DRC, LVS and extraction of the drawn core, a short run of its decisions and the planted layout fault |

`.ci/run` installs what the tests use (Debian's make and patch, and the packages of `requirements.txt` in a virtual
environment under `build/`), draws the core with `make layout` and then calls `make test`. `doc/core_layout.png` is a
picture of the drawn core, written by `doc/plot_layout.py`, and `doc/loop_check.png` the VREG of the model and of the
transistor channel runs of the CI run of revision e10fa14, written by `doc/plot_loop.py` from `make loop-check`.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | IF, AC coupled off chip, -20 to -10 dBm into the on-chip 50 ohm termination |
| CLK | in | 100 MHz, CMOS levels |
| IBIAS | in | 10 uA sunk by the channel |
| SIGN, MAG | out | CMOS levels, change once a period shortly after PH2 falls and hold for a period |
| VREG | out | gain control voltage, high impedance, for observation |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Power-on

From a power-on at 0 V the channel reaches its duty band about 0.7 ms after the supply at tt and -15 dBm (schematic,
`make cold-power-on` run with the first comparator, before its offset resize and its redraw; not run since). The time is set by the two off-chip 10 nF coupling capacitors, which VCMI charges through about
60 kohm with a time constant of 1.2 ms. Until VCMI reaches about 0.52 V the VGA's first stage has no headroom, MAG
stays low and the integrator holds VREG at the supply. The loop locks within a few microseconds after that. Smaller
coupling capacitors shorten the time in proportion but raise the input's high-pass corner (318 kHz with 10 nF). A
transformer-coupled input, or a driver whose common mode sits near VCMI (1.19 V), removes the delay. The cold benches
take about 78 minutes of CPU.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. The leaf cells are listed in `signoff/cells.toml`, which
the channel's configurations include, and `core` and `channel` are included by the benches.

| Cell | Contents |
|---|---|
| `vga` | 50 ohm termination to VCMI, two NMOS pair stages with split tails, triode NMOS degeneration on VREG in parallel with res_high_po, res_high_po loads |
| `ladder` | res_high_po string from VDD on 43 uA mirrored from the bench current, taps RH, RM, RL 45 mV apart, RM at the VGA output common mode |
| `bias` | NMOS diode for IBIAS, 5 uA outputs IBV, IBL, IBC, IBO, VCMI and the precharge level VCMC |
| `clockgen` | input buffer, delay taps, non-overlapping PH1 and PH2, early PH1E, STROBE |
| `comparator` | MIM sampling with threshold subtraction, Lewis-Gray comparator, NAND SR latch, two `comparator_flop` retiming stages |
| `comparator_flop` | master-slave retiming flip-flop on the fall of PH2, also driven directly by the converter bench |
| `converter` | current-steering OR of A and BB into R1 (12 units) and NOR into R2 (7 units), shared common-mode resistor, self-cascoded tail, RC load |
| `core` | three comparators on +90, 0 and -90 mV, the converter, MAG and SIGN gates and buffers |
| `integrator` | NMOS-input balanced OTA with low-threshold PMOS mirrors and a 22.5 pF MIM integrating capacitor |
| `channel` | the top level |

## Verification

The benches are plain ngspice decks in `benches/`. Those that read waveforms write them with `wrdata`, and the
measurement code in `measure/` turns them into figures (MAG duty, the sampler's aperture and ideal quantization,
converter null). The code has its own pytest tests in `tests/`, and the test inputs that the project writes (IF
records, the converter patterns and the quantizer's probe record) are in `tests/cases/` with the generator
`tools/make_cases.py`. The planted faults are patches in `tests/faults/`. Every simulation runs with a 1 Tohm shunt
on each node (`rshunt`), without which the channel's operating point at ss_cold is a false one.

### Loop model

The loop model (`model/`, numpy and scipy) steps the AGC once a sample on flat 2 to 40 MHz Gaussian records. Each
block is an equation whose parameters the command bench `loop_model` simulates at the corner, through signoff's
header and netlist, with the comparator and the converter extracted. The decks are in `benches/loop_model/`, and the
bench also runs the project's own `converter` and `comparator_offset` decks.

| Block | Equation | Parameters |
|---|---|---|
| VGA | output sigma = g(VREG) x EMF sigma | band gain from the source EMF over 2 to 40 MHz against VREG, AC with the core as load, every 40 mV over the integrator's reach (`vga_gain`) |
| Comparators | MAG = (x + n1 > span + offset_pos) or (x + n3 < -span + offset_neg), SIGN = x + n2 > offset_zero | span RH - RL, nominal trip points (`comparator_offset` deck), input-referred noise (`comparator_noise`, below) |
| Converter | v <- v + (1 - exp(-T/tau)) (V_low + (V_high - V_low)(MAG + q toggled) - v) | the two DC states, the differential impedance Z(f) and its pole tau (`converter_states`); the charge per toggle q from the `converter` deck |
| Integrator | C dVREG/dt = I(v + offset, VREG) | the output current over +/-0.3 V and 0 V to VDD (DC sweeps), C and the response Gm(f)/Y(f) at each VREG (AC) (`integrator`) |

The integrator's offset enters as its nominal table at the corner plus and minus 3 mV, three times the 1.0 mV sigma
that row integrator_offset holds, because a bench without samples cannot draw mismatch. `settle_us` is the worst over
VREG starting at 0 V and VDD, -20 and -10 dBm, both offset bounds and four records of 400 us (32 runs, counted in
4,096-sample windows stepped by 1,024), and a record that never settles reports its 400 us. `phase_margin_deg` is
the worst of the linearised loop at the lock points of both levels and both bounds, with the converter's Z(f), the
integrator's own response and a delay of 1.5 periods. `null_agreement_pts` compares the model's null, from the DC
states and the toggle charge for the converter bench's own patterns, with the null that the converter deck measures
in the same run. The bench also prints each lock point's VREG, VGA slope, crossover and static error.

Comparator noise is an estimate from `.noise` (ngspice has no periodic noise analysis and its devices are silent in
transient). The sign comparator rests at its balance point with STROBE high, its output noise over the latch's own
band is referred to the gates through the gain at 1 MHz, then to the VGA output through the sampler's charge gain,
measured in the same deck, and the sampled kT/C of both sampling capacitors is added. The same deck checks that a
res_high_po makes its 4kTR (`resistor_noise_ratio`) and that an nfet makes noise.

### Transistor runs

Times below are the wall times of each run in the clean-clone CI run of revision e10fa14, where no more runs than
cores shared the machine, so they stand for CPU time. They depend on the machine and vary on one machine too: on this
8-core machine `.ci/run` took 22 minutes with runs adding up to 95 minutes, and 23 and 26 minutes with 101 and 117
run-minutes for revisions 7912cc8 and 63391a6, which differ only in the loop model's code. The work before the loop
model took 37 minutes and 174 run-minutes on another 8-core machine of the same kind and 19 minutes and 88
run-minutes on a third. On a machine of the slower kind the runs below would add up to about 190 to 230 minutes, at or
over the 200 core-minute budget, which stands open in `signoff/pending`. The whole channel costs about 0.45 s of CPU
per period on this machine.

| Bench | Simulated | CPU of one run | Runs in CI | CPU in CI |
|---|---|---|---|---|
| `channel` | whole channel, AC search, then 15 us (1,500 samples) | 11.0 to 11.9 min | 3 | 34.5 min |
| `powerup` | whole channel, AC search, then 16 us | 11.9 min | 1 | 11.8 min |
| `comparator_offset` | eight bisection steps of two periods, each probe after a full-scale decision | 20 to 37 s | 30 (mismatch samples at tt) | 12.7 min |
| `converter` | extracted converter, retiming flip-flops and MAG gate, 2.84 us (283 samples) | 15 to 24 s | 36 (3 corners, 30 mismatch samples, 3 under the R1/R2 fault) | 11.6 min |
| `quantizer` | VGA, ladder, clock generator and core, AC search, then 1.37 us | 89 to 109 s | 6 (3 corners, 3 under the ladder fault) | 9.8 min |
| `loop_model` | converter, comparator offset, VGA, integrator and noise decks at the corner, then the model | 61 to 77 s | 6 (3 corners, 3 under the R1/R2 fault) | 6.8 min |
| `comparator_speed` | two eight-step searches after full-scale decisions, then two timed decisions | 63 to 72 s | 3 | 3.3 min |
| `integrator` | DC and AC | 0 to 3 s | 90 (30 mismatch samples at each corner) | 2.0 min |
| `vga` | DC and AC | 1 to 2 s | 3 | 0.1 min |
| `core` (`signoff/core.toml`) | three comparators and the converter, extracted, eight decisions | 34 to 43 s | 3, after DRC, LVS and extraction | 1.9 min |
| `converter` (`signoff/crossings.toml`) | as above, at the two crossings | 16 to 22 s | 2 | 0.6 min |

The closed-loop runs start last. On a 2-core machine twice as slow as the 117-minute run the other work would take
about 60 minutes, the four closed-loop runs two rounds of about 30 minutes each, and the fault reruns, crossings and
core about 20 minutes more, so such a run would take longer than CI's 120 minutes.

The design's failures and their fixes are in `doc/design_notes.rst`, and the review of the plan in
`doc/design_review.rst`.
