Crossings
=========

CI holds every row at four corners: tt (1.2 V, 27 C), ss at 1.08 V and -40 C with wcs passives,
ff at 1.32 V and 85 C with bcs passives, and ff at 1.08 V and 85 C with bcs passives and vddh at
3.6 V, where the loop locks lowest. The specification's ranges allow more combinations, so each
block's shortest bench also ran at six crossings, outside CI, on the drawn core's extraction and
in both parasitic readings: the signed-off one (pre_layout=0 on every extracted MOS, as signoff
writes it) and the kit's (the same extracted netlists with pre_layout=1 on every MOS).

The figures of the sections Blocks, Lock and Loop margin at the crossings come from ``signoff
sim`` on two scratch configurations outside the tree, on 2026-12-24, with the design of commit
28da301 (the VCO input in strong inversion and the
pfd's PMOS reset delay). One holds the project's library and benches with the crossings as its
corners. The other names copies of the extracted vco, vcobias, outbuf and dff of the first with
every pre_layout=0 changed to pre_layout=1 (38, 4, 11 and 28 settings), beside the pfd,
chargepump and loop filter schematics. The droop bench ran after the two changes of
doc/failures.rst that these runs called for (a 50 ps step cap and 100 ns search runs); the other
benches ran as committed at 28da301. Mismatch was not simulated in these runs, and the
startup, pnoise and model benches were not run at the crossings. The later sections name their
own runs.

Blocks
------

pumpdc reads the same in both readings to the last printed digit, since it holds cp at fixed
voltages and the pump is a schematic. pumppfd and pumptail find their own lock point, which
depends on the reading.

.. list-table:: Pump DC (pumpdc, both readings)
   :header-rows: 1

   * - Crossing
     - leak_na
     - match_pct
     - icp_min_ua
     - icp_max_ua
   * - ss, 1.32 V, -40 C, wcs, vddh 3.6
     - 0.0007
     - 1.35
     - 36.5
     - 37.2
   * - ss, 1.08 V, 85 C, wcs, vddh 3.0
     - 0.029
     - 3.16
     - 36.3
     - 37.5
   * - sf, 1.2 V, 27 C
     - 0.007
     - 1.61
     - 37.0
     - 37.8
   * - fs, 1.2 V, 27 C
     - 0.003
     - 1.91
     - 37.6
     - 38.3
   * - ff MOS, wcs passives, 1.32 V, 85 C, vddh 3.6
     - 0.081
     - 2.74
     - 39.0
     - 40.3
   * - ss MOS, bcs passives, 1.08 V, -40 C, vddh 3.0
     - 0.0004
     - 2.05
     - 35.5
     - 36.2

.. list-table:: Signed-off reading
   :header-rows: 1

   * - Crossing
     - vctrl_200_v
     - kv_mhz_per_v
     - f0_mhz
     - fmax_mhz
     - rise_ps
     - pumppfd vlock_v
     - spe_ps
     - t_rst_ps
     - tail_mismatch_fc
     - droop_mv (lock, 0.3 V)
   * - ss, 1.32 V, -40 C
     - 0.583
     - 578
     - 104.2
     - 582
     - 83
     - 0.583
     - 22.7
     - 435
     - +0.15
     - 0.0001, 0
   * - ss, 1.08 V, 85 C
     - 0.541
     - 371
     - 126.1
     - 346
     - 137
     - 0.541
     - 11.4
     - 754
     - -0.32
     - 0.0003, 0.0005
   * - sf, 1.2 V, 27 C
     - 0.538
     - 508
     - 109.8
     - 538
     - 82
     - 0.539
     - -2.4
     - 486
     - -0.01
     - 0, 0.0001
   * - fs, 1.2 V, 27 C
     - 0.484
     - 515
     - 115.9
     - 523
     - 97
     - 0.484
     - 31.0
     - 510
     - +0.08
     - 0.0003, 0
   * - ff MOS, wcs passives
     - 0.577
     - 462
     - 88.3
     - 571
     - 67
     - 0.577
     - -12.9
     - 397
     - +0.08
     - 0.0005, 0.0011
   * - ss MOS, bcs passives
     - 0.579
     - 509
     - 112.6
     - 387
     - 124
     - 0.579
     - 15.5
     - 663
     - +0.11
     - 0.0001, 0

.. list-table:: Kit's reading (vco figures from the vcokit bench)
   :header-rows: 1

   * - Crossing
     - vctrl_200_v
     - kv_mhz_per_v
     - f0_mhz
     - fmax_mhz
     - pumppfd vlock_v
     - spe_ps
     - t_rst_ps
     - tail_mismatch_fc
     - droop_mv (lock, 0.3 V)
   * - ss, 1.32 V, -40 C
     - 0.691
     - 490
     - 79.2
     - 433
     - 0.692
     - 29.0
     - 438
     - +0.23
     - 0.0001, 0
   * - ss, 1.08 V, 85 C
     - 0.711
     - 279
     - 95.5
     - 261
     - 0.711
     - 40.4
     - 753
     - -0.61
     - 0, 0.0005
   * - sf, 1.2 V, 27 C
     - 0.661
     - 469
     - 82.4
     - 391
     - 0.663
     - 6.6
     - 489
     - +0.03
     - 0.0001, 0.0001
   * - fs, 1.2 V, 27 C
     - 0.605
     - 468
     - 87.8
     - 385
     - 0.606
     - 39.8
     - 514
     - +0.16
     - 0.0005, 0
   * - ff MOS, wcs passives
     - 0.713
     - 421
     - 66.7
     - 403
     - 0.712
     - -0.8
     - 396
     - +0.14
     - 0.0019, 0.0011
   * - ss MOS, bcs passives
     - 0.691
     - 445
     - 86.1
     - 297
     - 0.691
     - 29.4
     - 664
     - -0.09
     - 0.0001, 0

Every row that these benches carry holds at every crossing in both readings: leak at most
20 nA, match within 5%, Icp within 25 to 50 uA, tails within 1 fC, spe within 100 ps and
vctrl_200_v within 0.3 to 0.8 V. The first divider divides by exactly 2 with vctrl at vdd in the
signed-off reading (div2_ratio 0.9999 to 1.0001). The nominal lock point spans 0.484 to 0.583 V
in the signed-off reading and 0.605 to 0.713 V in the kit's, so the crossings stay inside the
0.444 to 0.705 V that the CI corners span, but for two in the kit's reading: ss at 1.08 V and
85 C (0.711 V) and ff devices with wcs passives (0.713 V). With the 9 to 11 mV of sigma that 30
mismatch samples gave at the CI corners in that reading (below), the higher one stays under
0.75 V at 3 sigma.

The droop bench reads its drift as the difference of two 50 ns averages of vctrl, and every
figure above is at the simulator's resolution (reltol 1e-4). It finds its lock point by a
shorter search than pumppfd's, which is why its vlock_v (not shown) differs from pumppfd's by up
to 10 mV.

The weak point is ss at 1.08 V and 85 C in the kit's reading. There the ring reaches only
261 MHz at vctrl = vdd, Kv at the lock point falls to 279 MHz/V and the loop's crossover to
about 1.1 MHz, so the lock run below is the slowest of all (3.82 us against 4 us).

Lock
----

The lock bench ran from 0 V at the crossings with the highest and the lowest lock point of each
reading, at ss, 1.08 V, 85 C in the kit's reading for its low Kv, and at the CI corner ss,
1.08 V, -40 C in the kit's reading, which signoff does not run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reading
     - lock_us
     - spe_ps
     - ripple_mv
     - period_dev_ps
     - power_uw
     - hv_vgs_v
     - vctrl in lock (V)
     - cpu_s
   * - ss, 1.32 V, -40 C (highest, signed-off)
     - signed-off
     - 2.91
     - 15.6
     - 0.775
     - 18.5
     - 454.9
     - 3.02
     - 0.582
     - 928
   * - fs, 1.2 V, 27 C (lowest in both)
     - signed-off
     - 2.43
     - 28.7
     - 0.819
     - 14.0
     - 407.8
     - 2.82
     - 0.483
     - 882
   * - ff MOS, wcs passives (highest, kit's)
     - kit's
     - 3.03
     - 0.7
     - 0.724
     - 10.2
     - 537.2
     - 2.89
     - 0.710
     - 874
   * - fs, 1.2 V, 27 C
     - kit's
     - 2.75
     - 37.0
     - 0.739
     - 11.7
     - 435.5
     - 2.70
     - 0.604
     - 842
   * - ss, 1.08 V, 85 C
     - kit's
     - 3.82
     - 42.9
     - 0.785
     - 10.7
     - 386.9
     - 2.29
     - 0.710
     - 709
   * - ss, 1.08 V, -40 C (CI corner)
     - kit's
     - 3.14
     - 35.7
     - 0.790
     - 11.6
     - 389.8
     - 2.30
     - 0.705
     - 751

Every row that the lock bench carries holds in these runs. power_uw includes the detector's
150 uW allowance, and the power row is set at tt only, so the 537.2 uW at ff devices, 1.32 V,
85 C is judged against no limit.
pumppfd's spe_ps agrees with the lock bench's within 8 ps wherever both ran without mismatch.

Loop margin at the crossings
----------------------------

benches/loopcalc.py gives the margin from each crossing's Kv in each reading and the pump's
least and greatest Icp above, with R1 and R2 (rppd) together and C2 and C3 (cap_cmim) together
at 0.9, 1.0 and 1.1 of their value and C1 at 60 pF. The nominal margin takes the mean of the two
currents.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Signed-off: margin, crossover
     - Signed-off: worst over the passives
     - Kit's: margin, crossover
     - Kit's: worst over the passives
   * - ss, 1.32 V, -40 C
     - 49.9 deg, 2.05 MHz
     - 47.7 deg
     - 51.2 deg, 1.77 MHz
     - 49.9 deg
   * - ss, 1.08 V, 85 C
     - 51.7 deg, 1.38 MHz
     - 49.2 deg
     - 50.3 deg, 1.08 MHz
     - 47.0 deg
   * - sf, 1.2 V, 27 C
     - 50.9 deg, 1.85 MHz
     - 49.3 deg
     - 51.4 deg, 1.72 MHz
     - 49.9 deg
   * - fs, 1.2 V, 27 C
     - 50.7 deg, 1.90 MHz
     - 48.9 deg
     - 51.3 deg, 1.74 MHz
     - 49.9 deg
   * - ff MOS, wcs passives
     - 51.1 deg, 1.79 MHz
     - 49.7 deg
     - 51.6 deg, 1.65 MHz
     - 49.9 deg
   * - ss MOS, bcs passives
     - 51.1 deg, 1.78 MHz
     - 49.8 deg
     - 51.7 deg, 1.58 MHz
     - 49.8 deg

The margin stays at 47.0 deg or more at every crossing in both readings.

Lock point in both readings
---------------------------

The VCO input of commit 5380b3c (MIN at 1.5u/3.5u in strong inversion, 21 squares of RS, the
offset leg unchanged) was run in both parasitic readings on 2026-12-24: the signed-off one
(pre_layout=0, as signoff writes it) and the kit's (the same extracted netlists with
pre_layout=1 on every MOS). The bench figures come from ``signoff sim`` of the vco bench at
commit c0c56b9 and of the vcokit bench at commit 461c980, which differ from the design commit
only in benches. Both sweeps are the same, so the two readings differ only in the MOS models'
overlap and gate charge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reading
     - vctrl_200_v (V)
     - kv_mhz_per_v
     - f0_mhz
     - fmax_mhz
   * - tt, 1.2 V, 27 C
     - signed-off
     - 0.510
     - 512
     - 113.0
     - 532
   * - tt, 1.2 V, 27 C
     - kit's
     - 0.632
     - 460
     - 85.1
     - 390
   * - ss, 1.08 V, -40 C
     - signed-off
     - 0.586
     - 497
     - 112.6
     - 375
   * - ss, 1.08 V, -40 C
     - kit's
     - 0.705
     - 415
     - 86.1
     - 287
   * - ff, 1.32 V, 85 C
     - signed-off
     - 0.567
     - 495
     - 88.3
     - 599
   * - ff, 1.32 V, 85 C
     - kit's
     - 0.697
     - 438
     - 66.7
     - 421
   * - ff, 1.08 V, 85 C, vddh 3.6
     - signed-off
     - 0.444
     - 477
     - 118.0
     - 494
   * - ff, 1.08 V, 85 C, vddh 3.6
     - kit's
     - 0.579
     - 433
     - 88.6
     - 354

The lock point now lies between 0.444 and 0.705 V over the four corners and both readings, a
span of 0.26 V (0.40 V with the old input, 0.322 to 0.724 V). The first divider divides by
exactly 2 at fmax in the signed-off reading at every corner (div2_ratio 0.9998 to 1.0001), and
the core takes 222.7 uW at tt (core_power_uw, 222.0 uW with the old input).

Mismatch of the lock point
~~~~~~~~~~~~~~~~~~~~~~~~~~

Thirty mismatch samples (fixed seeds 1 to 30, the kit's mismatch libraries of MOS, rppd and
cap_cmim) were run at each corner and reading in plain ngspice decks on the extracted vco and
outbuf of the vcokit run at tt, with the offset leg's devices (MD1, MR1, R1, C3, MO1, MR4) from
the chargepump schematic on an ideal 10 uA iref, vctrl from an ideal source and 200 fF on
clkout. Each sample's lock point is interpolated between two runs 40 mV apart around the
nominal one. The nominal points of these decks agree with the benches within 2 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reading
     - Mean (V)
     - Sigma (mV)
     - Mean - 3 sigma (V)
     - Mean + 3 sigma (V)
   * - tt, 1.2 V, 27 C
     - signed-off
     - 0.511
     - 12.2
     - 0.474
     - 0.547
   * - tt, 1.2 V, 27 C
     - kit's
     - 0.633
     - 10.3
     - 0.602
     - 0.664
   * - ss, 1.08 V, -40 C
     - signed-off
     - 0.588
     - 11.9
     - 0.552
     - 0.624
   * - ss, 1.08 V, -40 C
     - kit's
     - 0.706
     - 10.9
     - 0.673
     - 0.739
   * - ff, 1.32 V, 85 C
     - signed-off
     - 0.566
     - 10.2
     - 0.535
     - 0.597
   * - ff, 1.32 V, 85 C
     - kit's
     - 0.696
     - 9.2
     - 0.669
     - 0.724
   * - ff, 1.08 V, 85 C, vddh 3.6
     - signed-off
     - 0.444
     - 12.6
     - 0.407
     - 0.482
   * - ff, 1.08 V, 85 C, vddh 3.6
     - kit's
     - 0.579
     - 10.3
     - 0.549
     - 0.610

At 3 sigma the lock point stays between 0.407 and 0.739 V, 57 mV above the 0.35 V floor and
61 mV below 0.8 V. At ff, 1.08 V, 85 C with vddh at 3.6 V the hv gate then carries at most
3.19 V in lock.

Loop margin in the kit's reading
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/loopcalc.py gives the margin from each corner's Kv of the vcokit run above and the
pump's least and greatest Icp of the clean-clone CI run of commit 584b79f, with R1 and R2
(rppd) and C2 and C3 (cap_cmim) each at 0.9, 1.0 and 1.1 of their value and C1 at 60 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kv (MHz/V)
     - Margin, nominal passives (deg)
     - Crossover (MHz)
     - Worst margin over the passives (deg)
   * - tt, 1.2 V, 27 C
     - 460
     - 51.4
     - 1.70
     - 49.9
   * - ss, 1.08 V, -40 C
     - 415
     - 51.8
     - 1.50
     - 49.7
   * - ff, 1.32 V, 85 C
     - 438
     - 51.5
     - 1.68
     - 49.9
   * - ff, 1.08 V, 85 C, vddh 3.6
     - 433
     - 51.6
     - 1.63
     - 49.9

In the signed-off reading the same calculation reads 49.1 to 49.9 deg at worst (Kv 477 to
512 MHz/V). The model bench at commit 9457fa4 (signoff sim, with each corner's own passives)
read phase_margin_deg of 50.8 at tt, 49.8 at ss, 1.08 V, -40 C, 51.9 at ff, 1.32 V, 85 C and
52.0 at ff, 1.08 V, 85 C, and lock_err_pct of 1.54, 2.70, 1.56 and 1.73.

At the same commit the pump benches without mismatch (signoff sim) read pumppfd's spe_ps of
1.4 to 29.6 ps at the four corners, at lock points of 0.442 to 0.586 V found by its own search,
pumptail's tail_mismatch_fc of -0.093 to 0.263 fC, and droop_mv of at most 0.0003 mV.

Pump, pfd and lock at ss in the kit's reading
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's-reading configuration of the crossings above, with the ss, 1.08 V, -40 C corner and
its wcs passives in place of the crossings (signoff sim, 2026-12-24, design of commit 28da301),
ran pumppfd with 30 mismatch samples (the seeds that signoff draws by default) and one lock run.

pumppfd read spe_ps from 5.0 to 92.9 ps, a mean of 35.9 ps and a sigma of 19.1 ps, so the
3 sigma range is -21.5 to 93.2 ps against the 100 ps limit. The reset window was 648 to 686 ps
and the lock point of the bench's search 0.682 to 0.727 V (mean 0.707 V, sigma 10.3 mV, so
0.676 to 0.737 V at 3 sigma). The same figures came from a run at commit ebd9303, whose pump,
pfd and benches are the same.

One lock run from 0 V at the same corner and reading printed:

.. list-table::
   :header-rows: 1

   * - lock_us
     - spe_ps
     - ripple_mv
     - period_dev_ps
     - slips
     - power_uw
     - hv_vgs_v
     - vctrl in lock (V)
     - cpu_s
   * - 3.14
     - 35.7
     - 0.790
     - 11.6
     - 25
     - 389.8
     - 2.30
     - 0.705
     - 751

Before the pfd's PMOS reset delay (design of commit 5380b3c, reset window 849 to 918 ps), the
same 30 samples had read 126.3 ps at mean plus 3 sigma, and the lock run 46.4 ps of static
phase error. That first attempt also showed the search's first run too short for this reading
(doc/failures.rst).

The start-up bench in the signed-off reading read first_fb_ns of 280 at ss, 1.08 V, -40 C and
187 at ff, 1.08 V, 85 C with vddh 3.6 V, where the hv gate carries the whole 3.6 V for the
first 1225 ns (hv_over_3p3_ns), until vc1 rises.

The lock bench in the signed-off reading, with the 1 Tohm shunts of commit 9457fa4 and the
design of commit 5380b3c (signoff sim, 2026-12-24, no mismatch), read:

.. list-table::
   :header-rows: 1

   * - Corner
     - lock_us
     - spe_ps
     - ripple_mv
     - period_dev_ps
     - power_uw
     - hv_vgs_v
     - vctrl in lock (V)
   * - tt, 1.2 V, 27 C
     - 2.59
     - 22.4
     - 0.770
     - 14.2
     - 403.4
     - 2.79
     - 0.509
   * - ss, 1.08 V, -40 C
     - 2.94
     - 28.8
     - 0.836
     - 14.3
     - 361.9
     - 2.41
     - 0.586
   * - ff, 1.32 V, 85 C
     - 2.55
     - 0.7
     - 0.866
     - 11.4
     - 478.7
     - 3.04
     - 0.565
   * - ff, 1.08 V, 85 C, vddh 3.6
     - 2.31
     - 2.1
     - 0.876
     - 11.8
     - 365.8
     - 3.16
     - 0.443
