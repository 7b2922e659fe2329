.. ------------------------------------------------------------------
.. characterisation.rst   two-load characterisation of kiln_opamp
.. ------------------------------------------------------------------

========================================
kiln_opamp characterisation from loads
========================================

1. Two-load method
==================

1.1 Method
----------

An amplifier whose output is a source A_OL v_in behind R_out gives, at a
resistive load R_L, the gain

    A = A_OL R_L / (R_L + R_out)

Two gains A_1 and A_2 at two loads R_L1 and R_L2 give the two unknowns:

    R_out = R_L1 R_L2 (A_1 - A_2) / (A_2 R_L1 - A_1 R_L2)

    A_OL  = A_1 (R_L1 + R_out) / R_L1

This is the method of *Single-Ended operational amplifiers*, section
"Example ADA4628 (Analog Devices)". ``kilnsize twoload A1_DB RL1 A2_DB RL2``
solves it (``report::twoload_solve`` in ``lib/kilnsize/report.tcl``), and the
twoload bench's post script ``benches/twoload.tcl`` calls the same procedure.

1.2 Worked example
------------------

The notes' data sheet gives 140 dB at 10 kOhm and 132 dB at 2 kOhm.
``tclsh bin/kilnsize twoload 140 10e3 132 2e3`` on this commit printed:

.. code-block:: text

   rout_ohm = 6076
   aol_db = 144.1

The notes give about 6 kOhm and 144 dB.

1.3 Phase margin against sigma
------------------------------

``tclsh bin/kilnsize sigma`` on this commit printed the phase margin of a
two-pole loop at beta = 1 for f2 = sigma GBW:

.. code-block:: text

   sigma = 0.5  pm_deg = 26.6
   sigma = 1    pm_deg = 45.0
   sigma = 2    pm_deg = 63.4
   sigma = 3    pm_deg = 71.6
   sigma = 5    pm_deg = 78.7

2. kiln_opamp at two loads
==========================

2.1 Conditions
--------------

``benches/twoload.sp``: open loop, INP at 0.9 V, INN held by the DC servo of
the ol bench (1 GOhm from OUT, 1 F to ground), C_L = 10 pF, R_L to 0.9 V.
Every figure is read from an AC analysis at 1 Hz.

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - Figure
     - Set-up
   * - gain_rl1_db
     - R_L = 10 kOhm, AC drive on INP
   * - gain_rl2_db
     - R_L = R_L1 / 5 = 2 kOhm, AC drive on INP
   * - gain_open_db
     - R_L at 1e15 Ohm, AC drive on INP
   * - zout_ohm
     - R_L at 1e15 Ohm, INP at AC ground, 1 A AC into OUT
   * - rout_ohm, aol_db
     - ``report::twoload_solve`` of the two loaded gains
   * - rout_err_pct
     - magnitude of rout_ohm - zout_ohm, in percent of zout_ohm (row
       two_load_rout, at most 10 %)
   * - aol_err_db
     - magnitude of aol_db - gain_open_db (row two_load_aol, at most 1 dB)

At 1 Hz the servo's loop gain is the open-loop gain over 6.3e9, below 1e-5,
and the dominant pole of the unloaded amplifier lies near 470 Hz at tt (GBW
of 8.35 MHz predicted over an unloaded gain of 85 dB), so each figure is its
DC value to within 1e-5.

2.2 Figures on the extracted netlist
------------------------------------

``signoff run signoff/opamp.toml`` in the CI run of d793cad, on the
extracted netlist with wire resistance (parasitics = "rc"), printed:

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 10 10 10 10 10

   * - Corner
     - A at 10 kOhm (dB)
     - A at 2 kOhm (dB)
     - R_out, two loads (kOhm)
     - Z_out, bench (kOhm)
     - rout_err_pct (%)
     - A_OL, two loads (dB)
     - Unloaded gain (dB)
     - aol_err_db (dB)
   * - tt
     - 67.64
     - 54.63
     - 65.93
     - 65.03
     - 1.37
     - 85.25
     - 85.15
     - 0.10
   * - ss_hot
     - 62.89
     - 49.75
     - 76.59
     - 74.61
     - 2.66
     - 81.64
     - 81.44
     - 0.20
   * - ff_cold
     - 69.35
     - 56.49
     - 55.87
     - 55.45
     - 0.75
     - 85.72
     - 85.67
     - 0.05

Both rows are met at all three corners, with the least margin at ss_hot.

2.3 Prediction and a hand calculation
-------------------------------------

The sizing tool predicts the unloaded gain and Z_out from its small-signal
network of the whole cell, unloaded, at 1 Hz (``predict::output``), and
``kilnsize check`` compares them with the twoload bench on the schematic.
At DC only MP and MN load OUT, as RZ leads to C_C alone, so the predicted
Z_out is 1/(g_ds,MP + g_ds,MN). ``make check`` in the CI run of d793cad
printed (``build/check/check.txt``):

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14

   * - Corner
     - Z_out predicted (kOhm)
     - Z_out, schematic (kOhm)
     - Unloaded gain predicted (dB)
     - Unloaded gain, schematic (dB)
   * - tt
     - 59.11
     - 60.08
     - 85.00
     - 85.16
   * - ss_hot
     - 72.41
     - 70.47
     - 81.91
     - 81.58
   * - ff_cold
     - 47.18
     - 50.13
     - 85.00
     - 85.64

``kilnsize check`` fails where Z_out lies more than 20 % or the unloaded gain
more than 2 dB from the schematic's figure.

The hand calculation of ``tests/twoload.test`` (test hand-rout) reads g_ds of
MP and MN from the tt table at the current density I_Q / W of the tool's
operating point (I_Q = 59.3 uA, W = 222.9 um each, V_DS = 0.9 V): 3.12e-8 S
and 4.47e-8 S per um, 1.69e-5 S in all, so R_out = 59.1 kOhm. The bench on
the schematic at tt gives 60.08 kOhm, and the extracted netlist 65.03 kOhm.
Of the 8 % between schematic and extracted netlist, about 3 % goes with the
lower I_Q of the extracted cell (55.66 uA against 57.23 uA in MP at tt in
the same run), as g_ds grows with the drain current; the rest was
not examined.

2.4 What sets the two-load error
--------------------------------

The servo holds OUT at 0.9 V less the systematic offset, 1.67 mV at tt on
the schematic, and the load returns to 0.9 V, so the 2 kOhm load carries
0.8 uA of DC current, which moves the output stage's operating point
between the two gain runs. A copy of the bench's run deck at tt on the
schematic with the load's return moved to the output's own DC level (one
``alter @vmid[dc]`` after the operating point, run once here and not part of
the bench) gave 68.2525 and 55.3259 dB, and from them R_out = 60.08 kOhm and
A_OL = 85.16 dB, equal to Z_out and the unloaded gain within the four
digits printed. With the return at 0.9 V, as the bench has it, the schematic
gives 1.54 % and 0.11 dB at tt.
