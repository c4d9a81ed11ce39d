# CI stages

`.ci/run` installs the package with its test extra and then runs `make check`, which prints the time of each stage. The table holds five runs on clean clones with an empty HOME, held to 2 cores with `taskset -c 0,1`, the size CI is planned for.

| Stage | commit 3c21fc1, 6 cells (s) | commit a7566a6, 10 cells (s) | commit 45fd8c4, 10 cells (s) | commit 2e40e28, 12 cells (s) | commit a30298d, 12 cells (s) |
|---|---|---|---|---|---|
| install (`pip install -e '.[test]'`) | 7 | 5 | 5 | 5 | 4 |
| build (`make all`) | 1 | 1 | 1 | 2 | 1 |
| signoff (`signoff run signoff/primitives.toml`) | 14 | 649 | 723 | 1265 | 1509 |
| pytest | 17 (104 tests) | 14 (197 tests) | 14 (201 tests) | 19 (240 tests) | 26 (343 tests) |
| total | about 40 | 669 | 743 | about 1290 | about 1540 |

Nearly all of the sign-off stage is the shifters' benches: the ls bench runs 20 times (five corners, each at its own supply, at 125 C and at VIN 3.0 and 3.6 V), force_ramp 30 mismatch samples, and vbn five corners with 16 shifters switching for 12 periods. On all 8 cores of the machine the same sign-off takes about 3 minutes (20 CPU minutes). Between a7566a6 and 45fd8c4 the top shifters and the bias cell were redrawn (doc/level_shifters.md), and the sign-off stage grew by 74 s. The 45fd8c4 run shared the machine with schematic simulations on the other six cores. Between 45fd8c4 and 2e40e28 cc_level_shifter gained its K stage, the vbn toggle run a start from 0 V, and cc_nonoverlap and cc_run came with the noc bench (five corners) and the run bench (15 points and 30 mismatch samples of its VIN ramp); the sign-off stage grew by 542 s. The 2e40e28 run shared the machine with short pytest and single-device runs on the other six cores. The tile's benches are not built yet, and the plan expects them to take most of the 60 minutes, so the shifters' share will have to shrink before they come.

Between 2e40e28 and a30298d the top shifters became pulse-triggered cells and gained the ls_toggle bench (five corners and 30 mismatch samples of ten 15 MHz periods) and the ls_hold bench (five corners, a VTF disturbance run and a 1.4 us VDDL fall), and the ls bench took its static current from one operating point per input level. The sign-off stage grew by 244 s. The a30298d run had the machine's other six cores busy with single-corner runs of the ls bench.
