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

The secant search for the 200 MHz point in the phase-noise deck never took its convergence
branch, kept stepping after it had converged, and stopped on a division by zero once two runs
gave the same frequency. Its test on the frequency error never came out true inside ngspice's
control loop, for a reason that was not pinned down. The search now takes five secant steps, skips a step whose frequency change is
under 1 kHz, and reads Kv over 20 mV around the last point.

Lock run far over its CPU budget
--------------------------------

The first 6.5 us lock run at tt took 33 minutes of CPU (cpu_s 2005) against 15. The d_cosim bridges make
ngspice cut trtol from 7 to 1 for the whole circuit, which doubled the time points, and gear
integration cost another quarter. With xtrtol set to 7 and trapezoidal integration at reltol
1e-4, a 500 ns stretch of the start-up ran in 30 s instead of 65 s, with vctrl within 0.1 mV and
clkout edges within 14 ps of the slower run. The whole lock run then took 12 to 13 minutes at
each corner (cpu_s 730 to 790), with the same lock time at tt to 0.1 ns.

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
