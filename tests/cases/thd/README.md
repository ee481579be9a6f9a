# Records for tests/test_measure_thd.py

Every record begins with `periods = N` and `cycles = C` (the tone, C
periods of it in 64 clock periods), then holds N lines `held = VALUE`.

The bench records are the held samples that `benches/sh_tia/thd.sp` wrote
on the schematic at tt (1.8 V, 27 C, 64 periods), from the netlists that
`make views` built from `blocks/sh_tia/sizes.json` at commit 647b6dd, with
the deck taking its tone from the parameter `cycles`. Each is `held.txt`
from the run folder `spec/thd/<run>/` under the `--out` folder.

| Record | Command | thd.py: FFT, sine fit |
|---|---|---|
| `bench_tt.txt` | `signoff sim signoff/sh_tia.toml thd --corner tt --out build/thd7` (tone 7/64) | -93.049 dB, -92.858 dB |
| `bench_13.txt` | `signoff sim signoff/sh_tia.toml thd --corner tt --at cycles=13 --out build/thd13` | -88.550 dB, -88.468 dB |
| `bench_31.txt` | `signoff sim signoff/sh_tia.toml thd --corner tt --at cycles=31 --out build/thd31` | -80.696 dB, -80.610 dB |

`bench_tt.txt` replaces the record of commit 02353d8, which named no tone
(-93.478 dB both ways on the netlists of that commit).

`short.txt`, `long.txt`, `garbled.txt`, `nan.txt`, `off_bin.txt`,
`no_tone.txt`, `garbled_tone.txt`, `nyquist_tone.txt`, `no_header.txt` and
`empty.txt` are bad records, each with one fault, written by
`make_cases.sh` beside them.
