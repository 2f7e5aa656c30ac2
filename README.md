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

Every figure below comes from one run of .ci/run on a clean clone of commit 38399d5 on
2026-12-23, which ended in SIGNOFF OPEN. All of them are measured on schematics with estimated
wire loads, since the core is not drawn yet. pn_1mhz_dbc is an estimate from .noise.

| Figure | Limit | tt 1.2 V 27 C | ss 1.08 V -40 C | ff 1.32 V 85 C | From |
|---|---|---|---|---|---|
| lock_us | at most 4 us | 1.91 | 2.31 | 1.95 | schematic, lock bench |
| spe_ps | -100 to 100 ps | -31.9 | -35.9 | -36.2 | schematic, lock bench |
| spe_ps, 30 mismatch samples (3 sigma) | -100 to 100 ps | 38.6 | | | schematic, pumppfd bench |
| ripple_mv | at most 1 mV | 0.646 | 0.730 | 0.725 | schematic, lock bench, 0.5 mV vddh tone |
| period_dev_ps | at most 30 ps | 11.6 | 7.9 | 9.5 | schematic, lock bench, 0.5 mV vddh tone |
| power_uw | at most 500 uW at tt | 361 | 327 | 430 | schematic, lock bench, with the detector's 150 uW budget added |
| vctrl_200_v | 0.3 to 0.8 V | 0.435 | 0.590 | 0.450 | schematic, vco bench |
| kv_mhz_per_v | 250 to 450 (design target) | 364 | 300 | 370 | schematic, vco bench |
| f0_mhz | 110 to 140 at tt (design target) | 134 | 127 | 108 | schematic, vco bench |
| fmax_mhz | | 377 | 267 | 428 | schematic, vco bench |
| droop_mv | at most 0.5 mV | 0.006 | 0.0001 | 0.066 | schematic, droop bench |
| first_fb_ns | at most 1000 ns | 166 | 233 | 193 | schematic, startup bench |
| pn_1mhz_dbc | -95 dBc/Hz (stretch) | -87.8 | -83.5 | -88.7 | schematic, pnoise bench, estimate |

The same run measured the pump's up tail 0.69, 0.72 and 0.51 fC above its down tail at tt, ss and
ff (the design allows 1 fC), and a reset window of 273, 400 and 203 ps. Each lock run took 721 to
770 s of CPU. At ff the start from 0 V control puts more than 3.3 V across the hv gate oxide for
842 ns, since vddh is 3.6 V and vc1 starts at 0 V.

The phase-noise stretch figure is missed at every corner. The bias chain's noise, referred to
vctrl and multiplied by Kv, dominates it.

## Set-up

The IHP SG13G2 kit must be under PDK_ROOT, with ngspice 45, xschem, Icarus Verilog and the
`signoff` command on the path. Then:

```
export PDK_ROOT=/opt/pdk
make test
```

`make test` netlists the schematics, runs the tests of the project's own measurement code and the
lock detector's Icarus testbench, runs `signoff run signoff/nostarve.toml` and prints the open
items of signoff/pending. CI runs the same command through .ci/run, which also installs the
Debian packages that the checks use.

`signoff` is a tool that the project needs. It judges every row of the specification at the
typical, slow and fast corners and over fixed-seed mismatch. Its last line gives the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
signoff/pending, with its reason.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | Core, 1.08 to 1.32 V |
| vddh | supply | Capacitor rail, 3.0 to 3.6 V, no DC load. It must ramp no faster than 0.2 V/us, and carry no more than 0.5 mV peak-to-peak of ripple between 0.1 and 20 MHz |
| iref | input | Bias current, 10 uA sunk into the IP |
| ref | input | 25 MHz reference, CMOS levels |
| rst_n | input | Active-low reset of the pfd, the divider and the lock detector |
| clkout | output | 200 MHz, drives 200 fF |
| lock | output | Lock flag |
| fb | output | Divided clock at 25 MHz, for the lock detector and for test |

While rst_n is low the pfd is held in reset, so the pump is off and the control voltage holds.
The system should assert rst_n when lock falls (for example when ref stops), so that the pump
cannot park the control voltage at 0 V.

The vddh ripple limit comes from the loop filter itself. C1 is referred to vddh, so ripple on the
rail between the loop bandwidth and the pole of R1 and C2 (about 13 MHz) reaches the control node
almost one for one, and the loop answers it with correction pulses. The lock bench applies the
allowed 0.5 mV as a 3 MHz tone. In runs of the lock bench on the schematic with vddh_ripple_mv
set to 0, 0.2 and 0.5 mV (signoff sim, before the outbuf was widened and before the CI run of the
results table), the control ripple at tt read 0.07, 0.35 and 0.72 mV. No other tone
frequency has been run yet.

## Design

The loop has Icp = 40 uA (4 x iref), R1 = 5 kohm (rppd), C1 = 60 pF of hv gate, C2 = 2.4 pF of
cap_cmim and a VCO gain of 250 to 450 MHz/V, so its crossover lies between 1.0 and 1.9 MHz. The
pump is source-switched, and its up and down tails are matched in W L Cox Vov. R2 (2 kohm) and C3
(0.5 pF) form a pole near 190 MHz at the pump output, so the pump's switching transients reach
the control node averaged over a nanosecond. The VCO's input is an rppd-degenerated NMOS, and a
separate offset leg from iref starts the ring at about 67% of 200 MHz at 0 V control.

| Block | Cell | Contents |
|---|---|---|
| pfd | cells/pfd.sch | Nine-gate NAND detector, reset delay of about 270 ps, rst_n holds it reset |
| chargepump | cells/chargepump.sch | iref mirrors for the pump and for the VCO offset, source-switched up and down legs |
| loopfilter | cells/loopfilter.sch | R2 and C3 at the pump output, C2 and R1 to the hv PMOS array C1 |
| vco | cells/vco.sch | Five current-starved stages, degenerated input, dummy loads on every ring node |
| outbuf | cells/outbuf.sch | Tapered inverter chain to 200 fF |
| dff | cells/dff.sch | Static master-slave flip-flop with active-low reset, wired to toggle |
| lockdetect | rtl/lockdetect.sv | Synchronised ref and fb, signed distance within one clkout cycle, 16 good cycles set lock and two misses clear it |

spice/core.spice holds the vco, the outbuf and the first dff, and spice/pll.spice the top level
(nostarve). Wire loads are estimated and placed in these files and in the cells.

## Benches

| Bench | Runs | Prints |
|---|---|---|
| lock | whole PLL from 0 V control, detector in the loop through d_cosim, 6.5 us | lock_us, spe_ps, ripple_mv, period_dev_ps, power_uw, slips, slip_last_us, flag_us, fold_p0_ps to fold_p7_ps, hv_vgs_v, points, cpu_s |
| startup | whole PLL, vddh present, vdd and iref ramp in 100 ns, 1.5 us | first_fb_ns, hv_over_3p3_ns |
| vco | core with 200 fF, vctrl set through the loop filter from 0 V to vdd | vctrl_200_v, kv_mhz_per_v, f0_mhz, fmax_mhz, div2_fmax_mhz |
| pumppfd | pfd, pump and filter with in-phase inputs, the vco's bias section as load, 30 mismatch samples at tt | spe_ps, up and down charge inside and after the reset window, t_rst_ps |
| droop | pump held off by reset at 0.45 V, 1 us | droop_mv, leakage_na |
| pnoise | .noise of one biased ring stage, an estimate | pn_1mhz_dbc |

The lock bench's post script, benches/lockmeasure.py, takes the lock time, the slips and the
in-lock figures from the raw file. Its tests are in tests/test_lockmeasure.py. "In lock" means
the 10 reference cycles from 6.0 to 6.4 us.

## Make targets

| Target | Does |
|---|---|
| make typical | the lock bench at tt, printing its figures |
| make corners | the lock and pumppfd benches at every corner, with mismatch on the pump and pfd |
| make test | netlists, unit tests, signoff run, open items |
| make layout, make model, make lockdetect, make datasheet | not built yet; each says so and exits non-zero |

## Open items

signoff/pending lists every row and part that is not met or not built yet. The core is not drawn
yet, so every figure above comes from schematics with estimated wire loads. The real-number model,
the lock detector's flow and its bench around the model, the planted faults and the datasheet
come later.

The design follows two papers, cited by title: "Impact of Gate Tunneling Leakage on Performances
of Phase Locked Loop Circuit in Nanoscale CMOS Technology" (the 25 MHz x 8 loop and MOS
loop-filter capacitors) and "Impact of Gate-Oxide Tunneling on Mixed-Signal Design and Simulation
of a Nano-CMOS VCO" (the current-starved ring and its sizing from f = I/(N C Vdd)).
