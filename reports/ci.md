# CI time: clean-clone .ci/run

Rows appended by `make ci-bench` (scripts/ci_bench.sh): a clean clone of the commit, HOME an
empty folder, `.ci/run` under `taskset` on the cores given. The brief's limit is 60 minutes;
checks/unmet.tcl reads the newest two-core row.

| date | commit | cores | wall min | result | exit | files in HOME |
|---|---|---|---|---|---|---|
| 2026-12-17 | c12911b | 2 | 53.0 | 383 passed, 0 failed | 0 | 0 |
| 2026-12-17 | c12911b | 8 | 24.4 | 383 passed, 0 failed | 0 | 0 |
| 2026-12-17 | a7f051b | 8 | 42.2 | 414 passed, 0 failed | 0 | 0 |
| 2026-12-17 | b8540ac | 2 | 63.3 | 415 passed, 0 failed | 0 | 0 |
| 2026-12-17 | 65d0b44 | 8 | 27.1 | 410 passed, 0 failed | 0 | 0 |
| 2026-12-17 | 65d0b44 | 2 | 51.0 | 410 passed, 0 failed | 0 | 0 |
| 2026-12-17 | f015011 | 2 | 50.4 | 410 passed, 0 failed | 0 | 0 |
