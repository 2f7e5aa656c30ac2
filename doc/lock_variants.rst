Lock-bench variants
===================

Five variants of the lock bench cover cases that are too long for every CI run. Each uses the lock
bench's circuit (benches/lockcore.inc) with the extracted core and the lock detector in the loop,
and starts from 0 V control. The first two were run once with ``signoff sim`` on a scratch configuration
that lists them as benches, at ff_1p32V_85C (vddh 3.6 V), on the working tree that became commit
609c196 (the lock bench files and the detector's RTL as committed there). benches/lockmeasure.py reads every raw file.

Reference lost and returning
----------------------------

benches/lock_refloss.sp stops ref from 4.0 to 6.0 us, two microseconds after lock, and runs
to 9.5 us. The lock detector's ref_active output holds the pfd in reset from 12 clkout cycles
after the last ref edge until the next one, so the pump stops and the filter holds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Lowest vc1 from 4.0 to 9.5 us
     - 0.416 V
   * - Time above 3.3 V across the hv gate from 4.0 to 9.5 us
     - 0 ns
   * - vctrl during the loss, lowest and highest
     - 0.269 and 0.442 V
   * - Lock flag set again
     - 6.83 us, 0.83 us after ref returns
   * - Frequency within 0.5 % for good
     - 6.45 us
   * - In lock after relock (flag + 1 us to 9.5 us): spe, period deviation, ripple
     - -7.8 ps, 11.5 ps, 0.874 mV
   * - CPU
     - 1436 s

Without ref_active, the design review's reasoning from the pfd and detector netlists showed
the first fb edge after the loss setting dn for good, so that the pump parks vc1 at 0 V with all
of vddh across the hv gate. What is left is one dn pulse of up to 12 clkout cycles when ref
stops. It pulls vctrl down to 0.27 V through C2 and C3, and vctrl recovers towards vc1 through
R1. The lowest vc1 from 4.0 us on is 0.416 V, 28 mV under the lock point of 0.444 V that the
vco bench finds at this corner in the CI run of commit e1fec76.

The detector's reference timeout now fires on the fourth fb edge with no ref edge, 25 to 32 clkout
cycles, in place of 12 cycles. The same bench on a scratch configuration at ff_1p32V_85C, with an
interim RTL whose commit did not land (its timeout runs as the present one while fb runs), read a
lowest vc1 of 0.432 V, 0 ns above 3.3 V across the hv gate, vctrl within 0.291 and 0.565 V during
the loss, the flag set again 1.35 us after ref returns, and in lock after the relock a static phase
error of -7.06 ps, a period deviation of 12.35 ps and a ripple of 0.877 mV, in 1684 s of CPU. The
table above is the run with the 12-cycle timeout, and its dn pulse of up to 12 clkout cycles is now
one of up to 32.

vddh ramping after lock
-----------------------

benches/lock_vddhramp.sp ramps vddh down from 3.6 V at 0.05 V/us from 3.0 to 6.0 us, a
microsecond after lock, and runs to 7.5 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Lowest lock flag from 3.0 to 7.5 us
     - 1.32 V (held)
   * - vc1 drift over the ramp
     - -14.1 mV
   * - vctrl from 3.0 to 7.5 us, lowest and highest
     - 0.430 and 0.467 V
   * - Mean spe from flag + 1 us to 7.5 us
     - 2355 ps
   * - Worst period deviation and ripple over 10-cycle windows in that span
     - 306 ps and 37.4 mV
   * - Frequency within 0.5 % for good
     - 6.41 us, 0.41 us after the ramp ends
   * - CPU
     - 1138 s

The lock flag holds, as the vddh ramp limit of 0.05 V/us intends. The in-lock figures do not:
the ramp drives 60 pF x 0.05 V/us = 3 uA through C1, which the loop cancels with an up pulse of
about 3 ns every reference cycle, and that pulse of 120 fC steps vctrl by tens of millivolts
through C2. Period deviation and ripple therefore hold their limits only on a steady vddh; to
keep the ripple under 1 mV a ramp would have to stay below about 1 mV/us. The datasheet states
this beside the ramp limit.

vddh sequencing
---------------

Three more variants follow the sequencing that the port table allows: vddh before vdd, or while
the loop runs. They were run once with ``signoff sim`` at ff_1p32V_85C on a copy of commit
286a8df with the three decks and benches/lockcore.inc added, which change no circuit. Their
detector is the RTL of that commit, whose window for lock loss is the one of the present
detector; its acquisition window was wider.

benches/lock_vddhfirst.sp ramps vddh from 0 V to 3.6 V at 0.05 V/us with vdd, the bias, the
reset and the reference all at 0 V, and brings them up 1 us after vddh arrives.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Highest vc1 and vctrl while vdd is off
     - 0.290 V and 0.276 V
   * - Time above 3.3 V across the hv gate
     - 1673 ns, by at most 47 mV (vddh 3.6 V against the lowest vc1 of 0.253 V)
   * - vdd up (half way)
     - 73.01 us
   * - Lock
     - 74.55 us, 1.54 us after vdd
   * - In lock (flag + 1 us to 78 us): spe, period deviation, ripple
     - -6.7 ps, 12.0 ps, 0.157 mV
   * - CPU
     - 1976 s

While vdd is off, vc1 stays under 0.3 V, so the hv gate carries the whole rail, as it does at
every start (the startup bench). The overstress lasts until the loop lifts vc1 after vdd comes
up, and the loop then locks as from a cold start.

benches/lock_vddhup.sp keeps vddh at 0 V through acquisition and ramps it to 1.8 V at
0.05 V/us from 4 to 40 us. benches/lock_vddhdown.sp starts with vddh at 1.8 V and ramps it to
0 V over the same span. Between them they cross, in both directions, the range in which the hv
devices of C1 leave strong inversion (vddh within about 1 V of vc1). Above 1.8 V the case is
that of the ramp after lock.

.. list-table::
   :header-rows: 1

   * - Figure
     - vddh up from 0 V
     - vddh down to 0 V
   * - Lock flag set
     - 1.51 us
     - 2.07 us
   * - Lowest lock flag from 4 to 42 us
     - 1.32 V (held)
     - 1.32 V (held)
   * - vctrl from 4 to 42 us, lowest and highest
     - 0.418 and 0.454 V
     - 0.431 and 0.466 V
   * - vc1 from 4 to 42 us, lowest and highest
     - 0.442 and 0.457 V
     - 0.428 and 0.444 V
   * - Time above 3.3 V across the hv gate
     - 0 ns
     - 0 ns
   * - Mean spe from flag + 1 us to 42 us
     - -1973 ps
     - 2029 ps
   * - Worst period deviation and ripple over 10-cycle windows in that span
     - 292 ps and 36.7 mV
     - 288 ps and 35.7 mV
   * - Frequency within 0.5 % for good
     - 40.37 us, at the end of the ramp
     - 40.29 us, at the end of the ramp
   * - CPU
     - 10107 s
     - 10245 s

The loop also acquires with vddh at 0 V, where the gates of C1 sit above their n-well. Through
both ramps it keeps the lock flag with about 2 ns of fb lead or lag, inside
the detector's window for lock loss, while the in-lock figures read as during the ramp after
lock. The present detector sets the flag only with both edges in the same clkout period, so a
loop that lost lock during such a ramp would set it again only once the ramp ends.

Long reference loss
-------------------

While ref is absent the pump is held off, and the control node sees only the pump's held-off
leakage, which pushes it up, and the gate current of the VCO input MIN, which pulls it down.
Over seconds the control therefore drifts to the voltage where the two balance.
benches/drift.sp (``make drift``) sweeps the held-off pump, the vco bias and the loop filter
together at DC, finds that voltage and sums C dV / I from either end of the lock range. The
figures below come from ``make drift`` on the tree of commit 80a16be (circuits of commit
4579f62), 2026-12-24, and the crossings from the same bench on a scratch configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settles at (V)
     - Drift at 0.35 V (mV/ms)
     - Drift at 0.8 V (mV/ms)
     - Time from 0.35 V (s)
     - Time from 0.8 V (s)
   * - tt_1p20V_27C
     - 0.373
     - +0.013
     - -0.88
     - 2.1
     - 4.3
   * - ss_1p08V_m40C
     - 0.357
     - +0.0008
     - -0.17
     - 0
     - 29.0
   * - ff_1p32V_85C
     - 0.535
     - +1.13
     - -4.03
     - 0.39
     - 0.33
   * - ff_1p08V_85C
     - 0.485
     - +0.76
     - -5.53
     - 0.40
     - 0.40

At the crossings the control settles at 0.392 V (ss, 1.32 V, -40 C), 0.706 V (ss, 1.08 V,
85 C), 0.496 V (sf), 0.275 V (fs, 1.2 V, 27 C, reached in 3.3 s from 0.35 V), 0.521 V (ff MOS
with wcs passives, 1.32 V, 85 C) and 0.357 V (ss MOS with bcs passives). So after a long loss
the loop waits near its lock point, not at either rail, and relocks when ref returns.

benches/lock_relock.sp starts the lock bench's circuit from the settled control in place of
0 V. It was run once at ss_1p08V_m40C from 0.357 V, 0.23 V under the lock point there and the
farthest that any CI corner settles from its lock point (``signoff sim`` on a scratch
configuration listing the deck, --at vstart=0.357, 2026-12-24; the deck then also measured two
clkout edges, since dropped, which change no other figure).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Lock flag and frequency within 0.5 % for good
     - 1.98 us (2.94 us from 0 V at the same corner)
   * - Lowest vc1
     - 0.357 V
   * - In lock (flag + 1 us to 5.5 us): spe, period deviation, ripple
     - 19.0 ps, 13.8 ps, 0.831 mV
   * - CPU
     - 829 s

At fs, 1.2 V, 27 C the settled control of 0.275 V lies under the 0.35 V floor of the lock
range, so with vddh at 3.6 V a reference loss of more than about 3 s would leave 3.33 V across
the hv gate, over the 3.3 V that the kit's process specification allows. It stands in
signoff/pending.
