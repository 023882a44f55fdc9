=========================
BIAFAD crossed corners
=========================

1. Block benches at crossed corners
===================================

The locked corners pair slow transistors with slow passives and fast
transistors with fast passives. The block benches were also run where the
specification's supply range (1.62 to 1.98 V) and temperature range (-40 to
85 C) let the two cross, at the two mixed transistor corners, and on slow
transistors at the high supply. These runs are made outside CI and leave the
locked corners as they are. ``make crossed`` writes a header for each corner
from the kit's continuous models in the same form as signoff's own, runs every
bench in its own folder under ``build/crossed``, and collects the printed
measures into ``build/crossed/results.txt``. A missing measure, an ngspice
error or a run that did not finish is counted as a failure.

The corners are defined in the table below. The locked corners were run by the
same script for reference. It gives signoff's own figures to the last digit
for the folder DC bench at tt and for the stress and power-down benches at
ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors
     - Capacitors
     - Nearest locked corner
   * - tt
     - tt
     - 1.8
     - 27
     - typical
     - typical
     - locked
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - high
     - locked
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
     - high
     - locked
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low
     - low
     - locked
   * - ss_fastrc_cold
     - ss
     - 1.62
     - -40
     - low
     - low
     - ss_cold
   * - ss_fastrc_hot
     - ss
     - 1.62
     - 85
     - low
     - low
     - ss_hot
   * - ff_slowrc_hot
     - ff
     - 1.62
     - 85
     - high
     - high
     - ff_hot
   * - ff_slowrc_cold
     - ff
     - 1.62
     - -40
     - high
     - high
     - ff_hot
   * - sf_cold
     - sf
     - 1.62
     - -40
     - typical
     - typical
     - ss_cold
   * - sf_hot
     - sf
     - 1.62
     - 85
     - typical
     - typical
     - ss_hot
   * - fs_cold
     - fs
     - 1.62
     - -40
     - typical
     - typical
     - ss_cold
   * - fs_hot
     - fs
     - 1.62
     - 85
     - typical
     - typical
     - ss_hot
   * - ss_hv_cold
     - ss
     - 1.98
     - -40
     - high
     - high
     - ss_cold

In the kit's sf corner an NMOS of 4 um by 0.15 um drives 6% more current than
at typical and a PMOS 15% less (1.62 V on gate and drain, -40 C). The fs corner
is the reverse, with 6% less NMOS and 15% more PMOS current. ss_hv_cold keeps
the passives of ss_cold, so that only the supply differs. The power-down bench
simulates the whole converter for about 4 CPU minutes, so it runs at
ff_slowrc_hot and at ff_hot only. Every other bench runs at every corner. The
stress bench was kept at the 1.62 V corners because its largest voltage grows
on slow NMOS and in the cold, not with the supply alone.

The key figures of each bench are given in the table below. Every figure is
schematic, from the bench named in the stub at commit d83c5c3 (circuits as at
05f75b9), run on 2026-12-21 with one ngspice thread a run. The limits are the
rows and budgets that each bench stands for. The 119 runs took 2.1 hours of
CPU time: fold_dc 3.8 to 6.2 minutes a run, pd 4.1 to 4.5, clkgen_phases 1.9
to 2.7, and every other bench less than one minute.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure (unit)
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ss_fastrc_cold
     - ss_fastrc_hot
     - ff_slowrc_hot
     - ff_slowrc_cold
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ss_hv_cold
   * - Fine decision, 2.5 mV (ns)
     - 1.5 max
     - 0.42
     - 0.65
     - 0.64
     - 0.34
     - 0.63
     - 0.61
     - 0.49
     - 0.47
     - 0.55
     - 0.53
     - 0.53
     - 0.54
     - 0.40
   * - Fine held-output disturbance (mV)
     - none
     - 26
     - 22
     - 27
     - 30
     - 21
     - 27
     - 26
     - 21
     - 18
     - 24
     - 24
     - 29
     - 25
   * - Fine offset, worst of three common modes (uV)
     - 900 max
     - 1.5
     - 2.9
     - 6.3
     - 1.5
     - 0.5
     - 0.5
     - 5.9
     - 3.9
     - 1.6
     - 2.9
     - 1.5
     - 2.9
     - 2.4
   * - Coarse decision, 3 mV (ns)
     - 1.5 max
     - 0.63
     - 0.89
     - 0.89
     - 0.48
     - 0.90
     - 0.90
     - 0.64
     - 0.62
     - 0.77
     - 0.75
     - 0.78
     - 0.80
     - 0.63
   * - Input switch resistance (ohm)
     - 10 max
     - 4.3
     - 4.4
     - 6.6
     - 4.7
     - 4.5
     - 6.7
     - 5.6
     - 2.5
     - 3.4
     - 5.6
     - 3.8
     - 6.2
     - 3.3
   * - Input time constant (ns)
     - 0.6 max
     - 0.527
     - 0.594
     - 0.639
     - 0.527
     - 0.523
     - 0.563
     - 0.618
     - 0.555
     - 0.511
     - 0.550
     - 0.518
     - 0.562
     - 0.572
   * - Plate-switch gate above its tap (V)
     - 0.9 min
     - 1.57
     - 1.43
     - 1.42
     - 1.69
     - 1.38
     - 1.38
     - 1.42
     - 1.43
     - 1.41
     - 1.40
     - 1.41
     - 1.40
     - 1.76
   * - Tap disturbance (mV)
     - none
     - 7.7
     - 5.3
     - 6.0
     - 8.6
     - 4.4
     - 4.9
     - 6.7
     - 5.6
     - 4.9
     - 5.8
     - 5.5
     - 6.2
     - 9.4
   * - Hold switch resistance (ohm)
     - none
     - 135
     - 448
     - 116
     - 76
     - 450
     - 116
     - 73
     - 168
     - 745
     - 117
     - 143
     - 75
     - 726
   * - Hold equalisation, sampler load (ns)
     - none
     - 1.37
     - 2.29
     - 1.32
     - 1.00
     - 2.21
     - 1.28
     - 0.97
     - 1.39
     - 2.74
     - 1.29
     - 1.31
     - 0.98
     - 2.97
   * - Hold equalisation, 20 pF (ns)
     - none
     - 4.96
     - 9.45
     - 5.28
     - 3.21
     - 7.57
     - 4.24
     - 3.77
     - 5.51
     - failed
     - 4.71
     - 4.72
     - 3.49
     - failed
   * - Largest device voltage (V)
     - 2.1 max
     - 2.162
     - 2.215
     - 2.186
     - 2.087
     - 2.188
     - 2.160
     - 2.068
     - 2.093
     - 2.095
     - 2.071
     - 2.204
     - 2.159
     - 2.275
   * - CLK to all decided (ns)
     - none
     - 1.34
     - 2.05
     - 1.85
     - 1.04
     - 2.04
     - 1.84
     - 1.39
     - 1.41
     - 1.80
     - 1.61
     - 1.70
     - 1.61
     - 1.31
   * - Tracking length (ns)
     - 3.3 min
     - 3.77
     - 3.16
     - 3.20
     - 4.04
     - 3.17
     - 3.21
     - 3.60
     - 3.61
     - 3.23
     - 3.35
     - 3.51
     - 3.46
     - 3.94
   * - Track and hold non-overlap (ns)
     - 0 min
     - 0.14
     - 0.21
     - 0.20
     - 0.11
     - 0.21
     - 0.20
     - 0.15
     - 0.14
     - 0.19
     - 0.18
     - 0.17
     - 0.17
     - 0.13
   * - Fine-signal crossings
     - 63 min
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
   * - Worst crossing error (LSB)
     - 0.5 max
     - 0.08
     - 0.02
     - 0.27
     - 0.26
     - 0.02
     - 0.30
     - 0.25
     - 0.02
     - 0.02
     - 0.26
     - 0.02
     - 0.27
     - 0.04
   * - Least fine-signal slope (mV/LSB)
     - 9.5 min
     - 6.98
     - 12.38
     - 4.35
     - 3.41
     - 9.26
     - 3.04
     - 4.37
     - 12.42
     - 10.77
     - 3.77
     - 11.06
     - 3.83
     - 13.15
   * - Power-down supply current (uA)
     - 2 max
     - 
     - 
     - 
     - 0.25
     - 
     - 
     - 0.18
     - 
     - 
     - 
     - 
     - 
     - 

No block stops working at a crossed corner. Every fine and coarse comparator
decides and holds its decision, the clock generator keeps its phase order with
at least 0.13 ns of non-overlap, the input switch closes at 6.8 ohm or less,
every booster lifts its plate-switch gates at least 1.37 V above their tap,
the folders keep all 63 crossings within 0.30 LSB of their line, and the
power-down current is 0.18 uA. The offset bench has no mismatch and finds
less than 7 uV everywhere, so it shows only that no corner unbalances the
comparator. The following failed or missed a limit at a crossed corner:

#. The 20 pF case of ``samp_hold`` fails at sf_cold and at ss_hv_cold, because
   its measure finds no point within 2 mV before the run ends. At 11.99 ns,
   v(a6) - v(b6) is still 2.50 mV at sf_cold and 5.45 mV at ss_hv_cold,
   against 1.46 mV at ss_cold, where it comes within 2 mV at 9.45 ns. The hold
   switch is the cause. At 1.1 V it measures 745 ohm at sf_cold and 727 ohm at
   ss_hv_cold, against 448 ohm at ss_cold. At sf_cold the PMOS that carries
   most of the current is weak. At ss_hv_cold the PMOS well sits on AVDD while
   its gate still swings only to 0 V, so the higher supply adds body effect
   and no drive, and the 4 um NMOS cannot make up the difference. With the
   sampler's own load the top plates equalise in 2.74 ns and 2.97 ns, within
   the 4.8 ns of hold, so only the bench's 20 pF case runs out of time.

#. The largest device voltage of ``samp_stress`` exceeds the 2.1 V of row
   r11_stress at five crossings: 2.275 V at ss_hv_cold, 2.204 V at fs_cold,
   2.188 V at ss_fastrc_cold, 2.160 V at ss_fastrc_hot and 2.159 V at fs_hot.
   It exceeds the limit at the locked tt, ss_cold and ss_hot as well (2.162,
   2.215 and 2.186 V), but the row is judged at ff_hot alone, where it is
   2.087 V. In every case the device is the cascode MCAS of the positive input
   switch (input at 1.55 V), from its drain on the switch gate to its source
   on MID, about 0.1 ns after TRK starts to fall at every track end (for
   example 5.30, 25.30 and 65.30 ns). At ss_hv_cold at 65.30 ns the switch
   gate is still at 3.260 V while MOFF has pulled MID down to 0.985 V (TRKB
   at 1.50 V), which leaves 2.275 V across MCAS. At the peak at ff_hot, MID
   is still at 1.122 V and the switch gate at 3.209 V. The voltage is highest
   with slow NMOS, in the cold and at the high supply.

#. The input time constant of ``samp_bootsw`` is 0.618 ns at ff_slowrc_hot,
   above the 0.6 ns of R18, where the high capacitors load the switch. The
   locked ss_hot already gives 0.639 ns.

#. The tracking phase of ``clkgen_phases`` is shorter than 3.3 ns at
   ss_fastrc_cold (3.17 ns), ss_fastrc_hot (3.21 ns) and sf_cold (3.23 ns).
   None is shorter than at the locked ss_cold (3.16 ns).

#. The least fine-signal slope of ``fold_dc`` is below the 9.5 mV per LSB of
   row r5_slope at every hot crossing, as at the locked tt, ss_hot and ff_hot.
   ss_fastrc_hot gives 3.04 mV per LSB, below every locked corner (the lowest
   is 3.41 at ff_hot). ss_fastrc_cold gives 9.26 mV per LSB, where ss_cold
   meets the row with 12.38. The low load resistors lower the folder gain.
   The fine nodes sit at 1.128 V at ss_fastrc_cold against 0.970 V at ss_cold,
   which shows the smaller drop across the loads.
