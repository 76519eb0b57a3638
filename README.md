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

Every figure below is from the schematic (junction areas and estimated wire loads, no extraction), at the corner of
its column, from the bench named in the last column run with `signoff sim signoff/digitizer.toml BENCH --corner C`
on this revision. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ff_hot (1.98 V, 125 C, res
and cap low). A row marked *open* stands in `signoff/pending` with its reason.

RESULTS_TABLE

## Commands

The project needs `signoff`, the sign-off command installed on the design machine, ngspice and the sky130A kit under
`PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on
the pending list.

| Command | What it does |
|---|---|
| `make run` | the main job: the whole channel at tt, closed loop at -15 dBm from below the band; prints MAG duty (`duty_pct`), VREG (`vreg_end`) and power (`power_mw`) |
| `make test` | the tests: pytest on the measurement code, then `signoff run signoff/digitizer.toml` whole, after printing `signoff/pending` |
| `make cases` | rewrites the IF records and the converter staircase under `tests/cases/` |
| `make crossings` | the shortest benches at the crossings of the supply, temperature and passive ranges, outside CI |

`.ci/run` installs what the tests use (Debian's make and patch, and numpy, scipy and pytest in a virtual environment
under `build/`) and then calls `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | IF, AC coupled off chip, -20 to -10 dBm into the on-chip 50 ohm termination |
| CLK | in | 100 MHz, CMOS levels |
| IBIAS | in | 10 uA sunk by the channel |
| SIGN, MAG | out | CMOS levels, change about 0.3 ns after PH2 falls and hold for a period |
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
| `comparator` | MIM sampling with threshold subtraction, Lewis-Gray comparator, NAND SR latch, retiming flip-flops on the fall of PH2 |
| `converter` | current-steering OR of A and BB into R1 (12 units) and NOR into R2 (7 units), shared common-mode resistor, self-cascoded tail, RC load |
| `core` | three comparators on +90, 0 and -90 mV, the converter, MAG and SIGN gates and buffers |
| `integrator` | NMOS-input balanced OTA with low-threshold PMOS mirrors and a 15 pF MIM integrating capacitor |
| `channel` | the top level |

## Verification

The benches are plain ngspice decks in `benches/`. Those that read waveforms write them with `wrdata`, and the
measurement code in `measure/` turns them into figures (MAG duty, ideal quantization, converter null). The code has
its own pytest tests in `tests/`, and the test inputs that the project writes (IF records and the converter
staircase) are in `tests/cases/` with the generator `tools/make_cases.py`. The planted faults are patches in
`tests/faults/`.

RUN_TIMES

The design's failures and their fixes are in `doc/design_notes.rst`, and the review of the plan in
`doc/design_review.rst`.
