# Two-bit IF digitizer with resistor-ratio duty-cycle AGC

A SKY130 analog macro that digitizes a differential 2 to 40 MHz GNSS IF at 100 MS/s into a sign bit (SIGN) and a
magnitude bit (MAG), and holds the MAG duty cycle at 36.8%, the Gaussian probability that |x| exceeds 0.9 sigma.
The duty target is set by a ratio of two res_high_po resistors (R2/R1 = 7/12) in a current-steering OR of the two
outer comparators, and a Gm-C integrator on MIM capacitance closes the gain loop. No charge pump and no off-chip
capacitor is needed. An AGC monitor in SystemVerilog counts MAG over 4,096-sample windows and reports lock. Four
channels can be built as an array on one shared threshold ladder, so that all twelve comparators compare against the
same string, while each slice keeps its own bias, VGA, clock generator, core and integrator, and so its own loop. The
datasheet is `doc/datasheet.rst`.

```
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
 CLK -> clockgen -> PH1, PH1E, PH2, STROBE      bias <- IBIAS (10 uA from the bench)
```

The array (`cells/array.spice`) places four slices, each the channel above without its ladder, on one ladder:

```
 INP0/INN0 -> slice 0 -> SIGN0 MAG0 VREG0        ...        INP3/INN3 -> slice 3 -> SIGN3 MAG3 VREG3
                 ^  |                                                      ^  |
        RH0 RM0 RL0  IBL0                                         RH3 RM3 RL3  IBL3
                 |  v                                                      |  v
        branch 0 (525 ohm, 2.1 kohm, 4 pF across, 2 pF to VDD) ... branch 3 (the longest)
                 \______________ one res_high_po string on IBL0 + IBL1 + IBL2 + IBL3 ______________/
 CLK -> all four slices' clock generators
```

## Key parameters

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | -40 to 125 C |
| Input | differential IF, flat 2 to 40 MHz, -20 to -10 dBm into the on-chip 50 ohm termination, AC coupled |
| Sample rate | 100 MS/s from CLK |
| MAG duty | 36.8 % target (7/19 = 36.84 % by the resistor ratio), 33.9 to 34.8 % closed loop at -15 dBm on transistors |
| Power | 1.77 mW at tt (limit 2.0 mW), 1.40 mW at ss_cold and 2.33 mW at ff_hot |
| Bias | 10 uA into IBIAS |

The MAG duty and power above are figures of the whole channel on transistors, comparator and converter extracted,
from the clean-clone CI run of revision ca5e871 (Results).

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | IF, AC coupled off chip, -20 to -10 dBm into the on-chip 50 ohm termination |
| CLK | in | 100 MHz, CMOS levels |
| IBIAS | in | 10 uA sunk by the channel |
| SIGN, MAG | out | CMOS levels, change once a period 1.3 to 3.1 ns after CLK rises (channel runs, extracted, CI run of e10fa14) and hold for a period |
| VREG | out | gain control voltage, high impedance, for observation |
| VDD, VSS | supply | 1.62 to 1.98 V |

The AGC monitor (`rtl/agc_monitor.sv`) has the ports clk (CLK inverted), rst (synchronous), sign, mag, sign_q, mag_q,
count (13 bits), valid, in_band and lock. Its ports, parameters, registers and timing are tabled in the datasheet.

## Results

Every figure below is from the whole `signoff run` of each configuration that `.ci/run` made on a fresh clone of
revision ca5e871 with an empty HOME, on four cores of this 8-core machine, at the corner of its column. The View column names what a row's figure rests on. *Extracted* means
that the comparator and the converter are simulated as drawn in the core and extracted by Magic (the comparator's
extraction reduced by `tools/reduce_netlist.py`, which signoff checks against the schematic and Magic's capacitance),
with the VGA, ladder, bias, clock generator and integrator simulated from their schematics with junction areas and
estimated wire loads. *Model* means the loop model, whose parameters the `loop_model` bench simulates at the same
corner. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ff_hot (1.98 V, 125 C, res and cap
low); the row resolve is taken at 1.62 V and -40 C at each process corner. Status is pass, fail or open, and an open
row stands in `signoff/pending` with its reason. In the array's rows *extracted cores* means the four drawn cores
extracted, with the array ladder, bias, clock generators and integrator loads from their schematics. That run ended
SIGNOFF PASS for `signoff/digitizer.toml`, `signoff/crossings.toml` and `signoff/core.toml` and SIGNOFF OPEN for
`signoff/array.toml` (its crosstalk goal), with every planted fault caught. The project's own rows cpu-budget and
offset-margin stand open.

| Row | View | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| null | extracted | 35.8 to 37.8 % | 36.77 | 36.83 | 36.73 | pass |
| null_stretch (stretch) | extracted | 36.3 to 37.3 % | 36.77 | 36.83 | 36.73 | pass |
| null_mismatch | extracted | 35.8 to 37.8 %, 30 samples at tt | 36.62 to 37.02 | | | pass |
| null_mismatch_stretch (stretch) | extracted | 36.3 to 37.3 %, 30 samples at tt | 36.62 to 37.02 | | | pass |
| resolve | extracted | 3.0 ns or less, at 1.62 V and -40 C | 1.00 to 1.01 | 1.11 to 1.12 | 0.95 | pass |
| offset_pos | extracted | sigma 4.0 mV or less, 30 samples at tt | 3.49 | | | pass |
| offset_zero | extracted | sigma 4.0 mV or less, 30 samples at tt | 2.55 | | | pass |
| offset_neg | extracted | sigma 4.0 mV or less, 30 samples at tt | 3.95 | | | pass |
| quantization | extracted | 0 errors of 100 samples | 0 | 0 | 0 | pass |
| vga_range | schematic | 16 dB or more | 28.20 | 32.12 | 22.95 | pass |
| loop_settle | model | 200 us or less | 81.9 | 81.9 | 81.9 | pass |
| loop_stability | model | 60 deg or more | 69.2 | 66.5 | 74.1 | pass |
| model_agreement | model, extracted | 0.3 points or less | 0.17 | 0.20 | 0.19 | pass |
| power | extracted | 2.0 mW or less at tt | 1.77 | | | pass |
| function_typical | extracted | 32.8 to 40.8 % at tt | 36.5 | | | pass |
| function | extracted | 32.8 to 40.8 % | 34.8 | 34.7 | 33.9 | pass |
| logic_bench | RTL | 0 failures | 0 | | | pass |
| logic_reset | RTL | 0 unknown outputs | 0 | | | pass |
| logic_setup | routed monitor, slow and fast corners | 0 ns or more | 0.511 (slow) | | | pass |
| logic_hold | routed monitor, slow and fast corners | 0 ns or more | 0.285 (fast) | | | pass |
| logic_route | routed monitor | 0 violations | 0 | | | pass |
| integrator_offset (project row) | schematic | sigma 1.0 mV or less, 30 samples at every corner | 0.70 | 0.76 | 0.70 | pass |
| channel_start (project row) | extracted | 24.8 % or less | 11 | 8 | 13 | pass |
| powerup_start (project row) | extracted | 48.8 % or more at tt | 71 | | | pass |
| null_crossings (project row, `signoff/crossings.toml`) | extracted | 35.8 to 37.8 % at the two crossings | 36.83 (ss_cold_reslow) | | 36.80 (ff_hot_lowvdd) | pass |
| decisions (project row, `signoff/core.toml`) | extracted core | 0 wrong outputs of 16 | 0 | 0 | 0 | pass |
| array_decisions (project row, `signoff/array.toml`) | extracted cores | 0 wrong outputs of 256 | 0 | 0 | 0 | pass |
| array_droop_mv (project row) | extracted cores | 2.0 mV or less | 1.65 | 1.42 | 1.61 | pass |
| array_crosstalk_mv (project row) | extracted cores | 1.0 mV or less | 0.34 | 0.32 | 0.13 | pass |
| array_crosstalk_mv goal | extracted cores | 0.2 mV or less | 0.34 | 0.32 | 0.13 | open (rm alone; rh - rl reads 0.04 to 0.06 mV) |
| offset-margin (project row) | extracted | design target: sigma 3.2 mV or less | 3.49 and 3.95 (outer), 2.55 (sign) | | | open |
| cpu-budget (project row) | whole sign-off run | no more than the run before the array, and 200 core-minutes on the slower machine | 79.8 run-minutes against 77.7 for revision 24d680b, side by side; about 160 to 225 core-minutes on the slower | | | open |

The logic rows stand at one corner: the monitor's RTL has no process corner, and its flow script times the slow
(ss_100C_1v60, max RC) and fast (ff_n40C_1v95, min RC) corners itself. Setup slack at the fast corner is 1.189 ns and
hold slack at the slow corner 0.847 ns; the routed monitor holds 619 cells in 5,914 um2 of a 9,774 um2 core (60.5 %).

Under the planted faults, the R1/R2 exchange in the schematic and the layout script gave a null of 62.48 to 62.58 %
and held the model's loop near 63 % (`settle_us` 400 us, the record's length, at every corner), the ladder's taps
exchanged gave 2 wrong MAG outputs of 16 in the drawn core's decisions at every corner, one R1 unit wired to R2's net
in the layout script failed LVS, the monitor with a 4,095-sample window gave 2,069 failures in its bench, and slice
1's RH and RL branches exchanged in the array ladder gave 16 wrong outputs of 256, its MAG on every inside sample, at
every corner. In the same
run the quantizer bench measured the sampler's aperture at -0.51, -0.94 and -0.23 ns from PH1E's fall through VDD/2,
the droop of rh - rl during the decision at 1.85, 1.42 and 1.88 mV, and the largest error of a sampled value against
the ideal at 0.74, 1.69 and 0.47 mV at tt, ss_cold and ff_hot, judging 90, 91 and 91 of its 100 samples. Each
comparator trip point is the mean of the trip points after a -200 mV and a +200 mV decision, which differ by 0.6 to
1.4 mV over the 30 samples (`memory_*_mv`), and the mean trip points of the +90 mV and -90 mV comparators lie 3.4 and
2.2 mV inside their thresholds, nearer zero. Resolve is taken on the decision after a full-scale opposite one, timed
from STROBE.

In the same run the `loop_model` bench found the steepest lock point at -10 dBm at every corner (VGA slope 70, 75
and 59 dB/V at tt, ss_cold and ff_hot), where the loop crosses over at 141, 152 and 110 kHz. The static error at the
lock points, from the OTA's finite gain and the offset at its bounds, lies within -0.96 to +0.44 points at tt and
ss_cold and -1.29 to +0.20 at ff_hot, and every window of the 32 records per corner ends within 34.9 to 37.1 %. The
comparator noise, an estimate from `.noise` referred to the VGA output, is 1.38, 4.38 and 0.97 mV rms at tt,
ss_cold and ff_hot (of which the sampled kT/C is 0.25, 0.22 and 0.31 mV), against a signal of about 100 mV rms at
lock. The integrating capacitance reads 22.6, 25.2 and 20.0 pF and the converter's pole 252, 318 and 200 ns. On the
model the loop agrees with the transistor channel runs within 0.7 to 0.9 point of duty and 17 mV of VREG
(`make loop-check`, `doc/loop_check.png`), the difference being device bypass in the transistor runs (design notes).

## Benches

| Bench | Stimulus | Figures printed | Rows judged |
|---|---|---|---|
| `channel` | whole channel, VREG set by a gain search for 2 dB (about 10 % duty), then the closed loop for 15 us on the -15 dBm record a | `duty_pct` (last 1,000 samples), `start_duty_pct` (first 100), `power_mw` (5 to 15 us), `vreg_end` | function, power, channel_start |
| `powerup` | whole channel with VREG above the band, a 0.5 us supply dip to 1.0 V and a 1 us ramp, then 16 us on the -15 dBm record b | `duty_pct`, `start_duty_pct`, `vreg_end` | function_typical, powerup_start |
| `quantizer` | VGA, ladder, clock generator and core with VREG held for about 100 mV rms, aperture probes and 100 samples of the -20 dBm record | `errors`, `judged`, `aperture_ns`, `droop_mv`, `sample_error_mv` | quantization |
| `converter` | extracted converter behind its retiming flip-flops, driven by digital patterns of 32 % and 40 % MAG duty at the IF's toggle rates, 2.09 us | `null_pct`, `null_bracketed`, each window's settled output | null, null_stretch, null_mismatch, null_mismatch_stretch |
| `comparator_offset` | three comparators on the ladder, a full-scale level and then a probe in each 17 ns run; seven steps after a -200 mV level and four after +200 mV | `offset_*_mv` (the mean of the two trip points), `memory_*_mv` | offset_pos, offset_zero, offset_neg |
| `comparator_speed` | the same comparators at 1.62 V and -40 C, trip points after each history, then a probe 1 mV beyond, timed from STROBE | `resolve_ns`, `memory_mv` | resolve |
| `vga` | VGA with its loads, the integrator's reach from a DC sweep, AC gain over it | `gain_range_db`, `vreg_min`, `vreg_max` | vga_range |
| `integrator` | OTA loaded as in the channel, DC sweeps and AC | `offset_mv`, `gm_us`, `gain_db`, `iout_max_ua` | integrator_offset |
| `loop_model` | block decks at the corner (VGA gain, converter states and impedance, integrator DC and AC, comparator noise, the converter and offset decks), then the model on 32 records of 400 us | `settle_us`, `phase_margin_deg`, `null_agreement_pts`, lock points, comparator noise | loop_settle, loop_stability, model_agreement |
| `logic_bench` | the monitor in Icarus on `monitor_windows.hex`, 52,288 samples, 48 windows | `failures`, `windows` | logic_bench |
| `logic_reset` | the monitor from power-up, unknown inputs during reset, 6,208 samples of `monitor_reset.hex` | `unknowns` (outputs unknown at any clock), `unknown_bits` | logic_reset |
| `logic_flow` | the stock OpenROAD flow on sky130hd, then one timing session per corner (ss_100C_1v60 with max RC, ff_n40C_1v95 with min RC) | `setup_slack_ns`, `hold_slack_ns`, `route_violations`, cells, area | logic_setup, logic_hold, logic_route |
| `converter` (`signoff/crossings.toml`) | the converter bench at the two crossings | `null_pct` | null_crossings |
| `core` (`signoff/core.toml`) | the extracted core, eight samples through the three comparators to SIGN and MAG | `errors` | decisions |
| `array_decisions` (`signoff/array.toml`) | four extracted cores with their clock generators, biases and integrator loads on the array ladder, ideal sources at the cores' inputs: an 8-sample lead-in, then the victim (slice 3, longest branch) 6 mV either side of zero and of each outer threshold, set from its own span measured during the zero levels, four samples a level, while the other three step together between inside (+/-45 mV) and full-scale (+/-200 mV) samples, 32 samples | `errors` (every channel's SIGN and MAG on every sample), `droop_mv` (worst branch), `crosstalk_mv` (rh - rl or rm), `victim_distance_mv` | array_decisions, array_droop_mv, array_crosstalk_mv |
| `array_loop` (`signoff/array_loop.toml`, outside CI) | the array's four slices in closed loop for 15 us at -20, -17, -13 and -10 dBm, each from its own gain search | `start_duty_pct_N`, `duty_pct_N`, `power_mw` (a quarter of the array) | the array_loop rows of its configuration |

## Commands

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice, Magic, netgen,
KLayout, Icarus Verilog 13, Yosys, OpenROAD and the stock OpenROAD flow (`FLOW_HOME`), and the sky130A kit under
`PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on
the pending list.

| Command | What it does |
|---|---|
| `make quick` | after `make layout`, the short benches at tt on nominal devices: the monitor's bench and reset test, `vga`, `integrator`, `converter`, `comparator_offset`, `comparator_speed`, `quantizer` and `loop_model` (about 6 minutes) |
| `make run` | after `make layout`, the main job: the whole channel at tt, closed loop at -15 dBm from below the band; prints MAG duty (`duty_pct`), VREG (`vreg_end`) and power (`power_mw`) |
| `make test` | the tests: pytest, then `make layout` and `signoff run` of `signoff/digitizer.toml`, `signoff/crossings.toml`, `signoff/core.toml` and `signoff/array.toml`, after printing `signoff/pending` |
| `make layout` | draws the core with `layout/core.py` into `build/gds/` (core, comparator and converter), writes the netlist that LVS compares with the core under `build/lvs/`, and reduces Magic's extraction of the comparator into `build/reduced/`; needs `PYTHON_EXE`, a Python with the klayout module |
| `make flow` | the AGC monitor through the stock OpenROAD flow into `build/flow/`, as the `logic_flow` bench runs it |
| `make cases` | rewrites every test input under `tests/cases/` |
| `make crossings` | the shortest benches at the crossings of the supply, temperature and passive ranges, outside CI |
| `make cold-power-on` | the cold power-on at tt, outside CI (below) |
| `make power-blocks` | the channel's supply power by block at tt, outside CI |
| `make bypass` | the channel bench at tt as it stands (device bypass on), then a copy with bypass off, outside CI |
| `make channel-30us` | the channel bench at tt for 30 us without device bypass, with the integrator's inputs written out, outside CI |
| `make loop-check` | after a whole sign-off run, the loop model on the channel bench's record and start at each corner against the channel runs (last 1,000 samples' duty within 1 point, final VREG within 20 mV) |
| `make loop-long` | after a whole sign-off run, the loop model on 2 ms records at each corner: input steps from -20 to -10 dBm and back, and starts from VREG at 0 V |
| `make array-loop` | the array's closed loop for 15 us at tt, the slices at -20, -17, -13 and -10 dBm, with each slice's starting duty, MAG duty and the power per channel judged by `signoff/array_loop.toml`, and the shared taps with one slice's bias missing; `ARRAY_CORNERS=ss_cold,ff_hot` runs the other corners in parallel, outside CI |
| `make array-correlation` | after a whole sign-off run of `signoff/array.toml`, the spurious MAG correlation between two channels on the model, from the span crosstalk at each corner |
| `make narrowband` | after `signoff sim signoff/digitizer.toml loop_model --corner tt`, the loop model's window scatter and the monitor's LOCK on IFs 2 to 16 MHz wide and on the flat IF, at a fixed gain and in the loop (about 2 minutes) |
| `make plots RUN="..."` | the datasheet's plots in `doc/` from the last whole sign-off run, `make loop-check` and `make layout` (`doc/plots.py`, matplotlib), naming the run under each title |
| `signoff sim signoff/digitizer.toml BENCH --corner tt` | one bench at one corner while designing |

The decks in `benches/` do not run under a bare ngspice. For each run, signoff writes a deck that starts with the
corner's model libraries, its temperature and the parameter `{vdd}` (with `.option seed=N` and the mismatch switches
for a mismatch sample, and the project's `[spec]` options, here `rshunt=1e12`), then includes the netlist of the
leaf cells that the deck instantiates (schematic or extracted, as `signoff/cells.toml` lists them), and then the
bench deck itself. It runs ngspice in the run's own folder under `build/signoff/`, with a start-up file that sets
`ngbehavior=hsa` and one thread, and the measurement scripts named as `post` read the waveforms that the deck wrote
there (`$SIGNOFF_DIR`). The command benches (`loop_model`, the monitor's benches and its flow) get the same header
and netlist as files named by `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

`.ci/run` checks that the machine's tools are there (Icarus 13 first on PATH), installs Debian's make and patch and
the packages of `requirements.txt` in a virtual environment under `build/`, draws the core with `make layout` and
then calls `make test`.

## Run times

The times below are the wall times of each run in the clean-clone CI run of revision ca5e871, pinned to four cores of
this 8-core machine (`taskset`), where no more runs than cores shared them, so they stand for CPU time. That `.ci/run`
took 26 minutes, and its runs add up to 79.8 minutes, plus about 0.7 minute for the flow's second thread. It was
started beside a clean-clone run of revision 24d680b, the design before the array, pinned to the other four cores,
whose runs added up to 77.7 minutes. The transient decks' `.options klu` took 11.2 run-minutes off the work that both
runs share, and the array bench adds 13.3 (design notes, CPU budget). These figures vary from run to run on one
machine (71 to 113 run-minutes for the same work before the array), and the slower machine of this kind takes about
twice as long, so the whole run needs about 160 to 225 core-minutes there, around the budget of 200, which stands
open in `signoff/pending`.

| Bench | Simulated | One run | Runs in CI | Run-minutes |
|---|---|---|---|---|
| `channel` | whole channel, AC search, then 15 us (1,500 samples) | 399 to 457 s | 3 | 21.3 |
| `array_decisions` (`signoff/array.toml`) | four extracted cores with their clock generators on the array ladder, 330 ns (32 samples) | 124 to 144 s | 6 (3 corners, 3 under the branch fault) | 13.3 |
| `comparator_offset` | eleven steps of 17 ns, each a full-scale decision and a probe | 21 to 27 s | 30 (mismatch samples at tt) | 11.8 |
| `loop_model` | converter (to 2.84 us), comparator offset, VGA, integrator and noise decks at the corner, then the model | 52 to 136 s | 6 (3 corners, 3 under the R1/R2 fault) | 8.0 |
| `powerup` | whole channel, AC search, supply dip and ramp, then 16 us | 432 s | 1 | 7.2 |
| `converter` | extracted converter, retiming flip-flops and MAG gate, 2.09 us (208 samples) | 9 to 21 s | 36 (3 corners, 30 mismatch samples, 3 under the R1/R2 fault) | 7.0 |
| `quantizer` | VGA, ladder, clock generator and core, AC search, then 1.37 us | 61 to 71 s | 3 | 3.3 |
| `logic_flow` | the stock flow on two threads, then two timing sessions | 165 s | 1 | 2.8 |
| `comparator_speed` | two eight-step searches after full-scale decisions, then two timed decisions | 42 to 47 s | 3 | 2.2 |
| `integrator` | DC and AC | 0 to 4 s | 90 (30 mismatch samples at each corner) | 1.7 |
| `core` (`signoff/core.toml`) | three comparators and the converter, extracted, eight decisions | 5 to 8 s | 6 (3 corners, 3 under the ladder fault), after DRC, LVS and extraction | 0.7 |
| `converter` (`signoff/crossings.toml`) | as above, at the two crossings | 11 to 16 s | 2 | 0.5 |
| `vga` | DC and AC | 1 to 2 s | 3 | 0.1 |
| `logic_bench`, `logic_reset` | Icarus | under 1 s | 3 (1 under the monitor fault) | 0.0 |

On a 2-core machine of the slower kind the runs would take about 80 minutes of wall time (twice 79.8 run-minutes over
two cores), plus a few minutes of installation, layout and checks, within CI's 120 minutes. Outside CI, `make array-loop` took 56 to 68
minutes of CPU a corner.

## Power-on

From a power-on at 0 V the channel reaches its duty band about 0.7 ms after the supply at tt and -15 dBm
(schematic bias, input network and VGA, `make cold-power-on` on the cells of revision 431ef8a). The time is set by the
two off-chip 10 nF coupling capacitors, which VCMI charges through about 60 kohm with a time constant of 1.17 ms.
Until VCMI reaches 0.525 V, 0.66 ms after the supply, the VGA's first stage has no headroom, MAG stays low and the
integrator drives VREG to the supply at 39 mV/us. Handed over from that state, the whole channel enters the band
within 2 us and reads 34.9 % over the last 1,000 of 3,000 samples. Smaller coupling capacitors shorten the time in
proportion but raise the input's high-pass corner (318 kHz with 10 nF). A transformer-coupled input, or a driver
whose common mode sits near VCMI (1.19 V), removes the delay. The three cold benches took 0.7, 15.9 and 29.6 minutes,
the wall times of single-threaded runs on the 8-core machine while other runs shared it.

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
| `slice` | the channel without its ladder: bias, VGA, clock generator, core, integrator and the wire loads between them, with the ladder's taps and this slice's ladder current on its ports |
| `channel` | the top level: one `slice` on one `ladder`, fed from that slice's IBL |
| `array_ladder` | the array's shared res_high_po string on the sum of four slices' ladder currents, with a star of RC branches, one RH/RM/RL triple a slice |
| `array` | four `slice` on one `array_ladder` and one CLK |

The drawn core (`make layout`, `doc/core_layout.png`) passes DRC in KLayout and Magic and LVS in `signoff/core.toml`,
in 41,191 um2 (CI run of 431ef8a). Each comparator is drawn in five rows about one axis, 80 by 88 um, and the three
comparators abut on their rails under the converter's common-centroid R1/R2 array. The AGC monitor
(`rtl/agc_monitor.sv`) is routed by `flow/run.sh` through the stock flow on sky130hd in a 100 by 100 um core.

## Verification

The benches are plain ngspice decks in `benches/`. Those that read waveforms write them with `wrdata`, and the
measurement code in `measure/` turns them into figures (MAG duty, the sampler's aperture and ideal quantization,
converter null). The code has its own pytest tests in `tests/`, and the test inputs that the project writes (IF
records, converter patterns, the quantizer's probe record and the monitor's streams) are in `tests/cases/` with
their generator `tools/make_cases.py`. The planted faults are patches in `tests/faults/`, each applied by signoff to
a copy of the project. Every simulation runs with a 1 Tohm shunt on each node (`rshunt`), without which the
channel's operating point at ss_cold is a false one. `tests/test_docs.py` builds each document in `doc/` with
docutils and fails on any warning.

### Loop model

The loop model (`model/`, numpy and scipy) steps the AGC once a sample on flat 2 to 40 MHz Gaussian records. Each
block is an equation whose parameters the command bench `loop_model` simulates at the corner, through signoff's
header and netlist, with the comparator and the converter extracted. The decks are in `benches/loop_model/`, and the
bench also runs the project's own `converter` (on to its third window) and `comparator_offset` decks.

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
in the same run.

Comparator noise is an estimate from `.noise` (ngspice has no periodic noise analysis and its devices are silent in
transient). The sign comparator rests at its balance point with STROBE high, its output noise over the latch's own
band is referred to the gates through the gain at 1 MHz, then to the VGA output through the sampler's charge gain,
measured in the same deck, and the sampled kT/C of both sampling capacitors is added. The same deck checks that a
res_high_po makes its 4kTR (`resistor_noise_ratio`) and that an nfet makes noise.

### AGC monitor

The monitor's testbench (`benches/logic/agc_monitor_tb.sv`, Icarus) drives the MAG and SIGN streams of
`tests/cases/monitor_windows.hex` and checks every output at every clock against the window counts and lock states
that the generator takes from the loop model's own window counter and lock rule. Its windows lie one count inside and
outside each edge of the band (1404, 1405, 1609 and 1610) and of the hold band (1302, 1303, 1712 and 1713), and lock is
acquired, held outside the band, lost outside the hold band and at the fourth window in a row outside the band, and
acquired again. The reset test (`benches/logic/agc_monitor_reset_tb.sv`) starts from power-up with unknown inputs during reset
and counts the outputs that are unknown at any clock over three window ends of its own stream (`unknowns`; the unknown
bit-clocks are printed as `unknown_bits`). `flow/run.sh` synthesises, places and routes the monitor with the stock
flow at the slow and fast corners, times the routed design in one OpenROAD session per corner with the kit's
extraction rules and the 5 % derate, and reads the route's DRC report and antenna count; it fails when a report it
reads is missing or cannot be parsed.

The design's failures and their fixes are in `doc/design_notes.rst`, and the review of the plan and of later changes
in `doc/design_review.rst`.
