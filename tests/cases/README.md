# Test cases

Every file here is written by the project's own generator, `tools/make_cases.py`. The `.sp` files are ngspice include files, each holding one subcircuit of PWL sources (a behavioural source for the IF records), and the monitor files are text files for the AGC monitor's Icarus benches. `make cases` (which runs `python3 tools/make_cases.py tests/cases`) rewrites all of them, byte for byte, from the tables `RECORDS`, `PATTERNS`, `PROBES`, `MONITOR` and `MONITOR_RESET` in the generator. The first comment line of each file repeats the command that writes it alone.

| File | Subcircuit | Contents | Command |
|---|---|---|---|
| `if_m15dbm_a.sp` | `if_m15dbm_a` | IF record, -15 dBm, 40 us | `python3 tools/make_cases.py tests/cases --only if_m15dbm_a` |
| `if_m15dbm_b.sp` | `if_m15dbm_b` | IF record, -15 dBm, 40 us | `python3 tools/make_cases.py tests/cases --only if_m15dbm_b` |
| `if_m20dbm_c.sp` | `if_m20dbm_c` | IF record, -20 dBm, 2 us | `python3 tools/make_cases.py tests/cases --only if_m20dbm_c` |
| `if_m10dbm_d.sp` | `if_m10dbm_d` | IF record, -10 dBm, 2 us | `python3 tools/make_cases.py tests/cases --only if_m10dbm_d` |
| `if_m20dbm_e.sp` | `if_m20dbm_e` | IF record, -20 dBm, 16 us, one slice of the array's closed loop | `python3 tools/make_cases.py tests/cases --only if_m20dbm_e` |
| `if_m17dbm_f.sp` | `if_m17dbm_f` | IF record, -17 dBm, 16 us, one slice of the array's closed loop | `python3 tools/make_cases.py tests/cases --only if_m17dbm_f` |
| `if_m13dbm_g.sp` | `if_m13dbm_g` | IF record, -13 dBm, 16 us, one slice of the array's closed loop | `python3 tools/make_cases.py tests/cases --only if_m13dbm_g` |
| `if_m10dbm_h.sp` | `if_m10dbm_h` | IF record, -10 dBm, 16 us, one slice of the array's closed loop | `python3 tools/make_cases.py tests/cases --only if_m10dbm_h` |
| `array_samples.sp` | `array_samples` | the array bench's victim and aggressor levels | `python3 tools/make_cases.py tests/cases --only array_samples` |
| `conv_patterns.sp` | `conv_patterns` | converter flip-flop inputs, 32 % then 40 % MAG duty, then 40 % with fewer toggles | `python3 tools/make_cases.py tests/cases --only conv_patterns` |
| `quantizer_probe.sp` | `quantizer_probe` | aperture probes, then part of the -20 dBm record | `python3 tools/make_cases.py tests/cases --only quantizer_probe` |

## IF records

Each record is white Gaussian noise from a generator seeded by the CRC-32 of its seed name, band-limited to a flat 2 to 40 MHz by zeroing FFT bins, and scaled to the source EMF of a matched 50 ohm source that delivers the stated power into 50 ohm (EMF rms = 2 sqrt(50 P), so 79.53 mV at -15 dBm). Points are 1 ns apart and values carry four significant digits. After its last point the source holds its last value.

## Converter patterns

The subcircuit `conv_patterns` has the ports `a`, `ab`, `b` and `bb`, one PWL source to ground on each, which the converter bench feeds through 5 kohm into the D inputs of the retiming flip-flops. Each sample is one level of the IF against the outer thresholds: +1 sets `a` (above +90 mV), -1 clears `b` (below -90 mV), and `ab` and `bb` are the complements. MAG is high for +1 and -1. Each input changes 8.5 ns into the period with 100 ps edges, inside PH2 as the comparators' SR latches do, and the flip-flops pass sample k to the converter at the k-th fall of PH2.

Each window repeats one pattern, four times in windows a and b, whose first pattern is a lead-in, and three times in window c. The patterns of windows a and b are the first cyclic runs of a Gaussian IF record (flat 2 to 40 MHz, 1 ns points, sampled every 10 ns, thresholds at the Gaussian quantile of the duty, generator seeded by the CRC-32 of the seed name) that hold exactly the stated counts, with the upper and lower comparators making equally many MAG toggles. Window c holds window b's levels regrouped into two MAG-high runs, one stepping from +1 to -1 and one the reverse, so it differs from window b in its toggles alone. The comment lines give each window's first and last sample, pattern length and counts, and the `levels` line gives every sample as `+`, `0` or `-`. The measurement reads both.

| Window | Samples | Pattern | MAG high | MAG toggles | Direct jumps | Seed name |
|---|---|---|---|---|---|---|
| a | 2 to 102 | 25 | 8 (32 %) | 10 (0.40 a sample) | 1 | `converter-pattern-a` |
| b | 107 to 207 | 25 | 10 (40 %) | 12 (0.48 a sample) | 2 | `converter-pattern-b` |
| c | 207 to 282 | 25 | 10 (40 %) | 4 (0.16 a sample) | 2 | window b regrouped |

A flat 2 to 40 MHz IF makes 0.43 MAG toggles and 0.03 direct jumps a sample at 32 % duty, 0.46 and 0.04 at 36.8 %, and 0.47 and 0.05 at 40 %. Each pattern is rotated so that the converter's load starts the window near the state that the window's own settling reaches at that point of its pattern, on a first-order model with a time constant of 26 samples (about 260 ns, tt). The two samples before window a repeat the end of its rotated pattern and start from the bench's initial condition at window a's settled mean. The five MAG-high samples before window b move the load from window a's state to window b's.

## Quantizer probes

The quantizer case is quiet for 0.2 us, while the precharge level settles, and then carries one probe a period in the
order NPRPNRNPFPNF. P and N are full-scale levels of +/-90 mV EMF (150 to 200 mV at the VGA output at 13 dB), held
flat from 3 ns before to 1.5 ns after the probe's instant. R and F are ramps rising and falling through zero at that
instant, 6 ns long, at the steepest slope of the record part that follows (21.93 mV/ns EMF). Each ramp follows
full-scale levels of both signs, and every direction is probed once after each sign. The probe's instant is 4.4 ns
into the period, about 2.4 ns ahead of the sampling instant at tt, because a ramp reaches zero at the VGA output about
2 ns after it does at the source and the sampler takes its sample 0.2 to 0.7 ns before PH1E falls. The sampling
instant moves by 0.4 ns across corners (6.64 ns into the period at ff_hot, 7.06 ns at ss_cold), well within the ramp.
From 0.33 us the case holds `if_m20dbm_c` from 0.4 to 1.47 us on the same 1 ns grid, so the IF samples keep their
phase to the clock.

## Array samples

The subcircuit `array_samples` has the ports `factor`, `offset` and `aggressor`, one PWL source to ground on each. The
array bench drives its victim channel's cores with the differential input factor x span + offset, where span is the
victim's own rh - rl measured during the lead-in of the same run, and the three aggressor channels together with the
aggressor input in volts. Sample k is held from 7 ns into period k - 1, while the clock is low, with 200 ps edges.

The case starts with a lead-in of 8 samples with the victim at Z+ and the aggressors stepping through I+, F+, I- and
F- (+45 mV, +200 mV, -45 mV and -200 mV). Each victim level is then held for a block of 4 samples, first Z+ and Z-,
during which the taps settle from the operating point and the bench measures the span, then P+, P-, N+ and N-. P+
lies 6 mV beyond the upper threshold and P- 6 mV short of it, Z+ and Z- lie 6 mV either side of zero, and N+ and N-
lie 6 mV short of and beyond the lower threshold. In each block the aggressors step between inside and full scale at
every sample. The first sample follows the victim's change of level, and the middle one of the other three takes
I+, F+, I- and F- in turn from block to block, between a + and a - level of the other magnitude. The comment lines
`victim` and `aggressors` give every sample's level, and the measurement reads them with the `lead` line and the
`span set before sample` line, which names the first sample whose level rests on the span.

## Monitor streams

The AGC monitor's logic bench and its reset test read their own streams, and share no file.

| File | Contents | Read by | Command |
|---|---|---|---|
| `monitor_windows.hex` | SIGN and MAG, 51 blocks of 1,024 samples and 64 more, 52,288 samples | `benches/logic/agc_monitor_tb.sv` | `python3 tools/make_cases.py tests/cases --only monitor_windows` |
| `monitor_windows_expected.txt` | stream length, then end, count, in_band and lock of each of its 48 windows | `benches/logic/agc_monitor_tb.sv` | written with the stream, by the same command |
| `monitor_reset.hex` | SIGN and MAG, 6 blocks of 1,024 samples and 64 more, 6,208 samples | `benches/logic/agc_monitor_reset_tb.sv` | `python3 tools/make_cases.py tests/cases --only monitor_reset` |

A stream holds one sample a line for `$readmemh`, as the hex digit {SIGN, MAG} (0 to 3), after `//` comment lines that give the command, the MAG-high count of each block and the seed names. The high samples of each block are placed by a generator seeded by the CRC-32 of the MAG seed name, and SIGN is drawn by a second generator from the SIGN seed name. MAG is low in the 64 samples after the last block, so that the last window ends inside the stream.

Sample 0 is on the inputs at the first rising clock edge at which `rst` is low. The benches hold `rst` high for a few clocks and then change the inputs once a clock, at the falling edge. The monitor registers sample k at edge k and counts it at edge k + 1, so the window that ends with sample 4,095 + 1,024 j sets `valid` at edge 4,096 + 1,024 j, the edge at which that stream index is on the inputs. The expected file calls that index the window's end.

The expected file is written from the stream with the loop model's own window counter, `model.loop.window_duty`, which counts 4,096-sample windows stepped by 1,024 as the monitor does, and its lock rule, `model.loop.lock_states`. A window is in band when its duty lies within 36.8 +/- 2.5 %, which holds exactly the counts 1405 to 1609. Lock is acquired at a window in band when the window before it was in band too. It is then held while each window lies within the hold band of 36.8 +/- 5 % (the counts 1303 to 1712) and fewer than four windows in a row lie outside the band, so it falls at a window outside the hold band or at the fourth window in a row outside the band. After its `//` comments the file has the line `samples N` (the stream's length) and then one line `end count in_band lock` a window, in decimal. The logic bench fails to run (a non-zero exit from `$fatal`) on a file that can't be opened, an unparsed line, or a stream whose length differs from N.

Window j of `monitor_windows` covers blocks j to j + 3. The block counts are chosen so that the windows hit these cases:

| Case | Windows |
|---|---|
| count 1404, one below the band | 1, 5, 10, 20 |
| count 1405, the lower edge | 2, 11, 15, 19 |
| count 1609, the upper edge | 7, 16, 18, 29 |
| count 1610, one above the band | 4, 9, 30 |
| count 1302, one below the hold band | 12 |
| count 1303, the hold band's lower edge | 8, 13, 22 |
| count 1712, the hold band's upper edge | 6, 14, 32 |
| count 1713, one above the hold band | 17 |
| lock acquired | 3, 16, 19, 25, 45 |
| lock held in the band | 7, 11, 29, 46, 47 |
| lock held outside the band, within the hold band | 4 to 6, 8 to 10, 20 to 22, 26 to 28, 30 to 32 |
| lock held at the third window in a row outside the band | 6, 10, 22, 28, 32 |
| lock lost below and above the hold band | 12, 17 |
| lock lost at the fourth window in a row outside the band, below and above it | 23, 33 |
| in band after a window out of it, no lock | 2, 15, 18, 24, 44 |
| within the hold band without lock, no lock | 13, 14 |
| full (4096) and empty (0) window | 37, 41 |

Windows 4 to 6 and 8 to 10 are two runs of three windows outside the band with window 7 in band between them, so the
run count starts again at a window in band.

The reset stream's blocks hold 377, 377, 376, 377, 380 and 370 high samples, so its three windows (1507, 1510 and 1503) are in band and `lock` rises at the second. The reset test needs at least two window ends in its stretch and fails to run with fewer.
