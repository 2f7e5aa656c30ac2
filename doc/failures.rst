Design failures
===============

Each failure met while building nostarve, with its cause and fix. The figures come from
single-bench runs (signoff sim, or plain ngspice on a copy of a run folder) made while building,
on schematics.

Ring frequency read 7% high
---------------------------

A five-stage test ring read 158 MHz with ngspice's default integration (trapezoidal, reltol
1e-3), against 148 MHz with a 10 ps step cap. The trapezoidal rule at that tolerance takes steps
too long across the fast edges, and gear integration at reltol 1e-3 still read the lock-point ring
1.2% low. Every bench now runs at reltol 1e-4. Gear at that tolerance read 147.9 MHz at a third of
the step-capped run's time, and trapezoidal integration at 1e-4 read the lock-point ring within
0.01% of gear.

Detector counted one early fb edge as two misses
------------------------------------------------

An fb edge more than one clkout cycle early tripped both the two-fb-edges rule and the window
judgement of the following ref edge, so one displaced edge cost two misses and cleared lock,
while a late edge cost one. A pending flag set by the counted fb miss now skips the judgement that
follows it, and the edge counts once.

Noise analysis did not run
--------------------------

The phase-noise deck failed with "no data saved for Noise analysis" and a convergence message.
Its .save line, meant to keep the transient runs small, also hid the noise vectors, and ngspice
reported the empty save as a failed analysis. The deck now keeps every node. Its transients are
short, so the cost is small.

Phase-noise search divided by zero
----------------------------------

The secant search for the 200 MHz point in the phase-noise deck never took its convergence branch,
kept stepping after it had converged, and stopped on a division by zero once two runs gave the same
frequency. Its test on the frequency error never came out true inside ngspice's control loop, for a
reason that was not pinned down. The search now takes five secant steps, skips a step whose
frequency change is under 1 kHz, and reads Kv over 20 mV around the last point.

Lock run far over its CPU budget
--------------------------------

The first 6.5 us lock run at tt took 33 minutes of CPU (cpu_s 2005) against 15. The d_cosim bridges
make ngspice cut trtol from 7 to 1 for the whole circuit, which doubled the time points, and gear
integration cost another quarter. With xtrtol set to 7 and trapezoidal integration at reltol 1e-4, a
500 ns stretch of the start-up ran in 30 s instead of 65 s, with vctrl within 0.1 mV and clkout
edges within 14 ps of the slower run. The whole lock run then took 12 to 13 minutes at each corner
(cpu_s 730 to 790), with the same lock time at tt to 0.1 ns.

Control ripple over its limit
-----------------------------

The first closed loop locked at tt in 1.9 us, but its control ripple read 1.56 mV against 1 mV.
The turn-on transients of the source-switched legs put spikes of about +0.6 mV and -0.7 mV on
the 2.4 pF C2 within 300 ps of each reference edge, and the 0.5 mV vddh tone made the loop add
correction pulses on top. R2 and C3 now form a pole near 190 MHz at the pump output. The
in-phase ripple of the pumppfd bench fell from 0.43 mV to 0.04 mV, and the lock bench read
0.72 mV at tt with the tone and 0.07 mV without it.

Cycle slips counted in lock
---------------------------

The lock bench reported 16 cycle slips, the last at 4.85 us, long after the flag rose at 1.91 us.
The count looked for a reference interval with no fb edge, and in lock fb wanders across ref by a
few ps, so an interval could hold zero or two edges. Slips are now counted from the fb lead taken
at the middle of each reference cycle, and the same run reads 8 slips, the last at 1.05 us.

Output edges slow at ss
-----------------------

The outbuf's 10 to 90% rise read 164 ps at ss against the 150 ps wanted. Its last two stages were
widened by 1.4 times, and the rise now reads 122 ps at ss.

Held-off pump leaked into the filter at low control voltage
-----------------------------------------------------------

With dn low, the far-rail pull put sd at vdd, so cp became the sink's source and the iref gate
line (0.41 V at ff, 85 C) turned it on below threshold. A DC sweep of the held-off pump at
ff, 1.08 V, 85 C read 407 nA into cp at 0.30 V and 282 nA out of it at 0.80 V through the
source leg. A sink four and eight times wider still leaked 28 and 16 nA, and pulling the off
source node to cp itself stopped the leak but dumped the whole channel charge into cp (tails
of 16.7 and 9.5 fC). Switched-gate cascodes now sit between each current transistor and cp,
with their gates at the rail while the pump is off, so no device touching cp can conduct. The
sink was also mismatched to the source by 10 to 19% over 0.3 to 0.8 V, because its 1 um fingers
worked at the knee; the reference diodes are now cascoded and up and down share one reference.
The pumpdc bench covers both.

Far-rail pull behind a switched cascode made a dead zone
--------------------------------------------------------

With the cascodes in place, the far-rail pull dragged the isolated node between current
transistor and cascode up to 0.6 V during the off time. At turn-on the current transistor had to
bring it back first, which took about 300 ps, longer than the reset pulse, so the pump gave
nothing in lock. The off source node is now held at its on voltage (nb, pb), since the cascode
already keeps its charge out of cp.

Large pump cascodes switched slowly
-----------------------------------

PMOS cascodes of 16 to 24 um at L 0.3 to 0.5 um switched slowly, kicked the vcp line by 37 mV
and left tails of 5 to 10 fC, with 3.7 fC of mismatch at ss, -40 C. Shorter cascodes (8u/0.3u
and 10u/0.2u) behind a small inverter facing the pfd replaced them. Driving the cascode gates
straight from up_n and dn had put about 23 um of gate on the pfd outputs, and at ss with bcs
passives the dn pulse then reached only 0.83 V.

vco bench stopped at the low-supply hot crossing
------------------------------------------------

At ff, 1.08 V, 85 C the vco bench stopped with "timestep too small" at the rst_n release. It
drove cp from an ideal source and kicked the ring with an initial condition at 0 s, before the
divider left reset. The control now comes through a kit resistor, and the ring is kicked at
4 ns, after the release, through the Miller capacitance of the first node's load inverter, so
the kick device loads no ring node. A kick transistor on n1 itself had slowed the ring by
0.4% (signoff sim of the vco bench at tt on schematics).

Droop bench stalled with its hold resistor open
-----------------------------------------------

The droop bench finds the lock point with cp held through a resistor and then opens it. Opened
to 1e15 ohm, the run stopped at 370 ns with "timestep too small" on the vddh source. 1e10 ohm
carries under a picoampere at the millivolt differences of the run and let it finish.

Extracted core ran 29% fast
---------------------------

The first vco bench on the extracted core read f0 173 MHz and vctrl_200_v 0.29 V at tt, against
134 MHz and 0.435 V on the schematic, and 0.16 V at ff, 1.08 V, 85 C. signoff writes
pre_layout=0 on every extracted MOS, which takes the gate overlap and fringe estimate out of the
kit's model, and Magic's capacitance-only extraction does not put that capacitance back (a three
inverter ring of the ring's switch size runs 36% faster with pre_layout=0, plain ngspice). The
same extracted netlist with pre_layout=1 read f0 129 MHz. The offset current fell from 10 to
6.5 uA (MO1 at 0.65 of its diode), so the ring starts near 57% of 200 MHz at tt on the
extracted core and the lock point sits between 0.32 and 0.57 V over the four corners there.
With the model's estimate left in, the same change gives lock points about 0.1 V higher, which
still lie inside 0.3 to 0.8 V.

Layout: rppd and well rules
---------------------------

The first vco drawing broke NW.e (an n-tap strip reached the cell edge, where the well ends),
M2.d (0.3 um via pads under the metal2 minimum area), Cnt.b and EXTB.c (taps and the guard
ring too close to the resistor). Magic writes no EXTBlock over an rppd, so the kit's LVS saw no
resistor; the script now adds it after Magic writes the GDS, and closes gaps under 0.31 um
between neighbouring segments (EXTB.b). Magic also dropped the rppd's pSD from every GDS
written after the first one that held it, so the script writes the top cell once and splits
it into one GDS per cell.

Layout: generator origin and small metal
----------------------------------------

The kit's generator centres a device on its bounding box, which moves when only one gate
contact is drawn, so gate strips first landed about 0.1 um off. Devices are now placed by the
middle of their diffusion or by their drain label. Gate contacts without vias are only
0.26 x 0.16 um of metal1, and partly overlapping connectors left notches (M1.b, M1.e) and
small pads (M1.d); connectors now cover their pads. In the first dff the ck and ckb tracks ran
0.21 um apart with 2.9 fF between them, and the divider stopped at 900 MHz at ss; 0.41 um apart
they couple 1.8 fF and it divides to 1.0 GHz.

Layout: the core was checked only cell by cell
----------------------------------------------

The core's top cell, as layout/core.tcl drew it, placed the vco, the outbuf and the turned dff
and drew one metal3 strap, from the ring's output to the buffer's input. clkout did not reach the dff's clock, qb did not
reach d, the three cells' vdd stayed three nets and no port was labelled, so a core made from
that GDS would not divide. No check saw it, because the drawn-core configuration listed the vco
and the library cells one by one, each matched its own schematic, and every bench joined the
separately extracted cells in spice/core.spice with estimated loads of 3 fF on clkout and 1 fF
on div2b. With core listed as a drawn cell, signoff's LVS refused the two wire loads in
spice/core.spice and its extraction found no label for vctrl, ioff or rst_n in the top cell
(signoff run of the drawn-core configuration with --only drc,lvs,pex on the tree of commit
98e841a plus the listing).

The top cell now draws clkout on metal3 from the buffer's output down the dff's clock line, qb
to d on metal3, vdd on a metal4 strap and vss on a metal2 strap, and labels the seven ports.
The first drawing of the straps broke M2.d and M3.d (lone 0.3 um via pads between stacked cuts,
under 0.144 um2) and V1.b (two via1 0.3 um apart on the dff's vss rail). The pads between cuts
are now 0.3 x 0.6 um and the vias 0.45 um apart. core is a drawn cell in both configurations, so
every bench simulates the core as one extracted netlist, and the model and vcokit benches, which
write their own decks, take the core from signoff's netlist and name its inner nodes as the flat
extraction does (x1/n as x1_n). Drawn, clkout carries 8.9 fF of wiring and div2b 3.0 fF inside
the core, against 11.4 and 3.9 fF from the cells' own wiring plus the estimates (the extracted
capacitors on each net summed, in the extractions of the clean-clone CI run of commit 92ad86d).

Pump tails unequal after the cascode change
-------------------------------------------

With the switched cascodes, pumppfd read the up tail 1.2 to 2.2 fC above the down tail at every
corner and crossing, against the 1 fC row. Three things added up: the node that drives the up
cascode's gate carried 22.5 um of gate against 16.5 um on the down side, behind the same small
pull-down, so the up cascode turned off 10 to 15 ps later, in the middle of the turn-off spike;
the up cascode's gate swings further (vcp to vdd) and was wider; and each cascode, as it turned
on, pulled its source node by its own channel charge, which the current source then needed 300 to
400 ps to restore. The pull-down was widened to its load, the up cascode narrowed from 10 to
7 um, and two small cap_cmim from the cascode sources to the gate drive now supply the channel
charge. The tails match within 0.3 fC at the four corners and six crossings. A first try with
larger capacitors made the up side turn on so fast that it no longer offset the pfd's late dn,
and spe moved to -141 ps at ss, 1.08 V, 85 C.

Reset window too short for the new pump
---------------------------------------

The cascoded pump needs 300 to 600 ps to reach full current, longer than the pfd's 200 to 400 ps
reset window, so much of each pulse's charge arrived after the pfd's off edge. The reset delay
capacitor went from 3 x 3 um to 7 x 7 um, and t_rst now reads 440 to 890 ps over corners and
crossings.

Lock point search stopped in one mismatch sample
------------------------------------------------

In a 30-sample mismatch run of pumppfd at tt, one sample stopped with "timestep too small" on
the vddh source during the lock point search, while the pump sat idle. The search's transients
now run with an 80 ps step cap, in pumppfd and in droop, and the sample then finishes.

pumppfd read the down current during its turn-on
------------------------------------------------

pumppfd reads Icp from one cycle with fb 3 ns late and one with fb 3 ns early. At ss the down
side still turned on inside its averaging window and read 23 uA against 36 uA at DC, which skews
the conversion of net charge into spe_ps. fb is now 4 ns late and early, and each window starts
at least 1.5 ns after its side turns on.

Another mismatch sample stopped in the CI run
---------------------------------------------

The first clean-clone CI run (commit 9f384f1) lost sample 23 of static_phase_error_mismatch at
tt to "timestep too small" in the lock point search, with the step cap in place. The idle pump's
output is a node of a few fF between devices that are all off, and the solver lost it. Rerun
alone, the sample stopped the same way; with a 1 Tohm shunt from every node to ground
(.option rshunt=1e12) it finished, as it did with a 50 pF or with no hold capacitor. The shunt
carries under 1 pA at 0.8 V, under 0.05 aC in a reference cycle, and stays in pumppfd.

droop made CI too slow
----------------------

droop ran the ring for the whole 1.25 us of each droop window so that the input stage loaded
vctrl as in lock, and at four corners it took 1300 CPU seconds, a quarter of the CI run's budget.
The ring is now kicked only during the lock point search; in the droop windows it rests
balanced, and vctrl sees the input stage's DC load without the ring's kickback. The planted
thin-oxide capacitor still fails the droop row.

Core vco bench lost its divider measure at ff, 1.32 V, 85 C
-----------------------------------------------------------

In the same CI run the core configuration's vco bench found no fifth rising edge of div2 in the
120 ns after its settling time at one point of the sweep at ff, 1.32 V, 85 C, and the row
core_vco_range had no value there. The divider's frequency now comes from its first and third
rising edges; with it, vctrl_200_v read 0.471 V at that corner.

The first model locked 17 % early
---------------------------------

The first run of the model bench at tt read 1.905 us for the model against 2.310 us for the
transistors. The transistor pump gives no current for about 400 ns after power-up, while its
bias lines charge their large capacitors, and the vco's offset leg takes about 100 ns to settle;
the model had both at full value from time 0. The model bench now simulates the pump's power-up
and feeds the model three start-up tables, which scale the pump currents and the offset share of
the vco frequency. At tt the model then reads 2.305 us against 2.310 us.

The model's vco sweep stopped at two corners
--------------------------------------------

In the first run of the model bench at all four corners, the sweep failed at ss, 1.08 V, -40 C
("not monotonic near 0.048 V") and at ff, 1.32 V, 85 C ("1 clkout edges at vctrl 0.05 V").
Below the input stage's threshold only the offset leg runs the ring, so the curve is flat there
and readings from two edges scatter around it, and at ff the ring runs at 89 MHz at 0 V, too
slow for two edges in the 20 ns reading window. Each step now lasts 40 ns with a 30 ns reading
window, and the check allows the curve to fall by 0.5 % where it is flat.

The lock detector takes more than its allowance
-----------------------------------------------

The lock bench adds 150 uW to power_uw for the lock detector, which d_cosim simulates without
drawing current. The detector's ORFS flow reports 448.5 uW at 200 MHz with in-lock activity on
the typical library. About 139 uW of it is OpenSTA adding the flip-flops' default CLK power
group on top of their conditional groups, but the rest is still about twice the allowance: 22
flip-flops and their clock tree at 200 MHz cost 6 to 10 uW each. This is not mended yet; it
needs fewer registers at clkout or a slower clock for the counters, and stands in
signoff/pending with its figure.

In-lock figures during a vddh ramp
----------------------------------

The recorded lock run at ff with vddh ramping at the allowed 0.05 V/us keeps the lock flag, but
reads 37 mV of control ripple and 306 ps of period deviation while the ramp lasts. The 3 uA that
the ramp drives through C1 needs an up pulse of about 3 ns every reference cycle. The ramp limit
keeps lock, not the in-lock figures, and the README and the datasheet now say so.

CI over its 30 minutes
----------------------

The clean-clone CI runs of commits f85d49f and 286a8df took 33.8 and 38.7 minutes on 8 cores.
The spec phase kept all 8 cores busy for about 1,860 s, so its length is its CPU time. Four
parts cost more than their figures need. The 30 mismatch samples of pumppfd each ran the two
tail runs of pump_tail_match, a row that holds only at the corners (about 37 of each sample's
100 s). The lock bench ran to 6.5 us, 2.5 us past the lock time's limit. The pnoise search took
eight transient runs where three reach the lock point. The thin-oxide fault reran the droop
bench at four corners, 373 s of wall time for a transient at the lock point.

The tail runs moved to their own bench, pumptail, which shares the circuit and the lock point
search with pumppfd (benches/pumploop.inc) and runs at the corners only. The lock bench now
ends at 5.5 us, so a loop that locks at the limit still gets a microsecond to settle and more
than one window of 10 reference cycles. pnoise takes its last secant step without a run. The
thin-oxide fault is now caught by a DC bench of the loop filter alone (filterleak, row
filter_leak), which reads the filter's own leakage over the whole control range as drift in
mV/us, the droop row's unit, in seconds.

The lock flag could be set at 1% off frequency
----------------------------------------------

The detector counted a reference cycle as good when fb came within one clkout cycle of ref on
either side, a window up to 15 ns wide. With the reference 1% off frequency and the loop open,
the phase drifts 0.4 ns per cycle, so a phase that enters the window stays in it for up to 37
cycles, more than the 16 that set the flag. lockdetect_bench passed its two 1% cases only
because their 3 us spans began at a phase that left the window within 13 cycles: run over
12 us from eight start phases, the same detector set the flag in every case. The cases now run
for 4.4 us, longer than the 4 us beat, and with the old detector the bench reads failures = 2.
Narrowing the window alone dropped the flag during a vddh ramp at the allowed 0.05 V/us on the
model (make vddh-sweep), since the ramp needs about 3 ns of fb lead. The detector now samples
ref and fb on the falling clkout edge, sets the flag after 16 cycles with both edges in the same
clkout period, and keeps the wide window for lock loss. On the model the flag stays low for the
whole 12 us at all eight start phases, and holds through the 0.05 V/us ramps with the tt and the
ff parameters. The bench's lock from 0 V moves from 2266 to 2386 ns.

The lock detector's power, second attempt
-----------------------------------------

A design that clocked everything but five registers from a 25 MHz tick, made once per reference
cycle inside the detector, was tried on a copy of the tree. Its best routed variant reported
162.2 uW but failed setup by 1.08 ns at the 1.9 ns clock, since the paths into the tick have
half a cycle. The variant that kept every case of the unit testbench crashed OpenROAD's clock
tree synthesis (signal 11) because the tick register feeds its own input, and the two 1% cases
of lockdetect_bench failed on it. Each register on clkout reads 13 to 17 uW in the vectorless
report with its share of the clock tree, so even five of them and the tick domain land near
150 uW. The attempt was not taken into the design. The detector of the fix above reads 434.7 uW.

The filter leakage row could not run in CI
------------------------------------------

The first clean-clone CI run with the filterleak bench (commit f88cc9e) ended in SIGNOFF FAIL.
signoff refused the row filter_leak because its deck never uses {vdd}, which every corner sets,
and with the row unjudged the thin-oxide fault could catch nothing. `signoff sim` of the bench
had run without complaint, since it does not make that check. The loop filter has no core
supply, so the row now says so in its reason, and the next run (commit 584b79f) passed.

The vddh sequencing runs stopped early
--------------------------------------

The first runs of lock_vddhup and lock_vddhdown at ff_1p32V_85C used ngspice's default reltol
and stopped with "timestep too small" at 1.65 us and 0.67 us, during acquisition. They now use
reltol = 1e-4 as the lock bench does, and ran to their end.

pumppfd spent most of its time on a ring that should have rested
----------------------------------------------------------------

pumppfd took 55.7 CPU seconds a sample at ss, 1.08 V, -40 C (plain ngspice on a copy of the
run folder, 2026-12-24), too slow for 30 samples at four corners. The pump run held vctrl on a
ring that was meant to rest at its balanced point, but the ring started by itself within a few
ns and set a 35 ps mean time step over the whole 172 ns (4902 points). A kit NMOS on vbn now
holds the NMOS starve devices off in the pump runs, so the ring parks with every node high,
and the pump run takes 936 points. With the ring held or running, spe read -23.75 and -23.77
ps at ff, 1.08 V, 85 C at reltol 1e-5. The three search runs were also shortened, and the same
sample took 15.6 CPU seconds.

A current reading fell between two time steps
---------------------------------------------

With a 1 ns step cap in the pump run, one mismatch sample at ss stopped pumppfd's Icp reading
with "out of interval": the up current was flat, and the steps at 92.5 and 93.5 ns left a single
point inside the 92 to 93.5 ns window. The ref source now has corner points at the edges of
both current windows, so each gets its own time steps.

The lock point search misread the ring at ff
--------------------------------------------

The first short search read the period between the third and fourth clkout rise after the kick,
which settled within 0.05% at ss. At ff, 1.32 V, 85 C the kick gave an extra clkout edge and
the bias lines (ioff and vbn) took until about 20 ns to reach their running values, so that
period read 2% short, and the search moved away from 200 MHz (205.7, 216.5 and 226.3 MHz at
0.500, 0.487 and 0.507 V). The search now reads the first period that starts after 21 ns, within
0.1% of the settled ring at the four corners, and its first run only places the second. The
lock points lie within 1.7 mV of a search iterated to convergence at reltol 1e-4 with an 80 ps
step cap.

Longer sink mirror devices slowed the down side
-----------------------------------------------

Over 12 seeds at ss, 1.08 V, -40 C, the sink's diode MD3 and mirror MCD (3u/1u and 4 x 3u/1u)
carried 15 and 11 ps of the static phase error's 27 ps sigma, the largest two shares. Doubling both
L and W moved the mean of 15 samples from +24 to -259 ps, and doubling L alone moved the nominal spe
from +23 to -174 ps (-134 ps with four times the vgn line capacitor). With L 1.3 um it moved by -59
ps at ss and -72 to -76 ps at ff, and Idn fell by about 2%. The source-switched sink forms its
channel at every turn-on, and its transit time grows with L squared, so a longer MCD lags the up
side. The sink stays at 1 um; the spread was cut by the reset window and the pfd instead.

An RC reset delay stayed as corner-dependent as gates
-----------------------------------------------------

The pfd's window of 885 ps at ss against 504 ps at ff, 1.08 V, 85 C is a ratio of 1.76, while
the pump's up side needs 618 and 418 ps to come within 5% of its current, a ratio of 1.48. A
longer rppd with a smaller cap_cmim and a twice wider driver still gave 1.67 to 1.71, because
the xd inverter's threshold and the driver move with the corner as much as the gates do. A
PMOS charging xn in saturation gave 1.13 to 1.41, flatter for longer L. With its gate on x, a
10u/2u charger loaded the NAND4, and between a switch and xn a 2 um long one dumped its channel
charge into xn at each turn-on, pulling it to -0.46 V, so the window stayed above 1 ns. The
charger is now 4u/0.9u with its gate at vss, behind a 2u switch.

Control ripple at ff, 1.08 V, 85 C rose by 0.02 mV
--------------------------------------------------

With the new reset delay and the doubled pfd, the lock bench at ff_1p08V_85C with vddh 3.6 V read
0.907 mV of control ripple, against 0.888 mV for the previous pfd and pump at the same corner and
vddh (signoff sim of the lock bench on commit adc96f3 and on 0de4022, 2026-12-24). The vctrl
waveform averaged over the reference cycles in lock is the same for both within 0.03 mV, so the
difference lies in the windows where the 3 MHz vddh tone and the pulses add. Setting the pump's
first up inverter back from 2.35u to 2.1u or to 2.25u moved the lock bench's spe to -15.3 and
-20.5 ps but read 0.907 and 0.925 mV, so the inverter does not set it. The ripple stays under
the 1 mV row; its cause is not pinned down.

Lock point too wide for the window in both readings
---------------------------------------------------

With MIN at 3u/1u and 75 squares of RS, the lock point of the extracted core ran from 0.322 V
(ff, 1.08 V, 85 C, pre_layout=0) to 0.721 V (ss, 1.08 V, -40 C, pre_layout=1), a span of
0.40 V against the 0.45 V between 0.35 and 0.8 V, before any mismatch. These and the figures
of the next three sections come from plain ngspice decks on the extracted vco and outbuf of
commit 39c95ba, run on 2026-12-24: the ring current needed for 200 MHz was found with the bias
input replaced by a current sink at each corner and reading (11.4 to 19.8 uA), and each bias
candidate was then swept at DC against that table. The same method read the old lock points
within 5 mV of the transient search. The Vgs of MIN moved 0.17 V between ss at -40 C and ff at
85 C, and the kit's reading needs about 34% more ring current than the signed-off one.

Fixed capacitance on the ring nodes
-----------------------------------

About 5 fF of cap_cmim on each ring node cut the kit's reading from 34 to 26% more ring
current, but the needed current rose by 40 to 80% and the cap_cmim corners (wcs at ss, bcs at
ff) moved the ss and ff ends apart. The span between the ss end in the kit's reading and the
ff, 1.08 V end in the signed-off one grew from 0.21 to 0.24 V at equal Kv, so the capacitors
were not drawn.

Offset currents that follow the input's Vgs
-------------------------------------------

Three bias loops subtracted a copy of the input, a replica NMOS with its own degeneration, from
the offset so that the Vth of the two cancels. With the replica gate on an rppd-referenced
voltage (a copy of the offset current into rppd) the span fell only to 0.33 V, since that
voltage moves with the rppd corner (wcs at ss, bcs at ff) and pushes the two ends apart. With
the gate on the PMOS diode node the span reached 0.26 to 0.29 V, but the loop then has a second
stable state: with vctrl at 0 V and the diode node near vdd, the replica's copy holds that
node up and the ring gets no current, so a power-up could stop the ring. A degenerated PMOS
from vdd with its gate on vss, the simplest current that falls at ss and rises at ff, added
the supply's slope (the ring needs 34% more current at 1.32 V than at 1.08 V at ff) and left the
span at 0.32 V or more. None was taken into the design.

The input in strong inversion
-----------------------------

A narrow, long MIN runs near the bias where its Vgs hardly moves with temperature, and with a
small RS the input's own 1/gm sets most of Kv, which then varies less over corners. MIN at
1.5u/3.5u with 21 squares of RS and the offset leg unchanged gives, on the same decks, lock
points of 0.442 to 0.703 V over the four corners and both readings (a span of 0.26 V) and Kv
of about 420 to 520 MHz/V, where the old input gave 0.40 V and 290 to 510 MHz/V. f0 at tt stays
at 113 MHz. Only the input and its resistor changed, so the drawing of the bias kept its rows.

The kit's reading stopped at the reset release at ss
----------------------------------------------------

The first run of the vcokit bench at ss, 1.08 V, -40 C (signoff sim on 2026-12-24) lost the
points at 0.3 and 0.8 V of its coarse sweep and then hung in the first fine step. Each of those
transients had stopped with "timestep too small" on the supply at 2.1 ns, the end of the rst_n
edge, with the extracted core at pre_layout=1. The earlier record of this reading at ss was cut
short the same way. The bench now adds 1 Tohm from every node to ground (.option rshunt=1e12,
as the pump benches do), and the same point then ran to 235.8 MHz at 0.8 V; a 1 ns rst_n edge
ran it too, to the same frequency.

The vco sweep's first point was too short for the kit's reading at ff
---------------------------------------------------------------------

At ff, 1.32 V, 85 C in the kit's reading the ring runs at about 67 MHz with vctrl at 0 V, so
the first point of the sweep (140 ns) held fewer than nine clkout edges after its 20 ns of
settling, its measure failed and every later point's run length followed from it (vcokit,
signoff sim on 2026-12-24, which then failed as it should). The first point now runs for
200 ns, enough for a ring near 50 MHz.

Lock bench stopped at tt with the new input
-------------------------------------------

With MIN at 1.5u/3.5u the lock bench at tt, 1.2 V, 27 C (signoff sim on 2026-12-24, signed-off
reading) stopped at 1.74 us, during acquisition, with "timestep too small" and no cause named.
A copy of the same deck with .option rshunt=1e12 ran past that point to 1.9 us in 242 s. The
lock bench now carries the same 1 Tohm shunts as the pump benches, which load each node with
under 2 pA.

pumppfd's first search run too short for the kit's reading
----------------------------------------------------------

Run in the kit's reading at ss, 1.08 V, -40 C (a scratch configuration with pre_layout=1 on the
extracted vco, outbuf and dff, 30 samples, 2026-12-24), one sample of pumppfd gave no value:
the ring runs near 117 MHz at the search's first point of 0.5 V there, and the first run, which
ended at 28 ns, held only one clkout rise after its 12 ns settling time. The first run now ends
at 45 ns, long enough for a ring down to about 60 MHz, and all 30 samples then gave a value.

The droop bench hung at a crossing
----------------------------------

When the six crossings were run again on the design of commit 28da301 (signoff sim on
2026-12-24, signed-off reading), the droop bench at ff devices with wcs passives, 1.32 V, 85 C
had not finished after its 10 minutes. In a plain ngspice copy of the run folder, its first
lock point run, at 0.35 V, stopped moving at 30 ns, the falling ref edge, and wrote the same time
point again and again. With 1 Tohm shunts the same run stopped after 3.5 s with "timestep too
small" on the vddh source. The search runs now cap the step at 50 ps instead of 80 ps. The whole
copy then ran in 172 s and read a lock point of 0.575 V and a droop of 0.0005 mV, and signoff
sim of the changed bench at that crossing read the same.

The droop bench's search runs were too short for the kit's reading
------------------------------------------------------------------

In the kit's reading at three of the crossings (ss at 1.32 V and -40 C, ff devices with wcs
passives, ss devices with bcs passives) the 70 ns run at the search's first point of 0.35 V held
fewer than five clkout rises after its 20 ns of settling, so the ring ran below about 95 MHz
there, and the bench gave no value (signoff sim on a scratch configuration, 2026-12-24). The
search runs now last 100 ns, enough for a ring down to about 63 MHz, and the bench then gave a
value at all six crossings in both readings.

Phase noise from the VCO bias chain
-----------------------------------

The phase-noise estimate misses its stretch goal of -95 dBc/Hz, and its bias term (L3) is the
largest of the three at tt. The term was split by device with a copy of the pnoise run folder
that adds a noise run with one summary point at the lock point. At tt, 1.2 V, 27 C the bias
chain's share of stage A's current noise at 1 MHz divides as follows.

.. list-table::
   :header-rows: 1

   * - Source
     - Share of the bias noise
   * - Pump's offset leg: R1 (gate filter), MO1, MD1, MR1 and MR4
     - 43% (R1 20%, MO1 14%, MD1 7%)
   * - MPD
     - 34%
   * - MPM
     - 10%
   * - MND
     - 8%
   * - MIN
     - 3%
   * - RS
     - 1%

The signal reaches ioff through MIN's degenerated transconductance of about 30 uS (gm 36 uS at
4.9 uA, RS 5.6 kohm), while MPD's gm is 84 uS and MO1's 61 uS, so the noise currents of the
diode and of the offset leg at ioff dominate. R1 and C3 put the offset leg's gate pole near 3 MHz
and do not filter at 1 MHz. With Kv held, the transconductance is fixed, and only a larger ratio
of MPD to the stage's MPS lowers those two parts against the signal. The areas of MIN and RS can
gain at most the 4% that they make.

Three resized chains were tried. Each is the extracted vco netlist of the pnoise and vco run
folders, edited as text, with devices repeated for a ratio and MIN's width and RS's length
changed. They ran in plain ngspice on copies of the folders of signoff sim pnoise (four CI corners)
and vco (tt and ss, 1.08 V, -40 C) on the tree of commit 283ed03, and the unchanged copies read
the same figures as those runs. Nothing was drawn. The power is that of MPD and MPM at the lock
point from the pnoise run at tt.

.. list-table::
   :header-rows: 1

   * - Chain
     - pn at tt (dBc/Hz)
     - pn at ss, 1.08 V, -40 C (dBc/Hz)
     - Lock point, tt and ss (V)
     - Kv, tt and ss (MHz/V)
     - MPD and MPM at tt (uW)
   * - Present design
     - -86.95
     - -83.19
     - 0.508, 0.586
     - 516, 490
     - 28.5
   * - 1: MPM 8u/1u and MND 4u/1u (NMOS side 2:1)
     - -87.27
     - -83.25
     - 0.508, 0.586
     - 516, 491
     - 42.8
   * - 2: MPD 8u/1u (PMOS side 2:1), MIN 12u/3.5u, RS 36 squares
     - -89.19
     - -83.61
     - 0.521, 0.619
     - 542, 424
     - 42.7
   * - 3: chains 1 and 2 together
     - -89.73
     - -83.69
     - 0.522, 0.619
     - 542, 424
     - 57.0

Chain 1 leaves the lock point as it is and gains 0.3 dB, since the mirror makes less than a fifth
of the bias noise. Chains 2 and 3 take MIN to 16.8 uA at tt, and the offset current of 6.9 uA then
sets a smaller part of the lock point. Over the corners Kv then moves by -14% at ss, 1.08 V, -40 C
and by +23% at ff, 1.08 V, 85 C (587 against 476 MHz/V, lock point 0.439 V; at ff, 1.32 V, 85 C
501 against 490 MHz/V and 0.553 V). No MIN and RS pair on the grid of DC sweeps (MIN 3u to 30u
wide and 1.5u to 7u long, RS 6 to 60 squares) kept Kv within 10% at both of those corners.
benches/loopcalc.py with estimated nominal passives (R1 5.1 kohm, R2 2.3 kohm, C1 60 pF, C2
2.4 pF, C3 0.49 pF, Icp 37.5 uA) loses 2.0 deg of margin from 476 to 590 MHz/V. Chain 3 at ff,
1.08 V, 85 C reads -89.35 dBc/Hz against -86.44. The vco bench copy at tt agrees (chain 3: 0.523
V, 551.5 MHz/V, core power 251.9 against 222.7 uW, so 29.2 uW more), and f0 at 0 V control falls
from 113 to 54 MHz.

None was taken into the design, because the gain at ss, 1.08 V, -40 C is 0.5 dB at best. The
stage's own terms set that corner. From the same runs, L1 and L2 alone read -93.65 dBc/Hz at tt
(L1 -94.71) and -84.05 at ss, 1.08 V, -40 C (L1 -85.23, with 1.61 uA in the stage at its switching
point against 7.57 uA at tt). Removing the bias noise entirely would gain 0.86 dB at ss, and
-95 dBc/Hz at tt needs a quieter ring stage, since its white term alone is above it.

The lock detector's power, third attempt
----------------------------------------

The detector now runs only its six samplers and synchronisers on clkout, and the other 14 registers
(edge history, reference age, ref_active, ref_absent, double_pending and the lock state) behind one
sg13g2_lgcp_1 that opens on the cycles with a ref or fb edge in flight, three of every eight in
lock. The final design adds three samplers on clkout and a 3-bit count behind the gate for a stopped
fb (below), so nine registers run on clkout and 17 behind the gate. Two steps of the way failed. The
gated detector is compared with a copy that has every register on clkout in make unit
(tests/lockdetect_gate_tb.sv, 200,000 random reference cycles with fb aligned or divided from
clkout, jitter, stops, clkout from 1.9 to 5.9 ns and resets): on the final RTL lock set 146 times
and lock and ref_active matched at every falling clkout edge, and a copy with the stopped-fb test
taken out of the gate's enable differed at 276,552 edges (runs of 2026-12-25, before the commit that
added the test).

The first version counted the reference timeout in clkout cycles, from a toggle flip-flop and a
4-bit age behind a second gate. With the flow's default clock tree it read 269.3 uW in lock, of
which the tree took 118.6 uW (15 sg13g2_buf_4), and with a tree of sg13g2_buf_1 197.8 uW. The age
alone took about 53 uW: 12.9 uW for the toggle, 10.5 uW for its gate, 18.6 uW for the four age
registers and 7.2 uW for their tree. The timeout now counts fb edges, which already open the gate,
and fires on the fourth one with no ref edge, 25 to 32 clkout cycles after the last ref edge. Three
edges can come 17 cycles after a ref edge, which at 1.9 ns is under one reference period, and a unit
case with clkout at 1.9 ns and fb at clkout / 8 sees ref_active fall 19 times with that count. With
fb edges as its only time base the timeout could not fire while fb was stopped too, and that design
(139.7 uW, below) failed the unit case with ref and fb both stopped, since lock stayed high. fb
holds a level for four clkout cycles, so five equal samples in the synchroniser, three more
registers on clkout, now mean that fb has stopped. They open the gate, and a 3-bit count of those
cycles stands in for an fb edge every eight. Lock then falls 366 ns after the last edge with both
stopped, against 131 ns with the 12-cycle timeout, and the case's window moved from 125 to 140 ns to
345 to 375 ns for the longer timeout. A first form of the stopped-fb test took the newest sample
from the falling-edge register into the gate's enable, which left that path half a clkout cycle, and
the flow failed setup by 0.175 ns at the slow corner (179.4 uW). The test now takes its five samples
from the synchroniser's rising-edge registers, a full cycle ahead of the gate's latch, and closes
with 0.139 ns (lockdetect_flow in the clean-clone CI run of commit a508e31).

The longer timeout holds the pump's dn pulse for longer when ref stops. On the model at tt the dn
current pulls vctrl to 0.184 V and slows fb, so ref_active falls 243 ns after the last ref rise, and
lockdetect_bench's check now waits 250 ns after the last ref fall instead of 200. In the transistor
run of the reference loss at ff, 1.32 V, 85 C (lock_refloss on a scratch configuration, with an
interim RTL whose commit did not land) the lowest vc1 is 0.432 V, the hv gate never carries more
than 3.3 V, vctrl stays within 0.291 and 0.565 V, and the flag is set again 1.35 us after ref
returns. The recorded run with the 12-cycle timeout read 0.416 V, 0 ns, 0.269 to 0.442 V and 0.83
us.

With the default clock tree the final design read 200.3 uW, 90.8 uW of it in the tree (11
sg13g2_buf_4). Built from sg13g2_buf_1 alone, without insertion delay or dummy loads, the tree takes
28.5 uW and the detector without the stopped-fb count 139.7 uW (lockdetect_flow on an interim commit
that did not land). With the count the detector reads 176.2 uW, 36.4 uW of it in the tree
(lockdetect_flow in the clean-clone CI run of commit a508e31), so the goal of 150 uW is still missed
after this third attempt. The analog blocks and the detector take 434.6 uW at tt together (258.4 uW
from the lock bench), within the specification's 500 uW. The flow now takes the activity from an
Icarus run of its routed netlist in lock on the kit's cell models with its typical delays, and
counts each flip-flop's CLK power once. The vectorless figure of the same netlist is 453.5 uW.

The same routed netlist in ngspice at tt, 1.2 V, 27 C (logic/spice_check.sh: the kit's cell
netlists from sg13g2_stdcell.spice, each net's wire capacitance from the flow's SPEF, the
stimulus of the activity run, vdd current averaged from 0.7 to 1.7 us with the flag set) draws
121.3 uW, so the flow's 139.7 uW reads 15% high. This check ran on the netlist without the
stopped-fb count and was not repeated on the final one. The kit's cell netlists carry none of the
wiring inside the cells, which the liberty's power tables include.

Model bench lost its detector in a folder with capitals
-------------------------------------------------------

The model bench's transistor acquisition named the compiled detector by its absolute path in the
d_cosim model's sim_args, and ngspice lowercases that string. In clean clones under folders named
with capitals (the clean-clone CI runs of commit 3c58ac1) vvp could not open the lowercased path,
so the acquisition ran with no detector: at three corners it ended with no lock flag ("the
transistor run did not lock before its end"), and at one it stopped at its first time step with
ngspice waiting in the Icarus shim and the vvp thread in run_vvp, until the process was ended.
The phase_margin and model_agreement rows then gave no value, while every other row held. The lock
and startup decks were not touched, since signoff copies the detector beside each run. Copies of
the acquisition deck cut to 10 ns printed "Unable to open input file" in all of 144 runs, and
stopped the same way in 34 of them. The bench now copies the detector into its run folder and
names it there, and any "Unable to open" in an ngspice log fails the bench.
