# BIAFAD

BIAFAD is a 6-bit, 100 MS/s folding and interpolating ADC hard macro in SKY130
for the analog subsystem of a microcontroller. It converts a 1.2 Vpp
differential input at a 1.2 V common mode from 1.62 to 1.98 V and -40 to 85 C,
and has a power-down with a defined wake-up. Every analog block is at
transistor level and the encoder is SystemVerilog run in ngspice. On its
ramp at the typical corner the converter reaches every code with no bad
step, and so does the slow, cold corner; the slow, hot corner skips codes 1,
3, 60 and 62, and the fast, hot corner the two codes at each end. No block
is drawn yet, and the real-number model and the encoder's flow are not
built.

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
commit d51a348 on a clean clone (the rehearsal of `.ci/run`). That run
ended SIGNOFF FAIL only because three rows it met (r4_coarse, r13_hold_cm,
r17_tap_drift) still stood in `signoff/pending`; they are removed, and no
circuit changed after it. Every transistor figure is from the schematic
with junction areas and estimated wire loads; nothing is extracted yet and
the model is not built. Rows that are not met stand in `signoff/pending` with their
reasons. The table is written by `tclsh scripts/results.tcl` from that
run's `spec/table.md`.

| Row | Figure | Limit | Worst | Unit | Corner | Status |
|---|---|---|---|---|---|---|
| function_typical | Ramp steps that are neither 0 nor +1 code, 100 MS/s, typical (transistors) | at most 0 | 0 | steps | tt | met on the schematic |
| function_corners | Ramp steps that are neither 0 nor +1 code, 100 MS/s, every corner (transistors) | at most 0 | 5 | steps | ss_hot | missed on the schematic |
| every_code | Missing codes on a ramp of two conversions per code, 100 MS/s, every corner (transistors) | at most 0 | 4 | codes | ss_hot | missed on the schematic |
| every_code_125 | Missing codes on a ramp of two conversions per code, 125 MS/s, every corner (transistors) | at most 0 | 12 | codes | ss_hot | missed on the schematic (stretch) |
| zc_sigma | Zero-crossing error sigma, folder, interpolator and fine comparators, no trim (schematic, Monte Carlo) | at most 0.2 | 20.236 | LSB | ss_hot, mean of 20 samples | missed on the schematic |
| comp_resolve | Fine comparator resolving a quarter-LSB overdrive with its folder load (transistors) | at most 3 | 10 | ns | ss_hot | missed on the schematic |
| power | Power at 100 MS/s, supply and references (transistors) | at most 5 | 6.6457 | mW | tt | missed on the schematic |
| pd_current | Analog supply current in power-down (transistors) | at most 2 | 0.25582 | uA | ff_hot | met on the schematic |
| wake | Enable to the first code within 1 LSB of its settled code (transistors) | at most 200 | 84 | ns | ss_cold | met on the schematic |
| sndr_9mhz | SNDR near 9 MHz at 100 MS/s (model from slow-corner block runs with fixed-seed mismatch) | at least 34 | - | dB | - | not measured |
| sndr_45mhz | SNDR near 45 MHz at 100 MS/s (model from slow-corner block runs with fixed-seed mismatch) | at least 34 | - | dB | - | not measured |
| sndr_45mhz_36 | SNDR near 45 MHz at 100 MS/s (model, stretch) | at least 36 | - | dB | - | not measured (stretch) |
| model_agreement | Model against transistor code transitions on the ramp (model and transistors) | at most 0.25 | - | LSB | - | not measured |
| logic_bench | Self-checking encoder bench around the model, every coarse boundary (RTL) | at most 0 | 0 | failures | tt | met |
| logic_reset | Unknown encoder outputs after reset in Icarus (RTL) | at most 0 | 0 | outputs | tt | met |
| flow_setup | Worst setup slack of the routed encoder, slow and fast corners, 5% derate (sky130_fd_sc_hd) | at least 0 | - | ns | - | not measured |
| flow_hold | Worst hold slack of the routed encoder, slow and fast corners, 5% derate (sky130_fd_sc_hd) | at least 0 | - | ns | - | not measured |
| flow_route | Routing and DRC violations of the routed encoder (sky130_fd_sc_hd) | at most 0 | - | violations | - | not measured |
| r1_crossings | R1: fine-signal crossings inside the range, folder DC sweep (schematic) | at least 63 | 63 | crossings | tt | met on the schematic |
| r1_error | R1: worst crossing error about the best line, folder DC sweep (schematic) | at most 0.5 | 0.26552 | LSB | ss_hot | met on the schematic |
| r3_overdrive | R3: codes other than 0 or 63 for inputs up to 10% beyond the range (schematic) | at most 0 | 8 | codes | ss_cold | missed on the schematic |
| r4_coarse | R4: worst coarse trip point against its boundary, clocked run (schematic) | at most 3 | 1.9723 | LSB | ff_hot | met on the schematic |
| r5_alpha | R5: least alpha of the 40 folder pairs, clocked run (schematic) | at least 0.8 | 0.67774 |  | ff_hot | missed on the schematic |
| r5_slope | R5: least fine-signal slope at a crossing, G of 0.7 (schematic) | at least 9.5 | 3.4385 | mV/LSB | ff_hot | missed on the schematic |
| r6_plate | R6, R25: worst pair plate difference against its taps at the sampling instant (schematic) | at most 0.1 | 9.1736 | LSB | ss_cold | missed on the schematic |
| r7_shift | R7: clocked fine signals against the DC sweep (schematic) | at most 0.1 | 1.6351 | LSB | ss_hot | missed on the schematic |
| r13_hold_cm | R13: fine-node common-mode excursion over the last 3.3 ns of hold (schematic) | at most 50 | 25.068 | mV | ss_cold | met on the schematic |
| r16_source | R16: latest pair source node within 2 mV of its hold level, from the CLK fall (schematic) | at most 1.5 | 4.0163 | ns | ss_cold | missed on the schematic |
| r17_tap_drift | R17, R20: taps' common-mode drift at the sampling instant over the last ten conversions (schematic) | at most 20 | 8.5435 | mV | ss_cold | met on the schematic |
| r25_taps | R25: worst pair tap difference at the sampling instant against its DC value (schematic) | at most 0.05 | 0.73759 | LSB | ss_cold | missed on the schematic |
| r19_input_hold | R19: input-pin current in hold in phase with the input, full-scale sine; the open switch's displacement current cancels (schematic) | at most 5 | 0.030565 | uA | tt | met on the schematic |
| r22_strobes | R22: strobes in a period (schematic) | at least 1, at most 1 | 1 | strobes | tt | met on the schematic |
| r22_tracks | R22: track starts in a period (schematic) | at least 1, at most 1 | 1 | starts | tt | met on the schematic |
| r24_switch_power | R24: input switches, hold switch and common-mode capacitor, 100 MS/s (schematic) | at most 0.4 | 0.36228 | mW | tt | met on the schematic |
| r11_stress | R11: largest terminal-to-terminal voltage of a sampler device (schematic) | at most 2.1 | 2.0874 | V | ff_hot | met on the schematic |
| s1_residual | S1: input residual at the sampling instant after full-scale steps (schematic) | at most 0.1 | 4.526 | LSB | ss_cold | missed on the schematic |

## 3. Use

The project needs the machine's ngspice 45 (with d_cosim and `ngspice
vlnggen`), Verilator, Icarus Verilog, xschem, tclsh and the sign-off command
`signoff`, which judges every figure. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands
in `signoff/pending`.

| Command | What it does |
|---|---|
| `make ramp` | builds the netlists and the encoder library from source and converts a ramp at typical |
| `make ci` | builds, runs the tests of the measurement scripts, then `signoff run` on each configuration in `signoff/` |
| `make test` | the tests of the measurement scripts alone |
| `make crossed` | the block benches at the crossed corners of `doc/crossed_corners.rst`, outside CI (about 2 CPU hours) |

`.ci/run` installs what it uses and calls `make ci`.

## 4. Files

The sources are arranged as the table shows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, netlisted by the build |
| `spice/` | levels above the leaves, one block a file; the clock generator and the encoder's bridges are written by hand, the others by `scripts/gen/spice.tcl` |
| `rtl/` | encoder |
| `benches/` | ngspice decks and command benches |
| `scripts/` | netlisting, measurement and report scripts (Tcl); `scripts/gen/` writes every leaf schematic and the netlists above the leaves; `results.tcl` and `runtimes.tcl` write the tables of sections 2 and 5 from a signoff run |
| `tests/` | tests of the measurement scripts, `tests/cases/`, and `tests/faults/` with the planted faults |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review record, design notes and the crossed-corner runs |

## 5. Bench CPU time

The times below are from the same run: for each run folder, the span from
its first to its last file written, each run being one ngspice thread that
shared the 8 cores with the run's other benches. They gate nothing. The
whole `.ci/run` took about 3665 s of wall time on 8 cores, set by the ramp
benches. The table is written by
`tclsh scripts/runtimes.tcl` from that run's `spec` folder.

| Bench | Runs | Minutes a run |
|---|---|---|
| clocked | 4 | 8.5 to 9.6 |
| compspeed | 2 | 10.5 to 11.7 |
| encoder | 1 | 0.1 |
| fold_dc | 4 | 5.9 to 6.7 |
| overdrive | 4 | 5.4 to 6.2 |
| pd | 1 | 4.6 |
| power | 1 | 5.2 |
| ramp | 4 | 25.1 to 27.3 |
| ramp125 | 4 | 23.3 to 25.7 |
| stress | 1 | 0.5 |
| wake | 1 | 18.0 |
| zc | 40 | 2.0 to 2.6 |