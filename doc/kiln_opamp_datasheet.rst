.. kilnsize datasheet -run build/signoff/opamp: generated from the signoff run, do not edit
.. ------------------------------------------------------------------
.. kiln_opamp_datasheet.rst   kiln_opamp datasheet
.. ------------------------------------------------------------------

===============================================
kiln_opamp two-stage CMOS operational amplifier
===============================================

1. Description
==============

kiln_opamp is a two-stage Miller operational amplifier for SKY130 at a 1.8 V supply. The first
stage is an NMOS input pair with a PMOS current-mirror load. The second stage is a class-AB
common-source output stage (MP and MN), whose gates are joined by a floating battery, RF
bypassed by CF. A replica servo sets the battery current, so the output stage holds its
quiescent current at every corner of the specification table; at ss, -40 C and 1.62 V the servo
saturates and it does not (signoff/pending). The amplifier is compensated by the Miller
capacitor C_C with the nulling resistor R_Z.

The layout is drawn in Magic from the sizes alone. Every transistor and resistor has a guard
ring of its own, the input pair and the mirror are each placed in ABBA order between dummies,
and the MIM capacitors are placed in columns over the transistor rows.

2. Pins
=======

The pins, in the order of the subcircuit's ports, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 50

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - positive supply, 1.8 V
   * - VSS
     - ground
     - ground, 0 V, and the substrate tie
   * - INP
     - input
     - non-inverting input; the input range is given in section 3
   * - INN
     - input
     - inverting input
   * - OUT
     - output
     - output, rail to rail in open loop; a follower's output stays inside the input range
   * - IBIAS
     - input
     - bias reference, sinks 10 uA fed from VDD

3. Operating conditions
=======================

Every figure of this datasheet was measured by signoff on the extracted netlist of kiln_opamp,
with wire resistance and capacitance. A row of the specification (signoff/opamp.limits.toml)
must hold at each of its corners, which are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 12 24

   * - Corner
     - Process
     - Temperature (C)
     - Supply (V)
     - Resistors and capacitors
   * - tt
     - tt
     - 27
     - 1.8
     - typical
   * - ss_hot
     - ss
     - 125
     - 1.8
     - high
   * - ff_cold
     - ff
     - -40
     - 1.8
     - low

The rows are measured at a supply of 1.8 V only. At ss, -40 C and 1.62 V the amplifier misses
dc_gain and phase_margin and rings (signoff/pending).

The input range of the unity-gain follower with the specification's load is read from the icmr
bench (benches/icmr.sp) of the same run. The followed range is where the bench finds OUT within
10 mV of INP. The sizing tool's reported range is where M5 and M1 stay in saturation, with 50 mV
more across M1 at the top; the rows icmr_low_inside and icmr_high_inside hold it inside the
followed range. Both ranges at each corner, and the part common to every corner, are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - Corner
     - Followed, low (V)
     - Followed, high (V)
     - Reported, low (V)
     - Reported, high (V)
   * - tt
     - 0.328
     - 1.238
     - 0.784
     - 1.116
   * - ss_hot
     - 0.349
     - 1.300
     - 0.782
     - 1.168
   * - ff_cold
     - 0.417
     - 1.200
     - 0.784
     - 1.090
   * - every corner
     - 0.417
     - 1.200
     - 0.784
     - 1.090

The load and bias of every testbench are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 40

   * - Condition
     - Value
   * - Load resistor R_L
     - 10 kOhm to 0.9 V
   * - Load capacitor C_L
     - 10 pF to VSS
   * - Bias current
     - 10 uA from VDD into IBIAS

4. Performance
==============

Minimum, typical and maximum are taken over the corners of each row, and the typical figure is
the one at tt. The worst corner is the one nearest the limit. A row is met when every corner
reaches its limit, and a stretch row gates nothing.

4.1 Specification
-----------------

The rows of the specification table (signoff/opamp.limits.toml) are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 8 8 8 7 8 9

   * - Row
     - Description
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Worst corner
     - Status
   * - ``dc_gain``
     - open-loop DC gain at mid-rail output, R_L = 10 kOhm to 0.9 V, C_L = 10 pF
     - min 60
     - 62.95
     - 67.59
     - 69.26
     - dB
     - ss_hot
     - met
   * - ``gbw``
     - unity-gain frequency of the open-loop gain, same load
     - min 5
     - 5.653
     - 7.657
     - 9.865
     - MHz
     - ss_hot
     - met
   * - ``phase_margin``
     - phase margin of the loop gain at beta = 1, same load
     - min 60
     - 78.96
     - 82.61
     - 85.01
     - deg
     - ff_cold
     - met
   * - ``supply_current``
     - total current from VDD in unity-gain feedback at 0.9 V, bias reference included
     - max 400
     - 133.5
     - 141.3
     - 151.7
     - uA
     - ss_hot
     - met
   * - ``range_low``
     - open-loop gain with the output held at 0.2 V, relative to the gain at 0.9 V
     - min -6
     - -0.3675
     - -0.1800
     - 0.1452
     - dB
     - ff_cold
     - met
   * - ``range_high``
     - open-loop gain with the output held at 1.6 V, relative to the gain at 0.9 V
     - min -6
     - -3.431
     - -1.878
     - -1.474
     - dB
     - ss_hot
     - met
   * - ``offset_sigma``
     - input offset voltage in unity-gain feedback at 0.9 V, 40 fixed-seed mismatch samples (sigma of 40 samples at each corner)
     - max 2
     - 1.535
     - 1.575
     - 1.630
     - mV
     - ss_hot
     - met
   * - ``gbw_prediction``
     - magnitude of the difference between the sizing tool's predicted GBW and the simulated one
     - max 20
     - 7.896
     - 9.070
     - 9.981
     - \%
     - ff_cold
     - met
   * - ``pm_prediction``
     - magnitude of the difference between the sizing tool's predicted phase margin and the simulated one
     - max 20
     - 1.663
     - 2.213
     - 2.291
     - \%
     - ff_cold
     - met
   * - ``two_load_rout``
     - R_out from the two-load method at 10 kOhm and 2 kOhm against the output-impedance bench
     - max 10
     - 0.7622
     - 1.376
     - 2.619
     - \%
     - ss_hot
     - met
   * - ``two_load_aol``
     - A_OL from the two-load method against the unloaded open-loop gain
     - max 1
     - 0.05442
     - 0.1001
     - 0.1939
     - dB
     - ss_hot
     - met
   * - ``phase_margin_70``
     - phase margin at beta = 1
     - min 70
     - 78.96
     - 82.61
     - 85.01
     - deg
     - ff_cold
     - stretch, met
   * - ``psrr_1k``
     - rejection of VDD ripple at 1 kHz, unity-gain feedback
     - min 60
     - 49.18
     - 54.77
     - 55.72
     - dB
     - ss_hot
     - stretch, missed
   * - ``cmrr_1k``
     - common-mode rejection at 1 kHz
     - min 60
     - 56.29
     - 56.50
     - 56.66
     - dB
     - ss_hot
     - stretch, missed
   * - ``noise_1m``
     - input-referred voltage noise density at 1 MHz
     - max 20
     - 19.76
     - 24.85
     - 32.05
     - nV/rtHz
     - ss_hot
     - stretch, missed
   * - ``slew_rise``
     - rising output slew rate, inverting gain of -1 about 0.9 V, output step 0.4 V to 1.4 V
     - min 5
     - 5.311
     - 6.022
     - 6.785
     - V/us
     - ss_hot
     - stretch, met
   * - ``slew_fall``
     - falling output slew rate, inverting gain of -1 about 0.9 V, output step 1.4 V to 0.4 V
     - min 5
     - 5.818
     - 6.615
     - 7.446
     - V/us
     - ss_hot
     - stretch, met
   * - ``area``
     - cell area from the layout
     - max 15000
     - \-
     - 13014
     - \-
     - um2
     - layout
     - stretch, met

range_low and range_high are measured open loop, with the input common mode at 0.9 V; a
unity-gain follower reaches only its input range (section 3).

4.2 Project rows
----------------

The project's own rows (signoff/opamp.toml) check the sizing tool's predictions and the
behavioural model against the extracted cell, and bound the input range, the start-up, the
offset and the output limits. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 8 8 8 7 8 9

   * - Row
     - Description
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Worst corner
     - Status
   * - ``icmr_high_inside``
     - followed upper end of the input range minus the sizing tool's reported one
     - min 0
     - 110.5
     - 121.2
     - 131.8
     - mV
     - ff_cold
     - met
   * - ``icmr_low_inside``
     - sizing tool's reported lower end of the input range minus the followed one
     - min 0
     - 367.2
     - 456.0
     - 456.0
     - mV
     - ff_cold
     - met
   * - ``servo_settles``
     - peak-to-peak output of a follower at 0.9 V over 10 us, from 5 us after four predicted slews of the servo node past the supply ramp
     - max 100
     - 0
     - 4.200
     - 4.200
     - uV
     - tt
     - met
   * - ``systematic_offset``
     - OUT minus INP of a follower at 0.9 V without mismatch
     - min -5, max 5
     - 1.382
     - 1.619
     - 1.901
     - mV
     - ss_hot
     - met
   * - ``swing_low``
     - lowest output of an open-loop DC sweep into the load, at most the range row's 0.2 V
     - max 0.2
     - 0.01003
     - 0.01045
     - 0.01152
     - V
     - ss_hot
     - met
   * - ``swing_high``
     - highest output of an open-loop DC sweep into the load, at least the range row's 1.6 V
     - min 1.6
     - 1.785
     - 1.785
     - 1.786
     - V
     - ss_hot
     - met
   * - ``step_overshoot``
     - peak of a follower's 10 mV step at 0.9 V over its settled end, in percent of the step, with the specification's load
     - max 10
     - 0.009760
     - 0.01097
     - 0.03128
     - \%
     - ff_cold
     - met
   * - ``iq_prediction``
     - output-stage quiescent current on the extracted netlist against the sizing tool's prediction
     - max 20
     - 5.404
     - 6.831
     - 7.766
     - \%
     - ff_cold
     - met
   * - ``model_gain``
     - Verilog-A model against the extracted cell: loaded DC gain at 10 Hz
     - max 1
     - 0.0001200
     - 0.0001200
     - 0.0001200
     - dB
     - tt
     - met
   * - ``model_gbw``
     - Verilog-A model against the extracted cell: unity-gain frequency, in percent of the cell's
     - max 10
     - 0.1871
     - 0.1871
     - 0.1871
     - \%
     - tt
     - met
   * - ``model_pm``
     - Verilog-A model against the extracted cell: phase margin
     - max 5
     - 0.03243
     - 0.03243
     - 0.03243
     - deg
     - tt
     - met
   * - ``model_rise``
     - Verilog-A model against the extracted cell: rising slew rate, in percent of the cell's
     - max 10
     - 1.226
     - 1.226
     - 1.226
     - \%
     - tt
     - met
   * - ``model_fall``
     - Verilog-A model against the extracted cell: falling slew rate, in percent of the cell's
     - max 10
     - 0.8384
     - 0.8384
     - 0.8384
     - \%
     - tt
     - met
   * - ``model_low``
     - Verilog-A model against the extracted cell: lowest output of the open-loop sweep into the load
     - max 50
     - 0.3809
     - 0.3809
     - 0.3809
     - mV
     - tt
     - met
   * - ``model_high``
     - Verilog-A model against the extracted cell: highest output of the open-loop sweep into the load
     - max 50
     - 0.3923
     - 0.3923
     - 0.3923
     - mV
     - tt
     - met

5. Output resistance by two loads
=================================

The open-loop gain at R_L and at R_L/5 gives R_out and A_OL by the two-load method
(benches/twoload.sp and benches/twoload.tcl). They are compared with the output impedance Z_out
and the unloaded gain of the same run in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 12 14 14 12

   * - Corner
     - R_out, two loads (kOhm)
     - Z_out (kOhm)
     - R_out error (%)
     - A_OL, two loads (dB)
     - Unloaded gain (dB)
     - A_OL error (dB)
   * - tt
     - 66.61
     - 65.71
     - 1.376
     - 85.27
     - 85.17
     - 0.1001
   * - ss_hot
     - 77.32
     - 75.35
     - 2.619
     - 81.78
     - 81.58
     - 0.1939
   * - ff_cold
     - 56.62
     - 56.19
     - 0.7622
     - 85.73
     - 85.68
     - 0.05442

6. Planted faults
=================

Each fault of signoff/opamp.toml is planted in a copy of the project by signoff's faults check,
and must turn the named check from pass to fail. The outcomes are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 18 16 10 40

   * - Fault
     - Damage
     - Must fail
     - Outcome
     - Signoff's finding
   * - ``mnr_quarter_width``
     - MNR width times 0.25
     - spec:iq_prediction
     - caught
     - caught by spec:iq_prediction: 89.7106 % (at most 20) at ff_cold; 3 values from 87.831 to 89.711, 3 outside
   * - ``mfyr_four_length``
     - MFYR length times 4
     - spec:iq_prediction
     - caught
     - caught by spec:iq_prediction: 20.4789 % (at most 20) at ss_hot; 3 values from 0.058637 to 20.479, 1 outside
   * - ``miller_quarter``
     - CC width times 0.25
     - spec:phase_margin
     - caught
     - caught by spec:phase_margin: 29.9449 deg (at least 60) at ff_cold; 3 values from 29.945 to 40.512, 3 outside
   * - ``mp_half``
     - MP width times 0.5
     - spec:range_high
     - not caught, open
     - no item of spec:range_high went from pass to fail; see build/signoff/opamp/faults/mp_half
   * - ``m1_four_length``
     - M1 length times 4
     - spec:systematic_offset
     - caught
     - caught by spec:systematic_offset: 131.375 mV (at least -5, at most 5) at ss_hot; 3 values from 79.736 to 131.37, 3 outside
   * - ``m4_four_length``
     - M4 length times 4
     - spec:systematic_offset
     - caught
     - caught by spec:systematic_offset: 116.0507 mV (at least -5, at most 5) at ss_hot; 3 values from 80.916 to 116.05, 3 outside
   * - ``m2_quarter_width``
     - M2 width times 0.25
     - spec:systematic_offset
     - caught
     - caught by spec:systematic_offset: -153.8618 mV (at least -5, at most 5) at ss_hot; 3 values from -153.86 to -108.28, 3 outside
   * - ``model_gbw_double``
     - patch tests/faults/model_gbw_double.patch, then make model
     - spec:model_gbw
     - caught
     - caught by spec:model_gbw: 98.4827 % (at most 10) at tt
   * - ``nc_short``
     - patch tests/faults/nc_short.patch, then make redraw
     - lvs
     - caught
     - caught by lvs:kiln_opamp: res_xhigh_po: 2 in the layout, 3 in the schematic (parallel ones as one); 16 nets in the layout, 17 in the schematic; in the layout, port OUT lacks 1 res_xhigh_po end and also has 1 cap_mim_m3_1 bottom plate; unmatched nets of the schematic: nc (1 cap_mim_m3_1 bottom plate, 1 res_xhigh_po end)

mp_half is open. It stands in the pending list as follows: not caught, range_high -5.29 dB at
ss_hot against -6 with MP at half width (tt -2.71 dB, ff_cold -2.32 dB); kilnsize size predicts
-5.23 dB, the row keeps its margin at half width, and MP is not narrowed to catch the fault.

7. Area
=======

The cell size is taken from the LEF check and the area from the area row of the same run, as
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 16 16

   * - Width (um)
     - Height (um)
     - Area (um2)
     - Limit (um2)
     - Status
   * - 128.38
     - 101.37
     - 13014
     - max 15000
     - stretch, met

8. Plots
========

The plots are drawn from the waveforms of the same run.

.. figure:: kiln_opamp_bode.png
   :alt: bode
   :width: 90%

   Figure 1. Open-loop gain and phase with the specification's load at the three corners (ol bench).

.. figure:: kiln_opamp_step_small.png
   :alt: step_small
   :width: 90%

   Figure 2. Unity-gain follower with the specification's load, small input step at 0.9 V.

.. figure:: kiln_opamp_step_large.png
   :alt: step_large
   :width: 90%

   Figure 3. Unity-gain follower with the specification's load, large input step inside the input range.

.. figure:: kiln_opamp_offset.png
   :alt: offset
   :width: 90%

   Figure 4. Input offset voltage of the mismatch samples, one colour a corner (offset bench).

.. figure:: kiln_opamp_layout.png
   :alt: layout
   :width: 90%

   Figure 5. Layout of kiln_opamp as drawn by layout/kiln_opamp.tcl.

9. Signoff run
==============

This datasheet was written by kilnsize datasheet from the signoff run given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - Item
     - Value
   * - Run folder
     - build/signoff/opamp
   * - Commit
     - 8eeed35
   * - Report date
     - 2026-12-27 05:13 UTC
   * - Verdict
     - SIGNOFF OPEN opamp (not signed off): 6 passed; open: faults; not applicable: lock, goals
   * - Input files
     - all 27 equal to the project's files
