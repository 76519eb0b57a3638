# Test cases

Every file here is written by the project's own generator, `tools/make_cases.py`, and is an ngspice include file holding one subcircuit with a single PWL voltage source between its ports `p` and `n`. `make cases` (which runs `python3 tools/make_cases.py tests/cases`) rewrites all of them, byte for byte, from the tables `RECORDS`, `STAIRS` and `PROBES` in the generator. The first comment line of each file repeats the command that writes it alone.

| File | Subcircuit | Contents | Command |
|---|---|---|---|
| `if_m15dbm_a.sp` | `if_m15dbm_a` | IF record, -15 dBm, 40 us | `python3 tools/make_cases.py tests/cases --only if_m15dbm_a` |
| `if_m15dbm_b.sp` | `if_m15dbm_b` | IF record, -15 dBm, 40 us | `python3 tools/make_cases.py tests/cases --only if_m15dbm_b` |
| `if_m20dbm_c.sp` | `if_m20dbm_c` | IF record, -20 dBm, 2 us | `python3 tools/make_cases.py tests/cases --only if_m20dbm_c` |
| `if_m10dbm_d.sp` | `if_m10dbm_d` | IF record, -10 dBm, 2 us | `python3 tools/make_cases.py tests/cases --only if_m10dbm_d` |
| `conv_stair.sp` | `conv_stair` | converter staircase, 30 % then 40 % MAG duty | `python3 tools/make_cases.py tests/cases --only conv_stair` |
| `quantizer_probe.sp` | `quantizer_probe` | aperture probes, then part of the -20 dBm record | `python3 tools/make_cases.py tests/cases --only quantizer_probe` |

## IF records

Each record is white Gaussian noise from a generator seeded by the CRC-32 of its seed name, band-limited to a flat 2 to 40 MHz by zeroing FFT bins, and scaled to the source EMF of a matched 50 ohm source that delivers the stated power into 50 ohm (EMF rms = 2 sqrt(50 P), so 79.53 mV at -15 dBm). Points are 1 ns apart and values carry four significant digits. After its last point the source holds its last value.

## Converter staircase

Each differential level is held for one period and changes 2.5 ns into the period, with 100 ps edges. It changes after PH2 has fallen at every corner, so no step couples through the open input switches into a decision, and it is stable from early in PH1 through the sampling instant. Levels are Gaussian with a sigma of 100 mV, and any level within 20 mV of 0 or +/-90 mV is redrawn. Each window repeats one 10-sample pattern holding exactly K levels beyond +/-90 mV, so any whole number of patterns gives a MAG duty of K/10. The comment lines at the top of the file give each window's start and end in input time, before the channel's latency of about one period and the settling of the converter's RC load.

| Window | Periods | Start | End | Outer samples per pattern | MAG duty |
|---|---|---|---|---|---|
| a | 60 | 0 | 0.6 us | 3 | 30 % |
| b | 50 | 0.6 us | 1.1 us | 4 | 40 % |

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
