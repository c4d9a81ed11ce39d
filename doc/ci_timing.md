# CI stages

`.ci/run` installs the package with its test extra and then runs `make check`, which prints the time of each stage. Two runs were made on 2026-12-25 on a clean clone of commit 3c21fc1 with an empty HOME, once on all 8 cores of the machine and once held to 2 cores with `taskset -c 0,1`, the size CI is planned for.

| Stage | 8 cores (s) | 2 cores (s) |
|---|---|---|
| install (`pip install -e '.[test]'`) | 8 | 7 |
| build (`make all`, GDS and netlists of six cells) | 1 | 1 |
| signoff (`signoff run signoff/primitives.toml`) | 10 | 14 |
| pytest (104 tests) | 20 | 17 |
| total | about 40 | about 40 |

The sign-off stage holds DRC, LVS and extraction of the six cells and the cmim, ron_top and ron_bottom benches at five corners. Most of the pytest time is the tests that run the benches through `signoff sim` on plain resistors and an ideal capacitor. The tile's benches are not built yet, and the plan expects them to take most of the 60 minutes.
