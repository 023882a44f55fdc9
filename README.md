# BIAFAD

BIAFAD is a 6-bit, 100 MS/s folding and interpolating ADC hard macro in SKY130
for the analog subsystem of a microcontroller. It converts a 1.2 Vpp
differential input at a 1.2 V common mode from 1.62 to 1.98 V and -40 to 85 C,
and has a power-down with a defined wake-up. VINP and VINN must each be
driven from 25 ohm or less. The ladder span carries the tracking gain
1 - exp(-Ttrack/τin) with the input time constant τin at that source, so a
higher source impedance lowers the gain, and at ss_cold the end codes are
then lost. The input is sampled at the falling edge of CLK, and the
folders settle while CLK is low. CLK must therefore have a 50% duty cycle,
because a shorter low phase loses codes at ss_cold.

Every analog block is at transistor level and the encoder is SystemVerilog
run in ngspice. The folder-and-interpolator core is drawn in Magic, passes
DRC and LVS, and every bench simulates its extraction (section 3). On the
extracted core the slow, cold corner reaches every code with no bad step;
the typical corner misses codes 1, 2, 16, 47, 61 and 62, where the fine
signals have not settled at the strobe, and the hot corners miss more, at
both range ends and at ff_hot inside the range as well (design notes, 23
and 25). The real-number model and the encoder's flow are not built.

## 1. Block diagram

The signal path is shown below.

```
                 ┌─ 40 cap pairs, plates reset to ladder taps ─► 4 folders of 10 pairs ─► x2 interpolator ─► 8 fine StrongARM + SR ─┐
 VINP/VINN ─► bootstrapped                                                                                                           ├─► encoder ─► DOUT[5:0]
              switches ──┴─ 9 cap pairs, plates reset to coarse taps ─────────────────────────────────────► 9 coarse StrongARM + SR ─┘   (SystemVerilog, d_cosim, DVDD)
 VREFP/VREFN/VCM ─► res_high_po ladder (40 decoupled taps)  10 plate boosters (from VREFN and VCM)   hold switch, hold common-mode capacitor
 IBIAS ─► x2 bias stage ──► 44 degenerated tails, cascode line      CLK, EN ─► clock generator ─► strobe, plates, track, hold, decided latch
```

## 2. Results

The table below holds every row of the specification and of the design
review with its limit, its worst value, the corner of that value and its
status. All figures come from one whole `signoff run signoff/biafad.toml` of
commit a491d6f on a clean clone (the first rehearsal of `.ci/run`). Every
transistor figure is from the extracted core (section 3) with every other
block from its schematic, with junction areas and estimated wire loads;
signoff's status says "on the schematic" because those blocks have no
layout. The model is not built. Rows that are not met stand in
`signoff/pending` with their reasons. The table is written by `tclsh
scripts/results.tcl` from that run's `spec/table.md`, and the status of
`sndr_9mhz` and `sndr_45mhz` is then worded by hand from
`signoff/pending`.

| Row | Figure | Limit | Worst | Unit | Corner | Status |
|---|---|---|---|---|---|---|
| function_typical | Ramp steps that are neither 0 nor +1 code, 100 MS/s, typical (transistors) | at most 0 | 4 | steps | tt | missed on the schematic |
| function_corners | Ramp steps that are neither 0 nor +1 code, 100 MS/s, every corner (transistors) | at most 0 | 11 | steps | ff_hot | missed on the schematic |
| every_code | Missing codes on a ramp of two conversions per code, 100 MS/s, every corner (transistors) | at most 0 | 20 | codes | ff_hot | missed on the schematic |
| every_code_125 | Missing codes on a ramp of two conversions per code, 125 MS/s, every corner (transistors) | at most 0 | 18 | codes | ff_hot | missed on the schematic (stretch) |
| zc_sigma | Zero-crossing error sigma, folder, interpolator and fine comparators, no trim (schematic, Monte Carlo) | at most 0.2 | 5.5487 | LSB | ss_hot, mean of 20 samples | missed on the schematic |
| comp_resolve | Fine comparator resolving a quarter-LSB overdrive with its folder load (transistors) | at most 3 | 1.4158 | ns | ss_hot | met on the schematic |
| power | Power at 100 MS/s, supply and references (transistors) | at most 5 | 6.6366 | mW | tt | missed on the schematic |
| pd_current | Analog supply current in power-down (transistors) | at most 2 | 0.25464 | uA | ff_hot | met on the schematic |
| wake | Enable to the first code within 1 LSB of its settled code (transistors) | at most 200 | 84 | ns | ss_cold | met on the schematic |
| sndr_9mhz | SNDR near 9 MHz at 100 MS/s (model from slow-corner block runs with fixed-seed mismatch) | at least 34 | - | dB | - | not measured, as the model is not built. Transistor sines near 9 MHz at ss_cold already miss 34 dB, because each conversion carries part of the previous sample (`s1_residual`) |
| sndr_45mhz | SNDR near 45 MHz at 100 MS/s (model from slow-corner block runs with fixed-seed mismatch) | at least 34 | - | dB | - | not measured, as the model is not built. Transistor sines near 45 MHz at ss_cold already miss 34 dB by far, because each conversion carries part of the previous sample (`s1_residual`) |
| sndr_45mhz_36 | SNDR near 45 MHz at 100 MS/s (model, stretch) | at least 36 | - | dB | - | not measured (stretch) |
| model_agreement | Model against transistor code transitions on the ramp (model and transistors) | at most 0.25 | - | LSB | - | not measured |
| logic_bench | Self-checking encoder bench around the model, every coarse boundary (RTL) | at most 0 | 0 | failures | tt | met |
| logic_reset | Unknown encoder outputs after reset in Icarus (RTL) | at most 0 | 0 | outputs | tt | met |
| flow_setup | Worst setup slack of the routed encoder, slow and fast corners, 5% derate (sky130_fd_sc_hd) | at least 0 | - | ns | - | not measured |
| flow_hold | Worst hold slack of the routed encoder, slow and fast corners, 5% derate (sky130_fd_sc_hd) | at least 0 | - | ns | - | not measured |
| flow_route | Routing and DRC violations of the routed encoder (sky130_fd_sc_hd) | at most 0 | - | violations | - | not measured |
| r1_crossings | R1: fine-signal crossings inside the range, folder DC sweep (transistors) | at least 63 | 63 | crossings | tt | met on the schematic |
| r1_error | R1: worst crossing error about the best line, folder DC sweep (transistors) | at most 0.5 | 0.26553 | LSB | ss_hot | met on the schematic |
| r3_overdrive | R3: codes other than 0 or 63 for inputs up to 10% beyond the range (transistors) | at most 0 | 9 | codes | ss_cold | missed on the schematic |
| r4_coarse | R4: worst coarse trip point against its boundary, clocked run (transistors) | at most 3 | 3.271 | LSB | ff_hot | missed on the schematic |
| r5_alpha | R5: least alpha of the 40 folder pairs, clocked run (transistors) | at least 0.8 | 0.64631 |  | ff_hot | missed on the schematic |
| r5_slope | R5: least fine-signal slope at a crossing, G of 0.7 (transistors) | at least 9.5 | 3.3648 | mV/LSB | ff_hot | missed on the schematic |
| r6_plate | R6, R25: worst pair plate difference against its taps at the sampling instant (transistors) | at most 0.1 | 8.8734 | LSB | ss_cold | missed on the schematic |
| r7_shift | R7: clocked fine signals against the DC sweep (transistors) | at most 0.1 | 2.0678 | LSB | ss_hot | missed on the schematic |
| r13_hold_cm | R13: fine-node common-mode excursion over the last 3.3 ns of hold (transistors) | at most 50 | 61.961 | mV | ss_cold | missed on the schematic |
| r16_source | R16: latest pair source node within 2 mV of its hold level, from the CLK fall (transistors) | at most 1.5 | 4.0999 | ns | ss_hot | missed on the schematic |
| r17_tap_drift | R17, R20: taps' common-mode drift at the sampling instant over the last ten conversions (transistors) | at most 20 | 8.2876 | mV | ss_cold | met on the schematic |
| r25_taps | R25: worst pair tap difference at the sampling instant against its DC value (transistors) | at most 0.05 | 0.74969 | LSB | ss_cold | missed on the schematic |
| r19_input_hold | R19: input-pin current in hold in phase with the input, full-scale sine; the open switch's displacement current cancels (transistors) | at most 5 | 0.032291 | uA | tt | met on the schematic |
| r22_strobes | R22: strobes in a period (transistors) | at least 1, at most 1 | 1 | strobes | tt | met on the schematic |
| r22_tracks | R22: track starts in a period (transistors) | at least 1, at most 1 | 1 | starts | tt | met on the schematic |
| r24_switch_power | R24: input switches, hold switch and common-mode capacitor, 100 MS/s (transistors) | at most 0.4 | 0.36221 | mW | tt | met on the schematic |
| r11_stress | R11: largest terminal-to-terminal voltage of a sampler device (transistors) | at most 2.1 | 2.0874 | V | ff_hot | met on the schematic |
| s1_residual | S1: input residual at the sampling instant after full-scale steps (transistors) | at most 0.1 | 4.452 | LSB | ss_cold | missed on the schematic |

On the core's schematic the same design met `function_typical`,
`function_corners` and `every_code` at tt and ss_cold and missed 4 codes at
ss_hot and ff_hot (whole run of commit 5aefcc5). On the extraction ss_cold
still reaches every code, while tt misses 6 codes, ss_hot 10 and ff_hot 20
(design notes, 25). `comp_resolve` is met on the extraction at both slow
corners (1.42 ns at ss_hot against 10 ns on the schematic, where four even
comparators decided the wrong way), and `r4_coarse` and `r13_hold_cm`,
met on the schematic, are missed.

## 3. Drawn core

The four folders and the interpolator are one cell, `biafad_fcore`, drawn
by `layout/biafad_fcore.tcl` in Magic from the kit's device generators.
Each folder is a row of ten pair columns with their tails below them, an
offset tail and the folder's load. Each interpolator string stands between
the two loads that it joins, right of them, so that no fine line climbs
the core. Each pair is one diffusion of ten fingers, ABBA along its drain
strips, with a dummy finger at each end. The figure below is written by
`make layout-png`.

![biafad_fcore layout](doc/fcore_layout.png)

The core's own configuration, `signoff/biafad_fcore.toml`, checks it with
the kit's KLayout deck and Magic's full rules, matches it with netgen,
extracts it (capacitance only) and runs the folder DC sweep on the
extraction at three corners. The planted fault `offset_tail_on_xa` joins
each folder's offset tail to the wrong drain line, and LVS must fail on it.
The table below is from its whole `signoff run` (SIGNOFF PASS, 12 minutes) in the
clean clone of commit a491d6f. It also measured the core's area,
80,652 um².

| Row | Figure | Limit | Worst | Unit | Corner | Status |
|---|---|---|---|---|---|---|
| core_crossings | Fine-signal crossings inside the range, DC sweep of the drawn core (extracted) | at least 63 | 63 | crossings | tt | met on the extracted core at tt, ss_hot and ff_hot |

Every bench of the converter simulates this extraction. `make extract`
runs `signoff extract` on the core and `scripts/merge_fingers.tcl`, which
joins the parallel fingers of each device into one device of nf fingers
(640 devices to 220), and the converter's configuration names the merged
netlist as the core's `extracted` netlist. The merge changes no net and no
capacitor, and the typical ramp reads the same codes with and without it,
in four fifths of the time (design notes, 25).

On the extraction the hold phase settles later than on the schematic,
because the drawn wiring adds to every node that moves in hold, and the
typical ramp misses codes 1, 2, 16, 47, 61 and 62, where the fine signals
are still moving at the strobe. Three layout attempts (design notes, 25)
took the typical ramp from 25 missing codes to 6. The rest needs the hold
phase to gain margin in the folder itself, so `function_typical` and
`every_code` at tt stand in `signoff/pending` with their figures.

## 4. Use

The project needs the machine's ngspice 45 (with d_cosim and `ngspice
vlnggen`), Verilator, Icarus Verilog, xschem, Magic, netgen, KLayout, tclsh,
the SKY130 kit under `$PDK_ROOT` and the sign-off command `signoff`, which
judges every figure. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands
in `signoff/pending`.

| Command | What it does |
|---|---|
| `make ramp` | builds the netlists and the encoder library from source and converts a ramp at typical |
| `make ci` | builds, runs the tests of the measurement and netlist scripts, then `signoff run` on every configuration in `signoff/`, side by side |
| `make test` | the tests of the measurement and netlist scripts alone |
| `make layout` | draws the core (`build/layout/biafad_fcore.gds`) and writes the netlists that its layout is matched against |
| `make extract` | extracts the drawn core with `signoff extract` and merges its fingers (`build/extracted/biafad_fcore_merged.spice`) |
| `make layout-png` | rewrites `doc/fcore_layout.png` from the drawn core, outside CI |
| `make crossed` | the block benches at the crossed corners of `doc/crossed_corners.rst`, outside CI (about 2 CPU hours) |

`.ci/run` installs what it uses and calls `make ci`.

## 5. Files

The sources are arranged as the table shows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, netlisted by the build |
| `spice/` | levels above the leaves, one block a file; the clock generator and the encoder's bridges are written by hand, the others by `scripts/gen/spice.tcl` |
| `rtl/` | encoder |
| `layout/` | the Magic script that draws the core |
| `benches/` | ngspice decks and command benches |
| `scripts/` | netlisting, measurement and report scripts (Tcl); `scripts/gen/` writes every leaf schematic and the netlists above the leaves; `results.tcl` and `runtimes.tcl` write the tables of sections 2, 3 and 6 from a signoff run; `layout_png.tcl` draws the core's picture; `merge_fingers.tcl` merges the extraction's fingers |
| `tests/` | tests of the measurement and netlist scripts, `tests/cases/`, and `tests/faults/` with the planted faults |
| `signoff/` | configurations of the converter and of the drawn core, locked limits, pending list |
| `doc/` | design review record, design notes, the crossed-corner runs and the core's picture |

## 6. Bench CPU time

The times below are from the last rehearsal of `.ci/run` (commit 3aa982f on
a clean clone with an empty HOME): for each run folder of the converter's
configuration, the span from its first to its last file written, each run
being one ngspice thread that shared the 8 cores with the run's other
benches and with the core's configuration. They gate nothing. The table is
written by `tclsh scripts/runtimes.tcl` from that run's `spec` folder.

| Bench | Runs | Minutes a run |
|---|---|---|
| clocked | 4 | 3.2 to 4.0 |
| compspeed | 2 | 3.9 to 4.4 |
| encoder | 1 | 0.0 |
| fold_dc | 4 | 1.4 to 2.0 |
| overdrive | 4 | 2.2 to 2.4 |
| pd | 1 | 1.7 |
| power | 1 | 1.9 |
| ramp | 4 | 11.2 to 12.2 |
| ramp125 | 4 | 10.4 to 11.7 |
| stress | 1 | 0.1 |
| wake | 1 | 6.8 |
| zc | 40 | 0.5 to 0.6 |

That rehearsal took 1414 s of wall time on 8 cores, ending SIGNOFF OPEN for
the converter's configuration (spec 1316 s, faults 75 s) and SIGNOFF PASS
for the core's (spec 331 s, DRC, LVS, extraction and faults 58 s, side by
side with the other). Its figures are those of sections 2 and 3, read from
that run and the same as in the run of commit a491d6f. The rehearsal of
commit f9df4ba, with the same circuits and benches, took 4602 s, and each
of its bench runs took about three times as long.
