# CI stages

`.ci/run` installs the package with its test extra and then runs `make check`, which prints the time of each stage. The table holds eight runs on clean clones with an empty HOME, held to 2 cores with `taskset -c 0,1`, the size CI is planned for.

| Stage | commit 3c21fc1, 6 cells (s) | commit a7566a6, 10 cells (s) | commit 45fd8c4, 10 cells (s) | commit 2e40e28, 12 cells (s) | commit a30298d, 12 cells (s) | commit 5d34a0e, 12 cells (s) | commit e8d075c, 12 cells (s) | commit 50acd72, 12 cells (s) |
|---|---|---|---|---|---|---|---|---|
| install (`pip install -e '.[test]'`) | 7 | 5 | 5 | 5 | 4 | 4 | 5 | 6 |
| build (`make all`) | 1 | 1 | 1 | 2 | 1 | 1 | 1 | 2 |
| signoff (`signoff run signoff/primitives.toml`) | 14 | 649 | 723 | 1265 | 1509 | 369 | 425 | 1301 |
| pytest | 17 (104 tests) | 14 (197 tests) | 14 (201 tests) | 19 (240 tests) | 26 (343 tests) | 23 (443 tests) | 28 (507 tests) | 29 (543 tests) |
| total | about 40 | 669 | 743 | about 1290 | about 1540 | about 400 | about 460 | about 1340 |

Nearly all of the sign-off stage is the shifters' benches: the ls bench runs 20 times (five corners, each at its own supply, at 125 C and at VIN 3.0 and 3.6 V), force_ramp 30 mismatch samples, and vbn five corners with 16 shifters switching for 12 periods. On all 8 cores of the machine the same sign-off takes about 3 minutes (20 CPU minutes). Between a7566a6 and 45fd8c4 the top shifters and the bias cell were redrawn (doc/level_shifters.md), and the sign-off stage grew by 74 s. The 45fd8c4 run shared the machine with schematic simulations on the other six cores. Between 45fd8c4 and 2e40e28 cc_level_shifter gained its K stage, the vbn toggle run a start from 0 V, and cc_nonoverlap and cc_run came with the noc bench (five corners) and the run bench (15 points and 30 mismatch samples of its VIN ramp); the sign-off stage grew by 542 s. The 2e40e28 run shared the machine with short pytest and single-device runs on the other six cores. The tile's benches are not built yet, and the plan expects them to take most of the 60 minutes, so the shifters' share will have to shrink before they come.

Between 2e40e28 and a30298d the top shifters became pulse-triggered cells and gained the ls_toggle bench (five corners and 30 mismatch samples of ten 15 MHz periods) and the ls_hold bench (five corners, a VTF disturbance run and a 1.4 us VDDL fall), and the ls bench took its static current from one operating point per input level. The sign-off stage grew by 244 s. The a30298d run had the machine's other six cores busy with single-corner runs of the ls bench.

Commit 5f2bde4 cut the top shifters' and the bias cell's benches for the 2-core budget and kept every row, corner, case and mismatch sample. The ls bench reads from the title line of signoff's header which run it is in, so each corner's plain run measures timing and energy only, the runs at VIN 3.0 and 3.6 V stress only and the run at 125 C static current only (slow_hot and fs_hot, whose own supply and temperature equal those of the `at` runs, had measured all three parts in three of their four runs), and it takes 50 ps steps in place of 20 ps. ls_toggle judges the second and third periods in place of the second to tenth, because from the second period on each period repeated the one before to 0.4 ps. ls_hold ends each VDDL fall once FORCE is up, in a deck of its own with steps of up to 0.5 ns. vbn toggles its 16 shifters for 3 periods in place of 12 after a supply rise of one period in place of two, takes the toggle run's start level from its DC sweep and takes 50 ns steps on its VIN ramp. force takes 20 ps steps in place of 5 ps and force_ramp 50 ns in place of 10 ns. Against the last full sign-off run before it, the figures of every run moved by at most 4 ps (delays, skews and edges), 4.2 mV (stress), 0.2 % (floor swing), 0.003 (energy ratio), 0.9 mV (VBN under load), 18 ps (force_time, now on a 20 ps grid) and 0.02 % (force_ramp deviation). The edge counts and the ls_toggle delays of all 30 samples did not change. CPU seconds per run, one core:

| Run | commit 64785c7 (s) | commit 5f2bde4 (s) |
|---|---|---|
| ls, tt | 11.7 | 6.0 |
| ls, tt at VIN 3.0 V | 18.3 | 9.3 |
| ls, tt at 125 C | 2.5 | 2.5 |
| ls, the four runs of slow_hot | 95 | 27 |
| ls_toggle, tt | 25.1 | 8.4 |
| ls_hold, tt | 64.3 | 8.9 |
| vbn, tt | 36.2 | 10.2 |
| force, tt | 7.6 | 2.9 |
| force_ramp, tt sample 1 | 6.0 | 1.9 |

`signoff sim` of the six benches over all their 100 runs took 572 CPU s on commit 5f2bde4 (295 s on 2 cores), against 2169 CPU s in the last full sign-off run: ls_toggle 262 s, ls 130 s, force_ramp 60 s, vbn 57 s, ls_hold 45 s and force 14 s.

The run bench was cut by count after a30298d (doc/timing.md, "Time steps and the run bench's share of CI"). Each of its 45 points now runs only what its rows need, so the 30 mismatch samples run the VIN ramp alone, and the EN runs and the ramp take larger time steps. Rerun two folders at a time, one on each of two cores, the bench alone took 607 CPU s over a sign-off at commit 64785c7 (13.5 s a point) and 104 CPU s after the change (1.7 s a sample, 2.3 to 3.6 s at the other points).

Between a30298d and 5d34a0e every bench was cut by count as above, and the noc bench runs 6.5 periods with 20 ps steps in place of 7.5 periods with 5 ps (doc/timing.md). The redrawn non-overlap cell, bottom shifter and run cell came in the same range. The sign-off stage fell from 1509 s to 369 s on 2 cores, with every row, corner and mismatch sample kept and three rows added (noc_energy, noc_phase_check and lsb_energy with its check, and run_ramp_low_corners at both ends of VIN). The 5d34a0e run had the machine's other six cores idle. Each bench's share, as the sum of the wall times of its runs (from the times of the files in each run folder, to the second), was:

| Bench | Runs | cells of 0717a29, 8 cores (s) | commit 5d34a0e, 2 cores (s) | commit e8d075c, 2 cores (s) |
|---|---|---|---|---|
| ls_toggle | 35 | 903 | 231 | 286 |
| ls | 20 | 437 | 118 | 133 |
| run | 45 | 574 | 115 | 113 |
| noc | 5 | 502 | 53 | 59 |
| vbn | 5 | 215 | 48 | 54 |
| force_ramp | 30 | 188 | 48 | 60 |
| ls_hold | 5 | 375 | 41 | 48 |
| ls_bottom | 5 | 55 | 36 | 46 |
| force | 5 | 51 | 11 | 16 |
| cmim, ron_top, ron_bottom | 15 | 2 | 4 | 2, cmim alone |
| total | 170 | 3302 | 705 | 817, without ron_top and ron_bottom |

The 0717a29 column is the last full sign-off in the main work tree before the cuts (cells of commit 0717a29), run on all 8 cores, where eight runs at once are slower each than two. ls_toggle is now the largest share, at about 6.6 s a run.

Between 5d34a0e and e8d075c no bench was cut or lengthened. S2 gained its blocking device and the MIM cell grew to 73 um (doc/sizing.md), the run bench loads RUN with eight blocking gates, and pytest gained the sizing study's tests and the one-unit efficiency comparison (64 tests more). The sign-off stage took 425 s on 2 cores, 56 s more than at 5d34a0e, with the machine's other six cores idle but for short commands. The benches whose decks and cells did not change took 10 to 25 % longer as well (ls_toggle 286 s against 231 s), and we found no cause in the runs; the share of each is in the last column above. On all 8 cores a clean-clone run of commit 65cfb5a, which differs from e8d075c in one document, took 120 s of sign-off and 27 s of pytest.

Between e8d075c and 50acd72 the non-overlap cell gained its wait after EN falls, and the sign-off gained the noc_en bench and the fault short_wait (doc/timing.md, "EN falling near a PHASE edge"). The sign-off stage took 1301 s on 2 cores, with the machine's other six cores idle. signoff printed 892 s for its spec group and 407 s for the fault, which rebuilds the patched cells and runs noc_en again at all five corners. noc_en runs ten cases at each corner, each a separate deck of about 15 CPU s, of which about 9 s are the operating point of the chain with the bias cell, and its five runs took 803 s between them (from the times of the files in each run folder). Every case starts from the same operating point, so one operating point a corner, or the cases in one run, would cut the bench by about half. The whole run is within the 60 minutes of CI, but well over the six minutes that the plan leaves the primitives before the tile's benches come.
