# nostarve

nostarve is a 200 MHz integer-N clock multiplier for IHP SG13G2. It multiplies a 25 MHz
reference by 8 for the control and retiming logic of an optical-link chip, and its main figure is
deterministic period jitter in lock. It is a charge-pump PLL with a five-stage current-starved ring
VCO on the 1.2 V core supply. The integrating capacitor of its loop filter is an array of
thick-oxide sg13_hv PMOS devices whose gates sit on the filter node while source, drain and n-well
go to the 3.3 V rail (vddh). The devices stay in strong inversion over the whole control range, so
the capacitance stays near Cox, and their gate leakage flows to the rail and not into the filter.
Every other block is plain sg13_lv logic and analog.

```
iref ─► bias mirrors (pump legs, VCO offset leg, each its own) ──┐
                                                                 ▼
ref ──► ┌─────┐ up_n ┌────────────┐  cp  ┌──────────── core ─────────────────────┐
        │ pfd │─────►│ chargepump │──┬──►│ vco ─► outbuf ─┬─► dff ÷2 ─────────────┼─► dff ÷2 ─► dff ÷2 ─┐
  ┌───► │     │─────►│            │  │   └────────────────┼───────────────────────┘                    │
  │     └─────┘  dn  └────────────┘  │ vctrl              └─► clkout (200 fF)                        │
  │                           ┌──────┴─────┐                                                         │
  │                           │ loopfilter │ R2 C3 ripple pole, rppd R1, hv PMOS C1 to vddh, C2      │
  │                           └────────────┘                                                         │
  └──────────────────────────────────────────── fb (25 MHz) ◄───────────────────────────────────────┘
lockdetect (SystemVerilog): ref, fb, clkout, rst_n ─► lock
```

## Results

The figures below come from one `make test` run through .ci/run on a clean clone of commit
92ad86d (2026-12-25, 25.9 min on 8 cores). The core (vco, outbuf and first dff with the wiring
between them) is simulated as one extracted netlist and the other two dffs from their own (Magic,
capacitance only), and the pfd, pump and loop filter from their schematics, so each row names the
netlists in its bench. Every lock run starts from 0 V control.

| Row | Limit | tt 1.2 V 27 C | ss 1.08 V -40 C | ff 1.32 V 85 C | ff 1.08 V 85 C | Netlist |
|---|---|---|---|---|---|---|
| Lock time (us) | at most 4 | 2.59 | 2.86 | 2.67 | 2.31 | extracted core |
| Static phase error (ps) | -100 to 100 | 15.3 | 18.4 | -6.6 | -4.8 | extracted core |
| Control ripple, pk-pk (mV) | at most 1 | 0.830 | 0.833 | 0.892 | 0.891 | extracted core |
| Period deviation, 10 ref cycles (ps) | at most 30 | 14.8 | 11.9 | 10.9 | 13.8 | extracted core |
| Power in lock, with 150 uW for the detector (uW) | at most 500 | 407.8 | | | | extracted core |
| Power in lock, analog plus the detector's measured power (uW) | at most 500 | 434.0 | | | | extracted core, routed detector |
| vctrl at 200 MHz (V) | 0.3 to 0.8 | 0.510 | 0.586 | 0.567 | 0.444 | extracted core |
| vctrl at 200 MHz, kit's reading (V) | 0.3 to 0.8 | 0.631 | 0.704 | 0.697 | 0.579 | extracted core, pre_layout=1 |
| Lock point under mismatch, 3 sigma (V) | 0.35 to 0.8 | | 0.561 to 0.613 | | 0.418 to 0.475 | extracted core |
| hv gate in lock (V) | at most 3.3 | 2.79 | 2.41 | 3.04 | 3.16 | extracted core |
| Droop in 1 us, pump off (mV) | at most 0.5 | 0.0001 | 0.0001 | 0.0003 | 0.0003 | extracted core |
| First fb edge after power-up (ns) | at most 1000 | 181 | 280 | 177 | 191 | extracted core |
| Phase margin with the T/2 delay (deg) | at least 45 | 50.8 | 49.8 | 51.9 | 52.0 | model, from extracted-core block runs |
| Model lock time against transistors (%) | at most 20 | 1.55 | 0.02 | 3.02 | 1.73 | model and extracted core |
| Pump off, current into cp (nA) | at most 20 | 0.003 | 0.0004 | 0.097 | 0.073 | schematic pump, extracted vcobias |
| Iup against Idn, 0.3 to 0.8 V (%) | at most 5 | 1.76 | 1.99 | 2.43 | 3.92 | schematic pump, extracted vcobias |
| Loop filter's own drift, 0.3 to 0.8 V (mV/us) | at most 0.5 | 3.5e-9 | 3.7e-9 | 3.5e-9 | 3.5e-9 | schematic loop filter |
| Least and greatest Icp, 0.3 to 0.8 V (uA) | 25 to 50 | 37.3, 38.1 | 35.9, 36.6 | 38.6, 39.5 | 37.4, 38.9 | schematic pump, extracted vcobias |
| Tail charge, up less down (fC) | -1 to 1 | 0.018 | -0.034 | 0.216 | -0.133 | extracted core |
| Pump and pfd static phase error (ps) | -100 to 100 | 17.0 | 16.5 | -11.0 | -6.6 | extracted core |
| Pump and pfd static phase error under mismatch, 3 sigma (ps) | -100 to 100 | -24.8 to 57.4 | -43.8 to 76.6 | -43.2 to 19.1 | -50.3 to 34.9 | extracted core |
| Divider speed, div2 over half the vco | 0.99 to 1.01 | 1.0001 | 1.0000 | 1.0000 | 0.9999 | extracted core |
| Phase noise at 1 MHz, estimate (dBc/Hz) | at most -95 (stretch) | -86.9 | -83.2 | -88.0 | -86.4 | extracted core |

The mismatch rows take 30 fixed-seed samples of the pump, the pfd and the core at the loop's
own lock point, which pumppfd finds and prints. The corner ff_1p08V_85C runs with vddh at
3.6 V, the worst case for the hv gate. The vco's gain at the lock point is 478 to 521 MHz/V,
f0 at 0 V control 88 to 118 MHz and fmax at vdd 375 to 599 MHz. The model locks in 2.35 to
2.87 us, the same in Icarus and Verilator, against 2.31 to 2.86 us for the transistors, with a
loop crossover of 1.65 to 1.86 MHz. Each lock run takes 888 to 1010 CPU seconds and prints them
as cpu_s. The loop filter's drift is at the solver's resolution, since the kit's hv models carry
no gate current.

signoff reads the extracted MOS with pre_layout=0, which leaves out the kit's overlap and gate
charge, so the vcokit bench also reads the lock point with pre_layout=1 (the kit's reading).
The pump benches and lock runs in that reading, and the six crossings of the specification's
ranges in both readings, are recorded in doc/crossings.rst. Those runs predate the core's
extraction as a whole and were not repeated on it. The whole core carries 2.5 fF less on clkout
and 0.9 fF less on div2b than the earlier estimates, and at the four CI corners its lock point
moved by at most 1 mV in either reading (vco and vcokit benches, clean-clone CI runs of commits
a508e31 and 92ad86d). At the crossings the block benches
ran in both readings without mismatch, and the lock bench at five of the twelve crossing and
reading pairs. Every row that those runs carry holds, with a lock time of up to 3.82 us (ss
devices at 1.08 V and 85 C in the kit's reading, where Kv falls to 279 MHz/V) and a phase margin
of at least 47.0 deg from benches/loopcalc.py.

The lock detector's logic rows are met: its bench around the model finds no failure, its reset
test on the synthesised netlist no unknown output, and the ORFS flow at a 1.9 ns clock leaves
0.14 ns of setup slack, 0.07 ns of hold slack and no routing violation (lockdetect_flow in the
same CI run). Six registers sample and synchronise ref and fb on clkout, three more mark a
stopped fb, and the other seventeen sit behind one sg13g2_lgcp_1 that opens on the cycles with
an edge in flight. The flow takes the detector's power from OpenSTA on the routed netlist, with
the activity of an in-lock Icarus simulation of the same netlist annotated onto every pin and
each flip-flop's clock power counted once. It reads 176.2 uW at 200 MHz in lock, over the 150 uW
that the lock bench adds for it (signoff/pending), so the power row's 407.8 uW reads 26 uW low,
and a transistor run of an earlier netlist read the method 15% high (design failures, "The lock
detector's power, third attempt"). The whole IP takes 434.0 uW at tt (257.8 uW analog from the
lock bench plus 176.2 uW), which the goal power_in_lock_uw holds under the specification's 500
uW. The phase-noise rows are stretch goals and stay missed: the ring stage's own noise alone
reads -93.65 dBc/Hz at tt and -84.05 at ss, 1.08 V, -40 C (pnoise split by device on copies of
signoff sim run folders of commit 283ed03; design failures, "Phase noise from the VCO bias
chain").

## Set-up

The IHP SG13G2 kit must be under PDK_ROOT, with ngspice 45, xschem, Magic, KLayout's Python
module, Icarus Verilog, Verilator, Yosys, OpenROAD-flow-scripts (FLOW_HOME, with the ihp-sg13g2
platform), Debian's python3-numpy and python3-matplotlib, and the `signoff` command on the path.
Then:

```
export PDK_ROOT=/opt/pdk
make typical
make test
```

`make typical` is the main job. It locks the whole PLL at 1.2 V and 27 C in ngspice, with the
drawn core extracted, and prints its figures. `make test` netlists the schematics, draws the core,
runs the tests of the project's own measurement code, the lock detector's Icarus testbench and
its clock gate's check against a copy with every register on clkout, runs `signoff run` on both configurations (signoff/nostarve.toml for the PLL, and
signoff/nostarve_core.toml for the drawn core) and prints the open items of signoff/pending. CI
runs the same command through .ci/run, which also installs the Debian packages that the checks
use.

`signoff` is a tool that the project needs. It judges every row of the specification at each
corner, over fixed-seed mismatch, and on the drawn core after DRC, LVS and extraction. Its last
line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is listed in signoff/pending, with its reason.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | Core, 1.08 to 1.32 V |
| vddh | supply | Capacitor rail, 3.0 to 3.6 V, no DC load. It must ramp no faster than 0.05 V/us, and only before vdd or while the lock flag is set, and carry no more than 0.4 mV peak-to-peak of ripple in all between 0.1 and 20 MHz, or 0.5 mV when none of it lies above 0.5 and below 3 MHz |
| iref | input | Bias current, 10 uA sunk into the IP |
| ref | input | 25 MHz reference, CMOS levels |
| rst_n | input | Active-low reset of the pfd, the divider and the lock detector |
| clkout | output | 200 MHz, drives 200 fF |
| lock | output | Lock flag |
| fb | output | Divided clock at 25 MHz, for the lock detector and for test |

While rst_n is low the pfd is held in reset, so the pump is off and the control voltage holds.
The lock detector also holds the pfd in reset while ref is absent: its ref_active output falls
on the fourth fb edge after the last ref edge (25 to 32 clkout cycles, or the same count of
clkout cycles if fb has stopped too) and rises again on the next ref edge, and rst_n clears it,
so after reset the pfd waits for the first ref edge. A lost reference therefore leaves the
control voltage near its lock point, and the loop relocks by itself when ref returns (1.35 us at
ff in a recorded run with an interim RTL whose timeout acts as the present one while fb runs,
doc/lock_variants.rst); the system need not assert rst_n on lock loss. Over a long loss the
held-off control drifts to where the pump's held-off leakage and the VCO input's gate current
balance, at ff, 85 C by up to 1.1 mV/ms upward from 0.35 V and 5.5 mV/ms downward from 0.8 V.
It settles at 0.357 to 0.535 V at the four CI corners, within 0.4 s at ff and up to 29 s at ss
(make drift). From the farthest of these, 0.357 V at
ss, 0.23 V under the lock point, the loop relocked in 1.98 us once ref returned, against 2.94 us
from 0 V (doc/lock_variants.rst).

The lock flag is set after 16 reference cycles in a row whose ref and fb edges fall within the
same clkout period, with both inputs sampled on the falling clkout edge. Once set, it is cleared
only by two cycles in a row in which fb lands more than one clkout cycle from ref, or by a lost
ref or fb. The narrow window keeps a reference 1% off frequency from ever setting the flag, and
the wide one keeps the flag through a vddh ramp at the allowed 0.05 V/us, which needs about 3 ns
of fb lead (make vddh-sweep on the model, with the tt and the ff parameters).

With the pump held off, C1 couples a vddh ramp onto vc1 almost one for one, which is why vddh
may only move before vdd or while the lock flag is set. Note that the pump is held off whenever
rst_n is low and also whenever ref is absent, since ref_active then holds the pfd in reset, so a
running ring without a reference is no safe time for a ramp. At 0.05 V/us C1 carries 3 uA
against a held-off leakage well below a nanoampere, so a ramp from 3.0 to 3.6 V in that state
would lift vctrl by nearly 0.6 V (hand calculation). While the lock flag is set, a ramp at the
allowed 0.05 V/us keeps the flag high, but the correction pulse that it needs every reference
cycle puts 37 mV of ripple on vctrl and 306 ps of period deviation on clkout
(doc/lock_variants.rst); the in-lock figures hold on a steady vddh.

The vddh ripple limit comes from the loop filter itself. C1 is referred to vddh, so ripple on the
rail between the loop bandwidth and the pole of R1 and C2 (about 13 MHz) reaches the control node
almost one for one, and the loop answers it with correction pulses. The lock bench applies 0.5 mV
as a 3 MHz tone at every corner. 0.5 mV at 1 to 1.5 MHz, where the loop peaks near its crossover,
makes the control ripple fail its 1 mV limit at ff, 85 C at both supplies, which is why the limit
is lower when ripple lies above 0.5 and below 3 MHz. The loop answers each tone on its own, so the
control ripple of two tones is close to the sum of what each gives alone: ripple in both ranges at
once, each at its own range's figure (0.4 mV at 1.5 MHz with 0.5 mV at 3 MHz), makes the control
ripple fail its 1 mV limit at ff, 1.08 V, 85 C, which is why the limits bound the ripple in all.
0.4 mV at 1.5 MHz alone holds it at ff, 85 C at both supplies, and 0.2 mV at 1.5 MHz with 0.2 mV
at 3 MHz holds it at ff, 1.08 V, 85 C. These are whole-PLL lock runs on the extracted core,
outside CI, and no other case of 0.4 mV has run on transistors. The model sweep with the
parameters of ff, 1.32 V, 85 C (commit 92ad86d, make vddh-sweep) scaled to 0.4 mV reads at most
0.79 mV at any tone, and the lock bench read 0.1 mV above the model at 3 MHz in that run. The
model has not been swept with the parameters of ff, 1.08 V, 85 C.

## Design

The loop has Icp of 35.9 to 39.5 uA at DC over 0.3 to 0.8 V (mirrored from iref), R1 = 5 kohm
(rppd), C1 = 60 pF of hv gate, C2 = 2.4 pF of cap_cmim and, on the extracted core, a VCO gain of
478 to 521 MHz/V at the lock point, all from the run named under Results. With these the model
bench's linear loop keeps 49.8 to 52.0 deg of phase margin at a crossover of 1.65 to 1.86 MHz.
R2 (2 kohm) and C3 (0.5 pF) form a pole near 150 MHz at the pump output, so the pump's switching
transients reach the control node averaged over a nanosecond.

The pump is source-switched. Between each current transistor and the output sits a short
cascode whose gate is switched with the pump, to its bias while the pump is on and to the rail
while it is off, so no device that touches cp can conduct while the pump is off, at any control
voltage. The off source node is held at its on voltage, so the pump turns on without first
recharging it. All reference diodes are cascoded and up and down share one reference, so the
two currents match within 4% over 0.3 to 0.8 V. Small capacitors from the cascode sources to the
gate drive supply the cascodes' channel charge, and the up and down turn-off paths are matched
in delay and gate charge, so the charge each side delivers after the pfd's off edge matches
within 0.3 fC. The pfd's reset delay is a PMOS with its gate at vss, whose saturation current
charges a small cap_cmim once both flip-flops are set. That current changes less over the
corners than gate delays do, so the window reads 396 to 669 ps at the four CI corners (signoff
sim of pumppfd on commit adc96f3, 2026-12-24), against 440 to 890 ps with the earlier rppd and
cap_cmim delay. At ss, where the window is longest, the pump's up side needs about 630 ps to come
within 5% of its current, and the window is 669 ps. At the six crossings of the specification's
ranges the window reads 396 to 754 ps, and every block row holds there in both parasitic
readings (doc/crossings.rst).

The VCO's input is a narrow, long NMOS (1.5u/3.5u) with 21 squares of rppd in its source, and
a separate offset leg sinks 6.5 uA (0.65 of iref), so the ring starts near 57% of 200 MHz at
0 V control at tt. The input runs in strong inversion near the bias at which its Vgs hardly
moves with temperature, and its own 1/gm sets most of Kv, so the lock point moves less from ss
at -40 C to ff at 85 C than with a wide input in moderate inversion (doc/failures.rst).

| Block | Cell | Contents |
|---|---|---|
| pfd | cells/pfd.sch | Nine-gate NAND detector, reset delay from an always-on PMOS charging a cap_cmim, rst_n holds it reset |
| chargepump | cells/chargepump.sch | Cascoded iref mirrors, switched-gate cascodes, source switches, the VCO offset leg |
| loopfilter | cells/loopfilter.sch | R2 and C3 at the pump output, C2 and R1 to the hv PMOS array C1 |
| vcobias | cells/vcobias.sch | Degenerated input MIN with RS, PMOS diode MPD, mirror MPM, NMOS diode MND |
| vcostage | cells/vcostage.sch | One current-starved ring stage |
| vcoload | cells/vcoload.sch | Minimum inverter, one on every ring node; the last drives the outbuf |
| vco | spice/vco.spice | vcobias, five vcostage slices in a ring, five vcoload |
| outbuf | cells/outbuf.sch | Tapered inverter chain to 200 fF |
| dff | cells/dff.sch | Static master-slave flip-flop with active-low reset, wired to toggle |
| lockdetect | rtl/lockdetect.sv | Synchronised ref and fb, signed distance within one clkout cycle, 16 good cycles set lock and two misses clear it, ref_active holds the pfd in reset while ref is absent |

spice/core.spice holds the vco, the outbuf and the first dff, and spice/pll.spice the top level
(nostarve). The wiring between the core's three cells is drawn, and every wire outside the core
is an estimated load in spice/pll.spice and in the undrawn cells.

## Layout

The core (vco, outbuf, first dff) is drawn by layout/core.tcl, one Magic script that places the
kit's device generators and writes the GDS of the core and of each of its cells into build/gds
(`make gds`). The vco's PMOS starve devices sit in one row with MPD and MPM and a dummy at each
end, and the NMOS starve devices with MND likewise. The five stages are identical slices, each
with its node load below it, and the return wire n5 runs on metal4. RS is one rppd generator
call of three 7 um segments beside MIN. A closed substrate guard ring surrounds the ring and its
bias, and the outbuf sits outside it with its own supply straps for its last two stages.

The core's top cell places the outbuf beside the ring and the dff turned upright beside the
outbuf, and draws the wiring between them. ringbuf runs on metal3 from the ring's output to the
outbuf's input, clkout on metal3 from the outbuf's output down the dff's clock line, and the
dff's qb on metal3 to its d. vdd is a metal4 strap over the three cells that meets the vco's
rail, the outbuf's supply pin (where its last two stages meet its input stage) and the dff's
rail. vss is a metal2 strap under the outbuf from the vco's guard ring to the dff's rail. The
seven ports are labelled in the top cell:

| Port | Layer | Place |
|---|---|---|
| vctrl | metal2 | left edge, at the vco's input |
| ioff | metal2 | top edge, above the vco's bias |
| rst_n | metal2 | top edge of the dff |
| clkout | metal3 | between the outbuf and the dff |
| div2 | metal2 | bottom edge of the dff |
| vdd | metal4 | strap across the top |
| vss | metal2 | strap along the bottom |

signoff extracts the core from this GDS as a whole in every run and matches it against
spice/core.spice, and every bench that uses the core simulates that one netlist. The other two
dffs of the divider are simulated from the dff's own extraction.

In the same run, signoff's KLayout DRC and netgen LVS passed on the core and on its six drawn
cells, and the drawn core's own configuration (signoff/nostarve_core.toml) read vctrl at 200 MHz
of 0.523 V at tt, 0.582 V at ss and 0.592 V at ff on the core alone (limit 0.3 to 0.8 V).
The locked row core_vco_range judges that figure on the core extracted whole (met at its three
corners in the clean-clone CI run of commit 6a27b8d).

| Cell | Area (um2) | Wiring capacitance of the cell's own drawing (fF) |
|---|---|---|
| core (vco, outbuf and dff with the wiring between them) | 882.1 | 84.6 |
| vco (vcobias, five vcostage and five vcoload) | 602.3 | 44.1 |
| vcobias | 270.6 | 10.8 |
| vcostage | 33.2 | 4.3 |
| vcoload | 8.0 | 1.0 |
| outbuf | 95.9 | 13.5 |
| dff | 121.6 | 25.0 |

The core measures 45.4 x 19.4 um. Inside it clkout carries 8.9 fF of wiring and div2b
3.0 fF. The ring's return node n5 carries 3.29 fF of wiring against 2.60 to 2.62 fF on the
other four nodes; the difference is stated, not matched by the dummies.

![Drawn core: vco inside its guard ring, outbuf, dff](doc/core_layout.png)

The picture is generated by layout/picture.py (`make picture`).

## Benches

| Bench | Runs | Prints |
|---|---|---|
| lock | whole PLL from 0 V control, detector in the loop through d_cosim, 5.5 us (1.5 us past the lock time's limit) | lock_us, spe_ps, ripple_mv, period_dev_ps, power_uw, slips, slip_last_us, flag_us, fold_p0_ps to fold_p7_ps, hv_vgs_v, points, cpu_s |
| startup | whole PLL, vddh present, vdd and iref ramp in 100 ns, 1.5 us | first_fb_ns, hv_over_3p3_ns |
| vco | core with 200 fF, vctrl set through a kit resistor into the loop filter from 0 V to vdd | vctrl_200_v, kv_mhz_per_v, f0_mhz, fmax_mhz, div2_ratio, rise_ps, fall_ps |
| pumpdc | held-off pump and each side alone at DC, cp swept from 0.3 to 0.8 V | leak_na, match_pct, icp_min_ua, icp_max_ua, iup_ua and idn_ua at 0.3, 0.55 and 0.8 V |
| pumppfd | pfd, pump, filter and core at the loop's own lock point, fb from a toggle dff, 30 mismatch samples at every corner | spe_ps, icp_up_ua, icp_dn_ua, t_rst_ps, skew_on_ps, skew_off_ps |
| pumptail | the same circuit and lock point search (benches/pumploop.inc), each side of the pump alone | the charge of each side inside and after its reset window, tail_mismatch_fc |
| droop | pump held off by reset, 1 us at the loop's own lock point and at 0.3 V | droop_mv, droop_0p3v_mv, leakage_na |
| filterleak | the loop filter alone at DC and 10 kHz, its nodes swept together from 0.3 to 0.8 V | leak_na, drift_mv_per_us, c_filter_pf_0p3v, c_filter_pf_0p8v |
| pnoise | .noise of one biased ring stage at the lock point of a three-run secant search, an estimate | pn_1mhz_dbc, kv_mhz_per_v |
| model | block simulations at the corner (vco sweep of the extracted core, pump DC and start-up, pfd window and tails, filter AC and leakage), the real-number model in Icarus and Verilator from 0 V, one transistor acquisition to 3.8 us | phase_margin_deg, crossover_mhz, lock_us_icarus, lock_us_verilator, lock_us_transistor, lock_err_pct, cpu_*_s |
| lockdetect_bench | the real-number model with the tt parameters (tests/cases/model_tt/nostarve_params.svh, generated from tests/cases/model_tt.params by `make model-cases`) around the detector in Icarus: lock from 0 V, ref lost and back, fb stopped, rst_n in lock, a 10 ns ref phase step, a reference 1% off with the loop open | failures |
| lockdetect_reset | the detector synthesised by yosys to sg13g2_stdcell, in Icarus with the kit's cell models, everything unknown before reset | unknowns |
| lockdetect_flow | the stock ORFS flow on the detector, clock at 1.9 ns (the fastest clkout), slow and fast corners with a 5% derate, then 2 us in lock of the routed netlist in Icarus with the flow's typical delays, whose VCD gives OpenSTA the activity of every pin | setup_slack_ns, hold_slack_ns, route_violations, power_uw, power_vectorless_uw, clock_tree_uw, clock_gates_uw |
| vcokit | the vco bench's sweep on a copy of the extracted netlist with pre_layout=1 on every MOS (the kit's reading) | vctrl_200_v, kv_mhz_per_v, f0_mhz, fmax_mhz |
| droop_lvcap | the droop bench with a thin-oxide C1 of equal capacitance, outside CI (make droop-compare) | droop_mv, leakage_na |
| lock_refloss, lock_vddhramp, lock_vddhup, lock_vddhdown, lock_vddhfirst | the lock bench's circuit with ref stopped from 4.0 to 6.0 us, vddh ramping at 0.05 V/us after lock, vddh coming up from 0 V after vdd, dropping to 0 V, or up before vdd; recorded runs, not in CI | vc1_min_v, hv_over_3p3_ns, lock_min_lost, lock_min_ramp, vc1_drift_mv and the lock bench's figures |
| drift | held-off pump, vco bias and loop filter at DC from 0 V to vdd, the filter's capacitance at 10 kHz; outside CI (make drift) | veq_v, t_from_0p35v_s, t_from_0p8v_s, drift_0p35v_mv_per_ms, drift_0p55v_mv_per_ms, drift_0p8v_mv_per_ms, c_filter_pf |
| lock_relock | the lock bench's circuit started from the drift's settled control in place of 0 V; a recorded run, not in CI | vctrl_start_v, vctrl_max_v, vc1_min_v and the lock bench's figures |

The drawn-core configuration runs its own vco bench (benches/vcocore.sp) on the drawn core alone,
with the offset current from the bench, and shares the sweep (benches/vcosweep.inc) with the vco
bench. The benches that need the lock point find it themselves by a secant search on the core.

The lock bench's post script, benches/lockmeasure.py, takes the lock time, the slips and the
in-lock figures from the raw file. Its tests are in tests/test_lockmeasure.py. "In lock" runs
from 1 us after the lock flag rises to the end of the run. period_dev_ps and ripple_mv are the
worst over every window of 10 reference cycles in that span, and spe_ps is its mean.

## Make targets

| Target | Does |
|---|---|
| make typical | the lock bench at tt, printing its figures |
| make corners | the lock and pumppfd benches at every corner, with mismatch on the pump and pfd |
| make gds | draws the core and writes the GDS of each drawn cell |
| make layout | make gds, then DRC, LVS and extraction of the core and its cells, and the core's vco row (signoff/nostarve_core.toml) |
| make picture | the layout picture in doc/ |
| make test | netlists, layout, unit tests, both sign-off configurations, open items |
| make model | the model bench at tt: block simulations, the model in both simulators, one transistor acquisition |
| make lockdetect | the detector's bench around the model, its reset test and its ORFS flow |
| make vddh-sweep | the vddh tone sweep (0.1 to 20 MHz at 0.5 mV) and ramps on the model, into build/vddh_records.txt |
| make droop-compare | the droop bench with a thin-oxide C1 at tt and at ff, 1.32 V, 85 C, outside CI |
| make drift | the held-off control's drift after a long reference loss at every corner, outside CI |
| make datasheet | doc/datasheet.md and its plots from the last make test run, with the records above when they have run |

## Open items

signoff/pending lists every row and part that is not met or not built yet, each with its figure.
The design review and its coverage are in doc/design_review.rst, the crossing runs in
doc/crossings.rst, the recorded lock-bench variants in doc/lock_variants.rst and the design
failures met so far in doc/failures.rst.

The design follows two papers, cited by title: "Impact of Gate Tunneling Leakage on Performances
of Phase Locked Loop Circuit in Nanoscale CMOS Technology" (the 25 MHz x 8 loop and MOS
loop-filter capacitors) and "Impact of Gate-Oxide Tunneling on Mixed-Signal Design and Simulation
of a Nano-CMOS VCO" (the current-starved ring and its sizing from f = I/(N C Vdd)).
