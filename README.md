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

Every figure below is from the schematic (junction areas and estimated wire loads, no extraction), from the whole
`signoff run signoff/digitizer.toml` made by `make test` on a fresh clone of this revision (52 minutes on 8 cores),
at the corner of its column. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ff_hot (1.98 V,
125 C, res and cap low). That run ended SIGNOFF FAIL on two items that were then added to `signoff/pending`
(null_mismatch and the ladder fault, below). A row marked *open* stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Met | Bench |
|---|---|---|---|---|---|---|
| null | 35.8 to 37.8 % | 36.52 | 36.43 | 36.44 | yes on the schematic; the extracted layout is *open* | `converter` |
| null_stretch (stretch) | 36.3 to 37.3 % | 36.52 | 36.43 | 36.44 | yes on the schematic | `converter` |
| null_mismatch | 35.8 to 37.8 %, 30 samples at tt | 36.45 to 36.64 in 29 samples, no value in sample 7 | | | no, *open* | `converter` |
| null_mismatch_stretch (stretch) | 36.3 to 37.3 %, 30 samples at tt | as null_mismatch | | | not measured | `converter` |
| resolve | 3.0 ns at 1.62 V and -40 C | 1.34 | 1.43 | 1.38 | yes on the schematic; the extracted layout is *open* | `comparator_speed` |
| offset_pos | sigma 4.0 mV, 30 samples at tt | 8.53 | | | no, *open* | `comparator_offset` |
| offset_zero | sigma 4.0 mV, 30 samples at tt | no value in sample 29 | | | no, *open* | `comparator_offset` |
| offset_neg | sigma 4.0 mV, 30 samples at tt | 7.42 | | | no, *open* | `comparator_offset` |
| quantization | 0 errors of 100 | 3 | 4 | 0 | no, *open* | `quantizer` |
| vga_range | 16 dB or more | 28.11 | 32.08 | 22.74 | yes | `vga` |
| loop_settle | 200 us | not built | | | *open* (model) | `loop_model` |
| loop_stability | 60 deg or more | not built | | | *open* (model) | `loop_model` |
| model_agreement | 0.3 points | not built | | | *open* (model, layout) | `loop_model` |
| power | 2.0 mW at tt | 1.886 | | | yes | `channel` |
| function_typical | 32.8 to 40.8 % at tt | 35.3 | | | yes | `powerup` |
| function | 32.8 to 40.8 % | 35.3 | 35.2 | 34.9 | yes | `channel` |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | | not built | | | *open* (logic) | |
| integrator_offset (the project's row) | sigma 1.0 mV, 30 samples at every corner | 0.57 | 0.62 | 0.56 | yes | `integrator` |

Of the planted faults, R1 and R2 exchanged is caught (row null). The ladder's RH and RL exchanged cannot be caught
while its row, quantization, already fails, and is *open*.

The channel runs start 8 or more points below the band (MAG duty over their first microsecond in single runs of the
same benches: 23.0% at tt, 9.0% at ss_cold, 14.0% at ff_hot) and judge the last 1,000 samples of 18 us. The power-up
run starts at 1.8 V with VREG preset for 12 dB of gain, dips to 1.0 V for 0.5 us and ramps back over 1 us.

## Commands

The project needs `signoff`, the sign-off command installed on the design machine, ngspice and the sky130A kit under
`PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on
the pending list.

| Command | What it does |
|---|---|
| `make run` | the main job: the whole channel at tt, closed loop at -15 dBm from below the band; prints MAG duty (`duty_pct`), VREG (`vreg_end`) and power (`power_mw`) |
| `make test` | the tests: pytest on the measurement code, then `signoff run signoff/digitizer.toml` whole, after printing `signoff/pending` |
| `make cases` | rewrites the IF records and the converter patterns under `tests/cases/` |
| `make crossings` | the shortest benches at the crossings of the supply, temperature and passive ranges, outside CI |

`.ci/run` installs what the tests use (Debian's make and patch, and numpy, scipy and pytest in a virtual environment
under `build/`) and then calls `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | IF, AC coupled off chip, -20 to -10 dBm into the on-chip 50 ohm termination |
| CLK | in | 100 MHz, CMOS levels |
| IBIAS | in | 10 uA sunk by the channel |
| SIGN, MAG | out | CMOS levels, change once a period shortly after PH2 falls and hold for a period |
| VREG | out | gain control voltage, high impedance, for observation |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. The leaf cells are listed in `signoff/digitizer.toml`,
and `core` and `channel` are included by the benches.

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
| `integrator` | NMOS-input balanced OTA with low-threshold PMOS mirrors and a 15 pF MIM integrating capacitor |
| `channel` | the top level |

## Verification

The benches are plain ngspice decks in `benches/`. Those that read waveforms write them with `wrdata`, and the
measurement code in `measure/` turns them into figures (MAG duty, ideal quantization, converter null). The code has
its own pytest tests in `tests/`, and the test inputs that the project writes (IF records and the converter
patterns) are in `tests/cases/` with the generator `tools/make_cases.py`. The planted faults are patches in
`tests/faults/`.

### Transistor runs

The first whole-channel run simulated 2,000 samples in 32 minutes, about 62 samples per minute, and every run was
sized from it. Times below are wall times of single runs on this machine while other runs shared its 8 cores.

| Bench | Simulated | Time of one run | Runs in CI |
|---|---|---|---|
| `channel` | 18 us, 1,800 samples | 27 to 31 min | 3 |
| `powerup` | 19 us | 30 min | 1 |
| `converter` | converter and retiming flip-flops alone, 2.59 us, 258 samples | 2 to 3.5 min (about 2 min of CPU) | 36 (3 corners, 30 mismatch samples, 3 under a planted fault) |
| `quantizer` | AC search, then 1.5 us | 5 min | 6 (3 corners, 3 under a planted fault) |
| `comparator_offset` | nine 9 ns bisection steps | 40 s | 33 (3 corners, 30 mismatch samples) |
| `comparator_speed` | ten bisection steps, then two decisions | 80 s | 3 |
| `vga`, `integrator` | DC and AC | a few seconds | 3 and 93 |

The design's failures and their fixes are in `doc/design_notes.rst`, and the review of the plan in
`doc/design_review.rst`.
