Design review
=============

The plan was reviewed before any circuit existed, by hand calculation against the kit's models and
corner files, with no simulation. Every fix below is in the design. The last column says which run
or test now covers each case, and says so plainly where nothing runs it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With C1 90 pF, C2 7.5 pF, R1 3.8 kohm and Kv 900 MHz/V the crossover lands at 2.4 MHz,
       because it follows Kv Icp R1 = N wc, and the margin with the T/2 sampling delay falls to
       40 deg (36 deg with slow passives).
     - high
     - Kv held to 250 to 450 MHz/V by an rppd-degenerated VCO input and a larger offset current.
       Filter resized to C1 60 pF, C2 2.5 pF, R1 5 kohm, which keeps 49 deg or more at both Kv
       ends and all passive corners.
     - vco bench prints kv_mhz_per_v at every corner. The phase_margin row waits for the model
       bench, which is not built yet (pending).
   * - DR2
     - When a source switch opens, the current transistor empties its source node and part of its
       channel into vctrl. At ss, -40 C the up tail exceeds the down tail by 2 to 12 fC, which
       needs fb to lead by 55 to 300 ps.
     - high
     - Up and down tails matched within 1 fC at every corner (equal W L Cox Vov, small source
       nodes, source node pulled off when its switch opens).
     - pumppfd prints the charge inside and after the reset window for each side, at every corner
       and over 30 mismatch samples at tt. The lock bench prints spe_ps and ripple_mv at every
       corner.
   * - DR3
     - Lock from 0 V at ss took 3.7 to 4.1 us with the first filter (Ctot 94.8 pF, duty falling
       from 0.72 to 0.5), against 4 us.
     - high
     - Offset raised so the ring starts at 55 to 70% of 200 MHz, Kv lowered so Ctot falls to
       62.5 pF, lock point held at 0.4 to 0.75 V.
     - lock bench prints lock_us, the last cycle slip and the flag time at every corner. vco
       bench prints vctrl_200_v and f0_mhz.
   * - DR4
     - A 100 ns vddh ramp drives 3.2 mA through C1 and clamps vctrl at about 2 V, above the lv
       gate limit. A vddh drop drives vctrl to -0.7 V. In lock, vddh ripple moves vctrl almost
       one for one above the loop bandwidth.
     - high
     - vddh must ramp no faster than 0.2 V/us, in either order with vdd.
       The startup bench keeps vddh present. vddh ripple has its own limit in the port table and
       is applied in the lock bench (second review, case R4).
     - lock bench applies the allowed ripple at every corner. The sequencing runs at ff (vddh
       after vdd, vddh first, vddh dropping) are not run yet.
   * - DR5
     - The hv gate may carry 3.3 V. At vddh 3.6 V a lock point of 0.3 V sits at that limit, the
       start from 0 V exceeds it for 1 to 2 us, and with ref stopped the pump parks vctrl at
       0 V for good.
     - high
     - Lock point 0.35 V or more at every corner, hv devices with L 0.5 um or more, rst_n holds
       the pfd in reset and the system asserts it when lock falls. The start transient is
       written down for the datasheet.
     - lock bench prints hv_vgs_v in lock at every corner. startup bench prints the time above
       3.3 V.
   * - DR6
     - The detector judged distances only at ref edges, so with ref stopped it held lock high.
     - medium
     - A miss also counts when no ref edge comes within 12 clkout cycles, or when two fb edges
       come with no ref edge between them. The timeout now counts four fb edges (25 to 32
       clkout cycles), longer than a reference period at the fastest clkout.
     - The RTL's Icarus testbench runs ref stopped high, ref stopped low, fb stopped, and ref
       and fb stopped together. The lockdetect_bench row runs ref lost and back and fb stopped
       around the model.
   * - DR7
     - A one-sided distance reads every cycle as a miss when the synchronisers sample ref and fb
       on adjacent clkout edges, so lock never rises or chatters.
     - medium
     - Signed distance, accepting -1, 0 and +1 clkout cycles.
     - The RTL's Icarus testbench runs fb one cycle ahead, one behind and alternating. The
       lockdetect_bench row is not built yet.
   * - DR8
     - The sink's channel charge kicks the shared iref gate line by about 88 mV at each dn
       pulse. A VCO offset leg on that line makes one period in eight about 9 ps short.
     - medium
     - The VCO offset has its own iref mirror leg, low-passed with rppd and cap_cmim well below
       25 MHz, and each pump gate line carries 0.5 pF or more of cap_cmim.
     - lock bench prints period_dev_ps and the 80 periods folded by position after the ref edge
       at every corner.
   * - DR9
     - About 215 PSP instances and 325,000 time points make a 6.5 us run take some 14 minutes.
     - medium
     - Each lock run is held to 15 minutes of CPU, and the startup run stops at 1.5 us.
     - lock bench prints its accepted points and CPU seconds. CI's log shows each run's time.

Second review
-------------

A second reading of the plan against the specification found four more cases. Each held for the
plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The binding rows were to be measured on the schematic core, with the extracted core used
       only for the model. Layout adding 3 fF per ring node at the slow corner moves the lock
       point from 0.75 V to about 0.88 V, past the 0.8 V limit, while every row still passes.
     - high
     - Once the core is drawn, its cells get their layout in the sign-off configuration, so the
       lock, vco, droop, startup and model benches simulate the extracted netlist built from
       source in CI, and the run fails when that netlist is missing.
     - The core is drawn (layout/core.tcl). It and its cells have layout keys in both sign-off
       configurations, so every bench that uses the core, the model and vcokit benches too,
       simulates the core as one netlist that signoff extracts from the GDS in every run, and
       the run fails without it. The drawn-core configuration holds core_vco_range on it.
   * - R2
     - power_uw counted only the transistor blocks, since d_cosim draws no current. Blocks at
       420 uW and a detector at 140 uW make 560 uW, and the row still passed.
     - medium
     - power_uw is the simulated supply power plus the detector's power. Until the detector's
       flow reports its power at 200 MHz with in-lock activity, its 150 uW budget ceiling is
       added in its place.
     - lock bench at tt prints power_analog_uw, detector_allowance_uw and power_uw. The flow
       prints the detector's power_uw with the activity of an in-lock simulation of its routed
       netlist, the row lockdetect_power holds it under the allowance, and the goal
       power_in_lock_uw holds the analog power plus that figure under 500 uW.
   * - R3
     - The detector runs from clkout, which reaches 250 to 290 MHz while the pump is on and more
       from a high vctrl. A flow constrained to 5 ns can pass with zero slack while the counters
       fail at the real clock, and d_cosim runs the RTL without delays.
     - medium
     - The detector's flow is constrained to the shortest clkout period that the vco bench
       measures with vctrl at vdd over all corners (fmax_mhz).
     - vco bench prints fmax_mhz at every corner. The flow is not built yet (pending).
   * - R4
     - vddh ripple reaches vctrl almost one for one between the loop bandwidth and the C2 pole,
       at about 8 to 11 ps of period per mV. The port table set no ripple limit and the lock
       bench had a clean vddh, so a user with 10 mV of rail ripple gets about 80 ps against
       30 ps.
     - medium
     - The port table allows 0.4 mV peak-to-peak of vddh ripple in all from 0.1 to 20 MHz, or
       0.5 mV when none of it lies above 0.5 and below 3 MHz (R6), and the lock bench applies
       0.5 mV as a tone at 3 MHz, where it reaches vctrl almost unattenuated.
     - lock bench at every corner at 3 MHz, through period_dev_ps and ripple_mv. The other tones
       have run on the model (make vddh-sweep) and, at 0.5 to 1.5 MHz, in lock runs outside CI,
       one tone and two at once.
   * - R5
     - The core's top cell left clkout, qb to d and vdd open and labelled no port, and no
       check ran on the core whole.
     - high
     - Straps and labels drawn, core listed as a drawn cell.
     - core's DRC, LVS and extraction.
   * - R6
     - 0.5 mV vddh ripple at 1 to 1.5 MHz failed the 1 mV control-ripple limit at ff, 85 C.
     - medium
     - 0.4 mV allowed in all from 0.1 to 20 MHz, 0.5 mV when none lies above 0.5 and below
       3 MHz.
     - Port tables; 0.4 mV run on transistors, outside CI, only at 1.5 MHz alone and split
       with 3 MHz.

Changes after the review
------------------------

The first closed-loop runs (signoff sim of the lock bench on schematics) changed the loop
filter. A reader outside the work then checked the new ripple pole with the kit's corner values:
it sits at about 121, 146 and 179 MHz (ss, tt, ff), and the phase margin stays at 48.8 deg or
more over Kv of 250 to 450 MHz/V at Icp of 40 uA with the passives at their corners. No failing
case was found. R2 adds 80 to 94 mV to the pump output's swing during acquisition. The model
bench, which computes the margin from block simulations at every corner, is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In lock at tt, vctrl showed spikes of about +0.6 mV and -0.7 mV within 300 ps of each
       reference edge, from the turn-on transients of the source-switched legs landing on the
       2.4 pF C2. The control ripple read 1.56 mV against the 1 mV limit with a 0.5 mV vddh tone,
       and 0.67 mV with a clean vddh.
     - high
     - R2 (2 kohm rppd) and C3 (0.5 pF cap_cmim) at the pump output form a pole near 190 MHz, so
       the transients reach C2 averaged over about 1 ns. In-phase ripple in the pumppfd bench fell
       from 0.43 mV to 0.04 mV at tt. The pole costs under 1 deg of margin at 1.9 MHz.
     - pumppfd prints ripple_inphase_mv at every corner; the lock bench prints ripple_mv.

Review of the first closed loop
-------------------------------

A reader outside the work took the first closed loop (every row met at three corners on
schematics) through the crossings of the specification's ranges and found eight more cases.
Each is in the design now, except the two that belong to the lock detector and the model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The switched-off sink conducts backwards at low control voltage. With sd pulled to vdd, cp
       becomes the sink's source, and the iref line (0.41 V at ff, 85 C) turns it on below
       threshold: 407 nA into cp at 0.30 V at ff, 1.08 V, 85 C. The loop locks there near
       0.32 V, with -306 ps of static phase error and 3.7 mV of ripple.
     - high
     - Switched-gate cascodes between each current transistor and cp, gates at the rail while
       the pump is off, so no device touching cp conducts (see the design failures).
     - pump_leak row on the pumpdc bench at the four corners in CI and at the six crossings
       (doc/crossings.rst); the droop bench at the loop's own lock point and at 0.3 V; the lock
       bench at ff_1p08V_85C, a CI corner.
   * - L2
     - When ref stops, the pump sinks for good and parks vc1 at 0 V, with all of vddh across the
       hv gate, and rst_n cannot help since it also clears the detector.
     - high
     - The detector holds the pfd in reset while ref is absent and releases it on the first ref
       edge.
     - rtl/lockdetect.sv's ref_active output, routed to the pfd through a kit buffer in
       spice/pll.spice. The detector's Icarus testbench (make unit) checks it from reset, with
       ref lost and back, and on rst_n. The recorded lock run at ff_1p32V_85C with ref stopped
       from 4.0 to 6.0 us (doc/lock_variants.rst) reads the lowest vc1 at 0.416 V, no time
       above 3.3 V across the hv gate, and the flag back 0.83 us after ref returns.
   * - L3
     - A vddh ramp at 0.2 V/us needs 12 ns of fb lead, outside the detector's window, so lock
       falls; with the pump held off C1 couples a ramp onto vc1 one for one.
     - medium
     - The port table limits the ramp to 0.05 V/us, and only before vdd or while the loop runs.
     - The port table is changed. The recorded lock run at ff_1p32V_85C with vddh ramping
       down at 0.05 V/us for 3 us after lock (doc/lock_variants.rst) keeps the flag high, but
       with 37 mV of control ripple and 306 ps of period deviation while the ramp lasts. The
       model runs of the ramp are not run yet (signoff/pending, vddh-ramp).
   * - L4
     - The vco bench stopped with "timestep too small" at ff, 1.08 V, 85 C, at the rst_n
       release, and drove cp from an ideal source.
     - medium
     - The control comes through a kit resistor, and the ring is kicked at 4 ns, after the
       release, through the first node's load inverter.
     - vco bench at ff_1p08V_85C, a CI corner, and at the six crossings.
   * - L5
     - The pump-and-PFD bench held vctrl at 0.6 V and drove fb from an ideal pulse, and read up to
       68 ps away from the lock bench's static phase error.
     - high
     - pumppfd finds the loop's own lock point on the core, drives fb from a toggle dff, loads
       ref and fb with the detector's buffers and wires as in the loop, and reads spe_ps as the
       input offset at which the net charge is zero. The mismatch row runs on it.
     - The comparison below, from the CI run named there.
   * - L6
     - Up and down currents differed by 10% at ss and 11% at the crossing ss MOS with bcs
       passives, and by up to 19% over 0.3 to 0.8 V.
     - medium
     - Cascoded reference diodes, one shared reference for up and down.
     - pump_match row on the pumpdc bench at the four corners, and at the six crossings.
   * - L7
     - period_dev_ps came from one 10-cycle window, so it depended on where the 3 MHz vddh tone
       fell (13.0 ps worst against 11.6 ps reported at tt).
     - medium
     - period_dev_ps and ripple_mv are the worst over every 10-cycle window from 1 us after the
       flag to the end of the run.
     - tests/test_lockmeasure.py (known ripple and period steps, a factor of 2, unequal
       windows in both orders, disturbances before the span, a missing or garbled vctrl).
   * - L8
     - At the crossing sf the tail mismatch read 1.06 fC against the 1 fC row, and the start
       from 0 V puts more than 3.3 V on the hv gate for 842 ns at ff.
     - medium
     - The pump's up and down turn-off paths are matched in delay and gate charge. The start
       overstress follows from the specification's start condition and goes in the datasheet.
       Parts of blocks that benches need are leaf cells (vcobias, vcostage, vcoload) that both
       the vco and the benches instantiate.
     - pump_tail_match row at the four corners and at the six crossings; the startup bench
       prints hv_over_3p3_ns at every corner. The datasheet is not built yet.

In the CI run on a clean clone of commit e1fec76 (2026-12-23), pumppfd's spe_ps and the lock
bench's spe_ps, both on the extracted core at the loop's own lock point, agree within 4.5 ps at
every corner, against the 10 ps that L5 asks for.

.. list-table::
   :header-rows: 1

   * - Corner
     - pumppfd spe_ps
     - lock spe_ps
     - Difference (ps)
   * - tt_1p20V_27C
     - 17.9
     - 15.6
     - 2.3
   * - ss_1p08V_m40C
     - 23.8
     - 28.3
     - -4.5
   * - ff_1p32V_85C
     - -9.6
     - -7.3
     - -2.3
   * - ff_1p08V_85C
     - -20.0
     - -17.3
     - -2.6

Pump current rows
-----------------

The rows pump_current_low and pump_current_high hold the pump's up and down currents from 0.3
to 0.8 V between 25 and 50 uA on the pumpdc bench at every corner. That is the range over which
the linear loop, with R1, R2, C1, C2 and C3 at their nominal values, the divide by 8 and the
T/2 sampling delay, keeps at least 47.5 deg of phase margin for a vco gain of 396 to 509 MHz/V:
50.0 to 51.5 deg at 25 uA, 51.3 to 51.7 deg at 35 uA and 47.5 to 50.6 deg at 50 uA, from a
closed-form evaluation of the open loop. At 70 uA and 509 MHz/V it falls to 40 deg. The pumpdc
bench reads 37.3 to 38.1 uA at tt. The planted fault tests/faults/pump_mirror_ratio.patch widens
the mirror that feeds the pump's shared reference, which raises both currents to 68 to 71 uA at
tt, and the row pump_current_high catches it.

Filter leakage row
------------------

The row filter_leak holds the loop filter's own leakage under 0.5 mV/us, the droop row's bound,
over the whole control range from 0.3 to 0.8 V at every corner. The filterleak bench ties the
filter's three nodes to one source, reads the DC current into them and the capacitance at
10 kHz (63 to 65 pF), and prints their ratio. For the hv array the kit's models give no gate
current, so the bench reads about 2e-16 A, at the solver's resolution (signoff sim at the four corners on the working tree of commit 2d85204, and the clean-clone CI run of commit 584b79f). The droop bench still measures the whole held
circuit at the loop's own lock point. The planted fault tests/faults/thin_oxide_capacitor.patch
draws C1 from sg13_lv_pmos, which puts the 3.0 to 3.6 V rail across a thin gate oxide. On a copy
with the patch applied, signoff sim of the same bench read 25 uA at tt and 108 uA at ff, 1.32 V,
85 C, which is 163 and 708 mV/us.

Review of the finished design
-----------------------------

A reader outside the work took the design with every row met at the four CI corners and found
that it held only in the reading that signoff uses and without mismatch away from tt. The cases
below and the fixes that followed were run on plain ngspice copies of CI decks and then with
``signoff sim``. The two cases on the programmable divider and the fractional-N mode (M6 to M8)
belong to those modes and will come with them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Static phase error under mismatch was sampled at tt only. At ss_1p08V_m40C, 30 fixed
       seeds of pumppfd read 103.6 ps at 3 sigma (samples -45.9 to 62.1 ps), since the reset
       window of 849 to 918 ps multiplied the pump's up and down mismatch.
     - high
     - The pfd's reset delay is an always-on PMOS charging a cap_cmim, whose current moves less
       over the corners than the old rppd and cap_cmim delay behind slow gates (window 386 to
       686 ps against 440 to 918 ps), and every pfd gate is twice as wide. Larger sink mirror
       devices were tried and slowed the down side (doc/failures.rst).
     - Row static_phase_error_mismatch_corners (30 samples, 3 sigma) at ss_1p08V_m40C,
       ff_1p32V_85C and ff_1p08V_85C, beside the locked row at tt. signoff sim of pumppfd on
       the working tree of commit 4579f62 (2026-12-24) read -24.1 to 56.6 ps (tt), -42.2 to
       75.6 ps (ss), -42.8 to 18.6 ps (ff, 1.32 V) and -49.6 to 34.1 ps (ff, 1.08 V).
       pumppfd takes about 20 CPU seconds a sample, where it took 70.
   * - M2
     - signoff writes pre_layout=0 on every extracted MOS and Magic does not put the removed
       overlap and gate capacitance back, so the extracted ring reads about 29% fast. With
       pre_layout=1 the lock point at ss was 0.724 V (0.818 V at 3 sigma) and pumppfd about
       163 ps at 3 sigma.
     - high
     - The design holds in both readings (M9 below). The reading stays an open tool item.
     - Row vco_range_kit_reading on the vcokit bench (the vco sweep on a pre_layout=1 copy of
       the extracted netlist) at every corner; the 'tool:' item in signoff/pending. In that
       reading at ss, 30 samples of pumppfd read -21.5 to 93.2 ps at 3 sigma and a lock point
       of 0.676 to 0.737 V (signoff sim on a scratch configuration, design of commit ebd9303),
       recorded in doc/crossings.rst with a lock run. The block benches at the six crossings
       and lock runs at the extreme ones were run in both readings (doc/crossings.rst).
   * - M3
     - At ff, 1.08 V, 85 C the lock point was 0.326 V (0.279 V at 3 sigma), and CI ran that
       corner with vddh 3.0 V, while vddh 3.6 V there would put 3.276 V across the hv gate in
       lock.
     - medium
     - The corner ff_1p08V_85C runs with vddh 3.6 V, and the lock point moved up (M9).
     - Row hv_gate_lock on the lock bench at every corner (3.16 V at ff_1p08V_85C in a
       signoff sim of the lock bench on the design of commit 5380b3c). Row lock_point_mismatch
       on pumppfd's lock point, 30 samples, 3 sigma within 0.35 to 0.8 V at ss_1p08V_m40C and
       ff_1p08V_85C: 0.554 to 0.622 V and 0.409 to 0.483 V on the working tree of commit
       4579f62.
   * - M4
     - A vddh ramp while ref is absent runs with the pump held off by ref_active, and the port
       table allowed a ramp while the loop runs.
     - medium
     - The port table allows a vddh ramp only before vdd or while the lock flag is set, and the
       README and datasheet say why.
     - Port table of the README and the datasheet.
   * - M5
     - A filter on the capacitor rail would put its capacitor in series with C1 at loop
       frequencies: with the 20 to 24 pF of cap_cmim that fits over the array, the phase margin
       falls to about 20 deg.
     - high
     - The rail stays unfiltered inside the IP, and the port table keeps its limit on vddh
       ripple (R4).
     - Nothing to build. The lock bench applies 0.5 mV as a 3 MHz tone at every
       corner.
   * - M9
     - Centring alone could not fit the lock point into the window: over supply, process,
       temperature and both readings it spanned 0.326 to 0.724 V nominal and 0.279 to 0.818 V
       at 3 sigma, against 0.35 to 0.8 V.
     - medium
     - MIN is 1.5u/3.5u, in strong inversion near the bias where its Vgs hardly moves with
       temperature, with 21 squares of RS, so its own 1/gm sets most of Kv. The nominal lock
       point now spans 0.444 to 0.705 V over the four corners and both readings, and 0.407 to
       0.739 V at 3 sigma. Kv at lock is 477 to 512 MHz/V in the signed-off reading and 415 to
       460 in the kit's.
     - The rows of M3 and M2; the 30-sample decks in both readings and the margin in the kit's
       reading (at least 49.7 deg with the passives at their corners, benches/loopcalc.py) in
       doc/crossings.rst; the phase_margin row of the model bench at every corner. At the six
       crossings the nominal lock point spans 0.484 to 0.713 V over both readings, and the
       margin stays at 47.0 deg or more (doc/crossings.rst, design of commit 28da301).
