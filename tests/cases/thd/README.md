# Records for tests/test_measure_thd.py

- `bench_tt.txt`: the held samples that `benches/sh_tia/thd.sp` wrote on
  the schematic at tt (1.8 V, 27 C, 64 periods), in the run
  `signoff sim signoff/sh_tia.toml thd --corner tt --samples 0` of
  2026-12-24 on the netlists of `blocks/sh_tia/sizes.json` at commit
  02353d8. thd.py gave -93.478 dB from it by FFT and by the sine fit.
- `short.txt`, `long.txt`, `garbled.txt`, `nan.txt`, `off_bin.txt`,
  `no_header.txt`, `empty.txt`: bad records, each with one fault, written
  by `make_cases.sh` beside them.
