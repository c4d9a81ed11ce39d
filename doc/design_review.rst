Design review
=============

The tile is an interleaved 2:1 series-parallel converter of eight units, each a
flying capacitor and two hv switch pairs driven in split-rail domains (top pair
between VOUT and VIN, bottom pair between VSS and VOUT). Before any layout the
plan went through a review that hunted failures in normal operation, limits,
mode changes and budgets. This page keeps our own record of what was found, how
the plan answers it, and which test or run is meant to catch it.

Most of the tile does not exist yet. What is built today is the MIM unit cell
and array with dummy strips, the two hv switch pairs (cc_switch_top and
cc_switch_bottom), the p+ and n-well guard rings, the level shifters into both
driver domains (cc_level_shifter, cc_level_shifter_safe_high and
cc_level_shifter_bottom), the VBN bias (cc_vbn_bias), the non-overlap cell
cc_nonoverlap and the run cell cc_run. The two top shifters are pulse-triggered
set/reset cells. Their benches hold the MIM capacitance (row cmim_cap), the
on-state resistance of S1 to S4 (rows ron_s1 to ron_s4), the shifters' and the
bias cell's rows listed in doc/level_shifters.md, and the rows of the noc and
run benches (doc/timing.md). Every other covering test below is named with the
part that will bring it, and is marked "not built yet". signoff/pending lists
the same parts.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 18 7 25 25 20

   * - Ref
     - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - R1
     - The 70 % efficiency row fails at 3.6 V once level shifters, plate
       parasitics and logic are counted.
     - critical
     - fast_cold at 3.6 V: the full-drive study's 72.6 % falls to 67 to 69 %
       with a level-shifter-fed first driver stage (0.11 mW) and 44 fF of
       bottom-plate oxide per cell. tt at 3.6 V falls to 69 %.
     - Split-rail drive is the baseline (83.5 to 85.2 % at all six points in
       the schematic study). The sizing is redone with real level shifters and
       non-overlap cells before layout, and the prediction counts every loss,
       with CLK as charge times VDDL.
     - The sizing study at six points (doc/sizing.md): with the extracted
       cells, sketched drivers, 15 MHz and 73 um MIM cells the worst point
       is fast_cold at 3.6 V, 72.4 % predicted and 71.4 % simulated, so the
       row holds with 1.4 points to spare and the stretch row (78 %) does
       not. doc/energy.md gives the energy per unit and period line by line.
       Rows efficiency and efficiency_stretch of the load bench and the
       prediction-against-signoff test come with cc_tile8 and are listed in
       signoff/pending.
   * - R2
     - hv gates are overstressed at VIN = 3.6 V.
     - critical
     - With full drive S1, S4 and every driver see 3.6 V and S2 up to 3.70 V
       gate to drain, against 3.3 V in the process specification. An lv limit
       equal to VDDL would fail on a harmless 1.44 V transient.
     - Split-rail drive keeps hv gates near VIN/2. Locked rows on \|VGS\| and
       \|VGD\|, terminals either way round.
     - Rows hv_stress and lv_stress of the load bench, and startup_overstress
       of the startup bench. Not built yet. See also the first case of the
       second review, which no row covers.
   * - R3
     - The undershoot row, not the VOUT row, bounds R_out, and dead time at
       slow_hot adds to it.
     - major
     - slow_hot, 3.0 V, 0.1 to 1 mA step: 143.4 mV with 1 ns of dead time and
       152.6 mV with 3 ns, against 150 mV. A 1 to 2 ns gap at tt becomes 1.6 to
       3.2 ns at slow_hot.
     - R_out at most 105 ohm at slow_hot, at least 20 pF of decap, and a
       non-overlap gap of 1.1 to 1.4 ns at tt.
     - Rows ron_s1 to ron_s4 (built) hold each switch to a quarter of the
       R_FSL that 105 ohm allows with no R_SSL at all (420 ohm). The drawn
       switches give R_FSL = 58.8 ohm at slow_hot, which with today's 104 ohm
       R_SSL misses the budget, so the sizing study must raise C·f or widen the
       switches. The undershoot row (step bench) and
       gate_gap (load bench) are not built yet, nor is the step case of the
       sizing study.
   * - R4
     - VIN before VDDL turns switches on.
     - major
     - A level shifter with VDDL at 0 V while VIN ramps settles by mismatch. A
       unit with both switches of a pair on draws 4.2 to 6.2 mA, the tile up
       to 50 mA.
     - The VIN domain has its own off state (VDDL-good detector or a weak
       pull on each latch).
     - Rows powerup_current and powerup_vout of the powerup bench. Not built
       yet. The top shifters' part is built: FORCE holds them on their safe
       side while VIN ramps without VDDL (rows force_ramp_hold and
       force_ramp_current, 30 mismatch samples).
   * - R5
     - The coupling null test could never fail, and time-step noise is close
       to the limit.
     - major
     - Two quiet runs agree exactly. A 100 MHz source driving nothing moved
       VOUT by 0.9 to 2.7 mV against the 5 mV rows.
     - The quiet run keeps the source at zero amplitude, the null test drives
       an unconnected net at full amplitude, and the coupling bench runs with
       reltol 1e-4 and a 20 ps maximum step.
     - Row coupling_floor of the coupling bench on cc_tile8_edge. Not built
       yet.
   * - R6
     - CI does not fit 60 minutes on 2 cores.
     - major
     - 70 to 80 load-run equivalents at 60 s each take 35 to 40 minutes of
       simulation, about 70 minutes with DRC, LVS and extraction.
     - One settling and one measured period from the predicted steady state,
       start-up stopped at 90 %, charge_share and gate_gap without the VIN
       sweep, and a measured load run (target 20 s) before more is added.
     - The CI timing table in doc/, measured on a clean clone. The Makefile
       already prints each stage's time, but the table needs the first load
       run on cc_tile8 and is not built yet.
   * - R7
     - Unit-size dummy cells break the area row and MIM.gR.
     - major
     - 26 dummy cells add 127,400 um2, so the tile holds 245,000 um2 of MIM,
       over the area row and the 174,800 um2 that signoff enforces.
     - Dummy MIM strips about 10 um wide on VSS, and a MIM budget of
       150,000 um2 per tile.
     - cc_cmim_array is drawn with the strips and is a cell of the primitives
       sign-off. The area row and MIM.gR over the whole tile need cc_tile8,
       not built yet.
   * - R8
     - Circuits or shields under the flying capacitors add switched
       capacitance.
     - major
     - A Metal4 VSS shield under a unit's plates adds about 1 pF per unit, and
       fast_cold at 3.6 V drops from 72.6 to 62.8 % in the full-drive study.
     - Metal1 to Metal4 and devices stay clear of the flying capacitors, and
       decap goes only under the VOUT bus and the dummy strips.
     - Row efficiency of the load bench, and possibly a layout rule of our
       own with the tiler. Not built yet.
   * - R9
     - Driver crowbar depends on an edge rate that no row bounds.
     - major
     - fast_cold, 3.6 V: phase edges of 0.5 and 1 ns instead of 0.3 ns cost 2.7
       and 8.3 points.
     - Tapered drivers with a fan-out near 4, and the level shifter's output
       edge held in its own bench.
     - Rows ls_edge, ls_high_edge and lsb_edge bound each shifter's 20 % to
       80 % output edge into 50 fF at 0.5 ns at every corner (ls bench and
       ls_bottom bench). All three are met since cc_level_shifter ends in a K
       stage and a final inverter, as the safe-high cell does: 0.39, 0.36 and
       0.39 ns at slow_hot in ``signoff run signoff/primitives.toml`` on
       commit d910787 (doc/level_shifters.md, "How the earlier cell looked").
       The price is about 0.8 pJ more from VIN per transition of
       cc_level_shifter. Row efficiency of the load bench is not built yet.
   * - R10
     - The leakage stretch row cannot be met at 125 C.
     - minor
     - ff at 125 C: lv NMOS leak 7.1 nA/um and lv PMOS 15 nA/um, so the VDDL
       logic alone passes 100 nA.
     - The row runs at each corner's own temperature. It stays a stretch row
       and may be listed out of reach with this analysis.
     - Row leakage of the leak bench. Not built yet.
   * - F1
     - One of eight flying capacitors cut to a quarter hardly moves VOUT.
     - fault plan
     - tt, 3.3 V: VOUT moved by 8.7 mV in the full-drive study (8.6 mV with
       split drive), against tens of millivolts of margin.
     - Row charge_share (at most 20 % spread of one unit's charge per phase),
       with a second fault entry against vout_ratio that is listed where it
       does not fail.
     - Faults quarter_unit_charge_share and quarter_unit_vout_ratio, a patch to
       the compiler. Not built yet.
   * - F2
     - Removing the dead time costs efficiency but need not fail a row.
     - fault plan
     - tt, 3.3 V: 4.3 points lost with full drive (4.9 with split drive).
     - Row gate_gap (at least 0.2 ns at the gates), with a second fault entry
       against efficiency that is listed where it does not fail.
     - Faults no_gap_gate_gap and no_gap_efficiency, a patch to cc_nonoverlap.
       Not built yet.
   * - S1
     - From VOUT = 0 V into an ideal 1 mA sink the tile never starts.
     - major
     - The bottom domain has no supply at start-up and the sink pulls VOUT to
       -0.79 V. With a 1.5 kohm load VOUT passes 90 % after 77 ns.
     - The start-up rows use the 1.5 kohm load, and startup_bound (10 us,
       binding) requires the tile to start at every corner.
     - Rows startup_bound and startup_overstress of the startup bench. Not
       built yet. The third case of the second review changes how that bench
       stops.

Second review
-------------

A second reading of the plan raised three cases. We ran the shortest deck that
could show each one. Every deck is under tests/cases/ and was run on 2026-12-25
with ngspice 45 and the kit's models, as ``PDK=ihp-sg13g2 ngspice -b DECK`` from
a scratch folder holding a copy of the deck and the kit's .spiceinit. Corners
other than the deck's own were made with the ``sed`` line given in the table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 36 25 15

   * - Case
     - Held
     - What the run showed
     - Fix for the plan
     - Status
   * - Off-state stress. With EN low or VDDL absent and a load on VOUT, VOUT
       falls to 0 V while VIN stays at 3.6 V, so every top-domain device sits
       across 3.6 V. No row looks at this state.
     - yes, and the suggested fix is not enough
     - review4_disabled_top.sp, tt, 27 C, VIN 3.6 V, one unit with the plan's
       switches, its 22.3 pF capacitor, 20 pF decap and the top drivers. From
       1.71 V with a 1.5 kohm load, VOUT falls below VIN - 3.3 V after 52 ns,
       and from then on the driver devices hold \|VGS\| = 3.60 V. An ideal
       1 mA sink pulls VOUT below ground (-1.04 V at 2 us in this deck), which
       puts 4.6 V on the drivers. At the leakage operating point the floating
       top plate sits at 3.31 V, so S2 holds \|VGD\| = 3.31 V as well. Without
       a load VOUT settles at 0.73 V, but only through leakage.

       review4_disabled_clamp.sp, same corner, two sketches. Holding only the
       top-domain low rail (three diode-connected hv NMOS from VIN) keeps the
       drivers at 2.11 V, but S2's gate then sits 1.49 V above VOUT = 0 V, S2
       turns on, the top plate follows VOUT, and S1 holds \|VGD\| = 3.60 V.
       At ff, 125 C nothing pulls that rail down and it floats to 3.20 V.
       Holding VOUT itself with three 240 um diode-connected hv NMOS keeps
       every device at or below 3.16 V (VOUT 0.44 V, 0.29 mA from VIN with the
       1.5 kohm load). At ff, 125 C
       (``sed -e 's/mos_tt/mos_ff/' -e 's/^.temp 27/.temp 125/'``) it gives
       0.58 V and 3.02 V. At ss, -40 C (``mos_ss`` and ``.temp -40`` in the
       same way) the operating point converged only with
       ``option rshunt=1e12`` added after ``set num_threads=1``, and gave
       VOUT 0.32 V, 3.28 V on the drivers and 3.52 V on S1. In operation the
       stack draws 48 pA (tt) and 29 nA (ff, 125 C) at VOUT = 1.62 V.
     - A VDDL-independent clamp from VIN holds VOUT at or above VIN - 3.0 V
       whenever the tile is off, sized for the largest load allowed in that
       state, with its off-state current in the datasheet. A bare diode stack
       does not close the window at ss, -40 C, so the clamp needs a referenced
       follower. The PMOS cascodes of the top level shifter get their gates on
       the same protected node. hv_stress is checked with EN low and with VDDL
       absent at 3.6 V.
     - still open, listed as carpetcap:review4:off_state_stress
   * - Level-shifter pull-down stress. In the top shifter the PMOS cascode of
       the high side passes VIN to the drain of its pull-down, which is off
       with its gate at 0 V.
     - yes
     - review4_ls_cascode.sp, fast_cold (ff, -40 C, VIN 3.6 V, VDDL 1.32 V),
       one shifter as the plan describes it beside the same shifter with hv
       NMOS cascodes above the pull-downs. The plain pull-down holds
       \|VGD\| = 3.60 V with VOUT at 1.7 V and at 0 V. With the cascodes, gated
       from a bias made from VIN alone (two diode-connected hv PMOS over two
       hv NMOS, 0.3 by 10 um, 1.76 V at -40 C), the pull-down holds 1.21 V and
       the cascode at most 1.94 V. That shifter still switches at VOUT = 0 V,
       with output delays of 0.76 and 1.32 ns. The same deck at tt, 27 C
       (``sed -e 's/mos_ff/mos_tt/g' -e 's/^.temp -40/.temp 27/'
       -e 's/vl=1.32/vl=1.2/' -e 's/val=0.66/val=0.6/g'``) gives 3.62 V plain
       and 1.14 V with the cascodes. At VOUT = 0 V the PMOS cascodes
       themselves hold \|VGS\| = 3.60 V in both forms. At ff the bias stack gives 1.76 to
       1.63 V and draws 53 to 87 nA from -40 to 125 C, and its node dips to
       1.67 V on average while the shifter switches. The sketch sizes are not tuned and miss the 2 ns
       ls_delay row at VOUT = 1.7 V in both forms (3.8 to 7.4 ns at
       fast_cold), so its
       delays serve only for comparison.
     - hv NMOS cascodes above the pull-downs, gated from a bias of about VIN/2
       that is present whenever VIN is, decoupled and shared by the tile. The
       ls bench reports \|VGS\| and \|VGD\| of every shifter device at 3.6 V,
       with VOUT at VIN/2 and at 0 V, and the delay rows are met with the
       cascodes in place.
     - built: cc_level_shifter has hv pull-downs under hv NMOS cascodes on
       VBN (two thirds of VIN), and its PMOS cascodes on VBP rather than on
       VOUT. No lv device is left in the top cells. Row ls_stress is met at
       every corner, at VIN 3.0 and 3.6 V, with VTF at VIN/2 and at
       VIN - 3.0 V (worst 3.21 V, safe-high cell 3.24 V, commit 23fb51a), so
       carpetcap:review4:ls_pulldown_stress and
       carpetcap:review4:ls_cascode_off have left signoff/pending
       (doc/level_shifters.md)
   * - Start-up stop rule. On enable, four units in each phase form a
       capacitive divider that takes VOUT past the stop level (0.425 VIN) in
       the first period, before the converter has started.
     - yes, and the suggested band must be tied to the prediction
     - review4_startup_share.sp, ideal switches (5 ohm) and capacitors, VIN
       3.6 V, 1.5 kohm, Johnson phases with four units in each phase at enable.
       With every switch working VOUT is 1.61 V (0.446 VIN) after 2 ns, past
       1.53 V at 0.08 ns, and settles at 1.71 V. With the bottom switches
       never closing, the first share gives 2.56 V (0.71 VIN) and VOUT sags to
       1.18 V (0.33 VIN). That broken tile enters a 10 % band around its own
       settled value for the last time at 219 ns, so a band around the
       simulated settled value would pass it. It leaves the band around the
       predicted 1.71 V for good at 169 ns.

       review4_startup_split.sp and review4_startup_split_bottom_off.sp, the
       schematic study's split-rail tile (deck writer options
       ``--drive split --corner tt --vin 3.6``), every node at 0 V, 1.5 kohm,
       15 periods. Both pass 1.53 V at 3.5 and 3.7 ns and peak at 2.47 and
       2.42 V in the first three periods. With every domain switching VOUT
       ends at 1.70 V. With the bottom domain held off it ends at 1.23 V
       (0.34 VIN) and stays under 90 % of the prediction from 202 ns on.
     - The startup bench runs until VOUT has stayed within 10 % of the
       predicted final value (carpetcap.analysis with the 1.5 kohm load) for
       eight periods, and t90 is the last entry into that band. A run that
       does not hold the band by 10 us fails startup_bound. Overstress is
       counted over the whole run. The bench also prints the peak VOUT, since
       the first period reaches about 0.68 VIN and no row bounds it.
     - not built yet, listed as carpetcap:review4:startup_stop_rule

The off-state case reaches further than the review put it. Every top-domain
device, and S1 and S2 themselves, refer to VOUT, so protecting only the top
domain's low rail moves the overstress onto the switches. The same is true of
the PMOS cascodes in the level shifter. We therefore treat VOUT in the off
state as the node to protect, and the clamp's sizing stays open until it holds
at ss, -40 C.

Third round: the safe state and enable
--------------------------------------

The second review's cases changed the plan: the top domain got its own floor
VTF with a clamp, the top shifter got hv NMOS cascodes on a bias VBN, units got
a safe state, and the specification gained startup_peak, disabled_stress,
unpowered_stress and disabled_current. One more reviewer read that plan
against limits, errors and mode changes. The table keeps the five findings,
the fix in the plan and what covers each one here.

.. list-table::
   :header-rows: 1
   :widths: 5 16 7 26 24 22

   * - Ref
     - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - T1
     - A single S2 does not block in the safe state.
     - major
     - VIN 3.6 V, EN low, 1.5 kohm: with its gate on VTF = 0.6 V and VOUT
       near 0 V, eight 30 um devices passed 45 uA (tt), 58 uA (ff, -40 C) and
       102 uA (ff, 125 C). A gate low enough to stop them puts more than
       3.3 V from gate to drain.
     - S2 becomes a switching device and a blocking device in series, the
       blocking gate on RUN (VIN running, VSS safe). Locked row
       disabled_current (1 uA).
     - cc_switch_top holds both devices (50 um switching, 100 um blocking),
       with ron_s2 taken across both and met at every corner (233 ohm at
       slow_hot). Eight extracted cells in the safe state at 3.6 V pass
       15 pA at tt and 32 nA at ff, 125 C into 1.5 kohm, with at most
       3.00 V on any gate (doc/switch_ron.md, off-state operating point).
       disabled_current still needs the disabled bench on cc_tile8, which
       signoff/pending lists.
   * - T2
     - Start-up from the safe state breaks startup_peak.
     - critical
     - VOUT at 0 V, every flying capacitor at VIN, EN rises: units that enter
       phase 2 dump their capacitors on VOUT while S4's drain diode holds the
       bottom plates near -0.6 V, about 0.68 VIN at tt and 3.6 V.
     - Every unit leaves the safe state into phase 1 and reaches phase 2 at
       its own CLK edge.
     - The cell's part is built: cc_nonoverlap takes EN through a flip-flop
       clocked by PHASE rising, so EN rising takes effect only as PHASE
       enters phase 1. Rows noc_wait (no output moves before that, after EN
       rose in phase 2 and in phase 1), noc_enter_gap and noc_leave_gap (the
       gaps on every change into and out of the safe code) cover it, met in
       ``signoff run signoff/primitives.toml`` on the cells of commit e6ba418
       (doc/timing.md); their measurements are tested in
       tests/test_timing_benches.py. The rest stays open: startup_peak needs the startup
       bench on cc_tile8, with the phase generator reaching phase 2 unit by
       unit.
   * - T3
     - Losing VDDL freezes the phase-2 code.
     - major
     - Tile at 1 mA, VDDL and EN fall together at 3.6 V: the latches keep
       their state and four units hold S2's gate on VIN while the load
       empties VOUT.
     - A run cell on VIN reads EN through an hv NMOS gate and forces the top
       shifters, S2 open before S1 closes. The weak latch pulls go.
     - The cell-level parts are built: the force input of cc_level_shifter
       and cc_level_shifter_safe_high (rows force_time, force_ramp_hold and
       force_ramp_current), and cc_run, which reads EN through one hv NMOS
       gate (rows run_off and run_order for EN falling in 1 ns and with VDDL
       over 1 us, run_on, run_ramp_low, run_ramp_force, the currents and
       run_stress), met in ``signoff run signoff/primitives.toml`` on the
       cells of commit e6ba418 (doc/timing.md), with the measurements tested
       in tests/test_timing_benches.py. run_ramp_force was missed below
       about 1.2 V of VIN, and RUN rose over 0.3 V in the ramp at the hot
       corners; both were mended with two decaps and a shorter keeper in
       cc_run, and row run_ramp_low_corners holds RUN in the ramp at every
       corner (doc/timing.md). The rest stays open: unpowered_stress needs
       the disabled bench on cc_tile8.
   * - T4
     - The bottom shifter's lv devices see VOUT.
     - major
     - fast_cold, 3.6 V, 1 mA: VOUT is 1.72 V, over the 1.65 V of an sg13_lv
       gate. Start-up allows 1.98 V.
     - lv pull-downs under hv NMOS cascodes with their gates on VDDL, and
       sg13_hv for every device that can see VOUT.
     - cc_level_shifter_bottom, rows lsb_delay, lsb_skew, lsb_hv_stress and
       lsb_lv_stress at VOUT = 0.45 x 3.0 V and 0.55 x 3.6 V. The cell now
       has hv NMOS pull-downs gated from VDDL and current-limited hv PMOS
       latches, its only lv devices are the input inverter on VDDL
       (tests/test_shifters.py keeps every lv device off VOUT), and it holds
       lsb_energy as well (doc/level_shifters.md). The tile's lv_stress row
       needs the load bench on cc_tile8.
   * - T5
     - The startup bench never ends for a tile that does not start.
     - major
     - An ideal sink or a dead unit never holds the band, so a bench that
       runs until it does times out and startup_bound gets no figure.
     - The run lasts the periods of 10 us plus eight, and without a held band
       t90 is the end of the run.
     - Not built yet: the startup bench on cc_tile8 and a test of its t90
       routine on a waveform that never settles.

The same round ran a schematic start-up deck and found a hazard that no row
holds: the first units to reach phase 2 pull their bottom plates to -2.3 to
-2.8 V, and the substrate supplies up to 3.3 mA through S4. The unit's startup
bench is to report the lowest bottom plate and the bulk current of S3 and S4.
It is not built yet and stands in signoff/pending as
carpetcap:review3:bottom_plate.

Fourth round: the energy of the control path
--------------------------------------------

The signed cells predicted 52.6 % at 1 mA because the top shifter drew 2.5 pJ
per transition, and the plan changed in four places: the top shifter became a
pulse-triggered set/reset shifter, an energy budget per unit and period was
added, row startup_plate bounds the lowest bottom plate at -0.3 V, and the CI
budget took the primitives' measured share. The runs of this round used the
study deck with its cascode gates on a fixed VBN, an hv driver chain into S4
and the S1 and S2 path, all in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 5 18 7 25 25 20

   * - Ref
     - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - U1
     - The startup bench breaks the CI budget.
     - critical
     - Seven start-up points (three corners at 3.0 and 3.6 V, and tt at
       3.3 V) each run 10 us plus eight periods, which is 158 periods or 79
       load-run equivalents. The seven take 553 equivalents, about 184 CPU
       minutes, against the 5 CPU minutes budgeted for four benches.
     - The CI form runs 2 us plus eight periods and prints a t90 above every
       limit when no band is held, and the tile is designed to start in about
       1 us. The long form runs outside CI. The budget table carries the
       start-up line (44 CPU minutes) and states that CI stays over 60 minutes
       on 2 cores until the windows are shortened by count.
     - The startup bench on cc_tile8 in its 38-period CI form and a test of
       its t90 routine on a waveform that does not settle are not built yet.
       doc/ci_timing.md holds the measured CI stages of the primitives'
       sign-off, and the start-up line is in the plan's budget.
   * - U2
     - The pulse-triggered shifter overstresses its devices in the floor
       state.
     - major
     - VIN 3.6 V, VOUT 0 V, VTF = 0.6 V, input toggling. With only the clamp
       to VTF a pulsed node falls to 0.27 V (tt, VBN 1.5 V), 0.21 V (fs,
       125 C) or 0.17 V (tt, VBN 1.8 V), which puts 3.33 to 3.43 V across the
       devices between VIN and that node.
     - Each pulsed node is clamped to the higher of VTF and a VIN-referenced
       level near VIN - 2.7 V.
     - Covered now. In the redrawn cc_level_shifter and
       cc_level_shifter_safe_high an hv PMOS cascode with its gate on VBP (the
       floor reference, VIN - 3.0 V) sits between each pulsed node and its
       sink. A pulsed node therefore stops a PMOS threshold above VBP in the
       running and in the floor state instead of falling towards 0 V. The ls
       bench holds rows ls_stress and ls_high_stress (at most 3.3 V) at VIN
       3.0 and 3.6 V, with the low rail at VIN/2 and at VIN - 3.0 V, at every
       corner of the lock and on the extracted cells. The figures are in
       doc/level_shifters.md.
   * - U3
     - Neither suggested fix keeps the bottom plate above -0.3 V.
     - major
     - If S2 closes before S4, the floating bottom plate (about 150 fF)
       follows the top plate to 2 VOUT - VIN. That is -0.49 V at 90 % of the
       final VOUT at slow_hot and 3.0 V, and -0.54 V at fast_cold and 3.6 V.
       An hv chain into S4 at ss, 125 C takes 2.30 ns from VDDL at 1.08 V
       against 1.24 ns from VOUT, so S4 lags at start-up. A slow RUN would
       have to limit each unit to 42 uA, while 90 % into 1.5 kohm needs
       0.11 mA.
     - Each bottom switch closes before its top partner (S4 before S2, S3
       before S1) by at least 0.2 ns at every corner and at start-up. The
       bottom drivers run from the higher of VOUT and VDDL, and every bottom
       plate stays between -0.3 V and VOUT + 0.3 V.
     - Not built yet. It comes with the floor clamp, the switch drivers and
       the unit, whose operation, step and startup benches carry rows for the
       edge order and for both plate bounds, and with row startup_plate of the
       tile's startup bench.
   * - U4
     - A slowly released force swallows a pulse, and S1 and S2 then close
       together.
     - major
     - The set/reset latch never reads its input level again. If the force
       follows a RUN ramp of a microsecond, a unit's S1-off pulse can fall
       inside it and its S2-on pulse, 1.1 to 1.4 ns later, outside it. That
       happens on 17 % of enables at tt and 26 % at slow_hot. S1 and S2 then
       conduct together for about 31 ns, 8.5 mA at tt with RUN at VIN, which
       puts about 1.3 V onto 200 pF.
     - The force is never ramped slowly. EN rising reaches the phase
       generator only after 32 CLK periods (267 ns), longer than run_on allows
       the run cell (200 ns).
     - Partly covered now. Row run_release of our own on cc_run, beside
       run_on, holds both forces within 10 % of their swing of the released
       level by 200 ns after EN rises, at every corner, which rules out a slow
       release. The 32-period delay of EN into the phase generator (row
       pg_order) and the unit's startup bench at several EN-to-CLK offsets are
       not built yet. They come with cc_phase_generator8 and the unit.
   * - U5
     - Lowering the frequency to 12 MHz breaks the area row.
     - major
     - Holding C·f at 12 MHz needs 1.25 C, which is 29,400 um2 more MIM. The
       tile then takes 226,000 um2 against 200,000, with 169,400 um2 of MIM
       against the 150,000 budget. The real headroom is about 5,000 um2, enough
       for 4 % more C or 14.4 MHz, and that moves the budget column's 76 % by
       0.3 points.
     - The claim is removed, and the energy budget closes at 15 MHz through
       the shifter and non-overlap lines.
     - The claim is gone from the plan. The sizing study (doc/sizing.md)
       keeps 15 MHz and spends the headroom on 73 um MIM cells, 144,800 um2
       of MIM with the dummy frame. Its estimate of the tile is 286,600 um2,
       because the cells at the foot of each column (6,257 um2 a unit) and
       the bias and run cells (26,251 um2) need far more than the plan's
       50,000 um2, so the area row is out of reach until those cells shrink
       (signoff/pending, carpetcap:study:sizing). The area row of cc_tile8
       and the signoff DRC of MIM.gR come with the tile.

This round did not reach the bias cell's settling with the new cascodes during
a VIN ramp, marginal pulses in a VDDL brown-out with EN high, the force
device's own stress, a doubled pulse, or the energy lines of the phase
generator and the non-overlap cell.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 18 7 25 25 20

   * - Ref
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - I32
     - EN falling just after PHASE cut T2 short; S2's shifter kept its
       rising edge.
     - major
     - S1 and S2 closed together for up to 100 ns.
     - cc_nonoverlap waits before the safe code.
     - Rows noc_en_overlap, noc_en_gap and noc_en_safe of the noc_en
       bench, and fault short_wait.
   * - I33
     - doc/level_shifters.md gave the shifters' edge figures without their
       definition, and said VBR was inside its window before VIN reached
       3.0 V on a 10 us ramp.
     - minor
     - Read as 10 to 90 %, the 0.40 ns of ls_edge at slow_hot sizes a
       driver for an edge half again faster than the cells give. VBR is
       under 1.85 V as VIN passes 3.0 V, which vbn_settle (VBN alone)
       does not see.
     - The document names the 20 to 80 % edge and claims the window by
       3.0 V for VBN only. No circuit changed.
     - No test reads the document. The rows it quotes: ls_edge,
       ls_high_edge and lsb_edge (20 % to 80 % in their text in
       signoff/primitives.toml), and vbn_settle. No row judges VBR
       during the ramp; run_ramp_low holds RUN there with VBR from
       cc_vbn_bias. The 10 to 90 % times and the VBR voltages come from
       the issue and were not rerun.
