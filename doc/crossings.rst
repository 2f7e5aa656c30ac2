Crossings
=========

CI holds every row at four corners: tt (1.2 V, 27 C), ss at 1.08 V and -40 C with wcs passives,
ff at 1.32 V and 85 C with bcs passives, and ff at 1.08 V and 85 C with bcs passives, where the
loop locks lowest. The specification's ranges allow more combinations, so each block's shortest
bench was also run once at six crossings, outside CI, on the drawn core's extraction.

Every figure below comes from one run of ``signoff sim`` on a scratch configuration that holds
the project's library and benches with the crossings as its corners, at commit 5e0cfcf of the
design (the pump with matched turn-off and the 6.5 uA VCO offset), on 2026-12-23. The blocks
were run together (pumpdc, pumppfd, droop and vco), and the lock bench ran separately at the
crossings with the highest and the lowest vctrl_200_v. Mismatch was not simulated in these runs.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Crossing
     - leak_na
     - match_pct
     - tail_mismatch_fc
     - spe_ps
     - t_rst_ps
     - droop_mv (lock, 0.3 V)
     - vctrl_200_v
     - kv_mhz_per_v
     - f0_mhz
     - fmax_mhz
     - rise_ps
   * - ss, 1.32 V, -40 C, wcs, vddh 3.6
     - 0.0007
     - 1.35
     - +0.24
     - 30.4
     - 669
     - below 0.002, below 0.002
     - 0.557
     - 445
     - 104
     - 437
     - 84
   * - ss, 1.08 V, 85 C, wcs, vddh 3.0
     - 0.029
     - 3.16
     - -0.05
     - 5.5
     - 827
     - below 0.002, below 0.002
     - 0.443
     - 369
     - 126
     - 326
     - 136
   * - sf, 1.2 V, 27 C
     - 0.007
     - 1.61
     - +0.13
     - 1.3
     - 604
     - below 0.002, below 0.002
     - 0.463
     - 492
     - 110
     - 463
     - 81
   * - fs, 1.2 V, 27 C
     - 0.003
     - 1.91
     - +0.29
     - 27.3
     - 570
     - below 0.002, below 0.002
     - 0.406
     - 484
     - 116
     - 441
     - 97
   * - ff MOS, wcs passives, 1.32 V, 85 C, vddh 3.6
     - 0.081
     - 2.74
     - +0.02
     - -3.2
     - 580
     - below 0.002, below 0.002
     - 0.481
     - 420
     - 89
     - 467
     - 67
   * - ss MOS, bcs passives, 1.08 V, -40 C, vddh 3.0
     - 0.0004
     - 2.05
     - +0.25
     - 17.1
     - 696
     - below 0.002, below 0.002
     - 0.536
     - 452
     - 113
     - 331
     - 125

Every row that these benches carry holds at every crossing: leak at most 20 nA, match within
5%, tails within 1 fC, spe within 100 ps, vctrl_200_v within 0.3 to 0.8 V, and the first
divider dividing by exactly 2 with vctrl at vdd (div2_ratio 0.9998 to 1). The droop bench reads
its drift as the difference of two 50 ns averages of vctrl, and at every crossing that
difference was at the simulator's resolution (0.0004 to 0.0012 mV, reltol 1e-4), so the droop is
given as below 0.002 mV. The first vco run at ff MOS with wcs passives found no ninth clkout edge
at 0 V within its 120 ns run (the ring runs at 89 MHz there), so the coarse sweep's points now
run for 140 ns; the figures above come from the run after that change.

Lock
----

.. list-table::
   :header-rows: 1

   * - Crossing
     - lock_us
     - spe_ps
     - ripple_mv
     - period_dev_ps
     - power_uw
     - hv_vgs_v
     - cpu_s
   * - ss, 1.32 V, -40 C (highest vctrl_200_v, 0.557 V)
     - 2.71
     - 24.7
     - 0.759
     - 16.0
     - 449
     - 3.04
     - 904
   * - fs, 1.2 V, 27 C (lowest vctrl_200_v, 0.406 V)
     - 2.23
     - 24.3
     - 0.850
     - 12.9
     - 403
     - 2.90
     - 866

pumppfd's spe_ps agrees with the lock bench's within 6 ps at both crossings (30.4 against
24.7 ps, and 27.3 against 24.3 ps). power_uw includes the detector's 150 uW allowance.

Gate capacitance after extraction
---------------------------------

signoff writes pre_layout=0 on every extracted MOS, which takes the gate overlap and fringe
estimate out of the kit's model, and Magic's capacitance-only extraction does not put that
capacitance back, so the extracted ring runs about 30% faster than the same layout with the
estimate kept. To see that the lock range does not depend on which reading is right, the vco
bench was run once on the extracted vco, outbuf and dff with every pre_layout=0 changed to
pre_layout=1 (a scratch configuration naming those netlists, signoff sim at the four CI
corners, on 2026-12-23, at commit 091a27a, whose core and offset leg are the ones above). It
read vctrl_200_v of 0.571 V (tt), about 0.73 V
(ss, 1.08 V, -40 C, read from the sweep since the run was stopped before its fine steps), 0.586 V
(ff, 1.32 V, 85 C) and 0.459 V (ff, 1.08 V, 85 C). Both readings keep the lock point inside
0.3 to 0.8 V at every corner.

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

A scratch configuration outside the tree named copies of the extracted vco, outbuf and dff of
the vcokit run at tt with pre_layout=1 on every MOS (38, 11 and 28 settings), and the pfd,
chargepump and loop filter schematics, with the ss, 1.08 V, -40 C corner and its wcs passives
(signoff sim, 2026-12-24, design of commit 5380b3c).

pumppfd with 30 mismatch samples read spe_ps from -18.3 to 84.2 ps, a mean of 40.0 ps and a
sigma of 28.7 ps, so mean plus 3 sigma is 126.3 ps against the 100 ps limit. The pump's own
mismatch at ss sets this, as in the signed-off reading's case of the design review. The
reset window was 849 to 918 ps and the lock point of the bench's search 0.679 to 0.731 V (mean
0.708 V, sigma 12.5 mV). The bench's search runs its first guess at 0.35 V, where the ring
runs below 100 MHz in this reading, so its 70 ns runs held too few clkout edges and 25 of 30
samples of a first attempt gave no value. The copy of the search that made the figures above
ran for 90 ns and was otherwise unchanged.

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
     - 46.4
     - 0.897
     - 11.2
     - 25
     - 386.4
     - 2.30
     - 0.705
     - 830.5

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
