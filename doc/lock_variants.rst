Lock-bench variants
===================

Two variants of the lock bench cover cases that are too long for every CI run. Both use the lock
bench's circuit (benches/lockloop.inc) with the extracted core and the lock detector in the loop,
and start from 0 V control. They were run once with ``signoff sim`` on a scratch configuration
that lists them as benches, at ff_1p32V_85C (vddh 3.6 V), on the working tree that became commit
609c196 (the lock bench files and the detector's RTL as committed there). benches/lockmeasure.py reads both raw files.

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
