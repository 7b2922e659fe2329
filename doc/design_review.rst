.. ------------------------------------------------------------------
.. design_review.rst   findings of the design review as built
.. ------------------------------------------------------------------

=====================================
kiln_opamp design review, as built
=====================================

1. Findings of the review
=========================

The review of the first plan found nine faults. The following table gives each
one with its failing case, its severity, the fix as it stands in the project and
the file or sign-off row that covers it. Rows of ``signoff/opamp.limits.toml``
are judged by ``signoff run signoff/opamp.toml`` at tt, ss_hot and ff_cold on
the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 33 32

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - A capacitively coupled driver holds MN's current at DC, so at 0.2 V
       output MP is starved and the gain falls 9 to 12 dB below mid-rail.
     - high
     - DC-coupled class-AB driver. RF with CF in parallel sets the battery
       between X and Y, MFX and MFY carry I_F, and the replica MPR, MNR, RFR
       with the servo node sv and CS sets I_F so that MPR carries I_Q/k
       (``lib/kilnsize/topology.tcl``). The sizing solves the output stage
       from the tables with the load current added at 0.2 V and 1.6 V.
     - rows range_low and range_high (``benches/range.sp``); predicted range
       rows in ``build/opamp/predict.txt``; ``kilnsize check``
   * - 2
     - Phase margin from atan(sigma) alone misses the node-X capacitance of a
       wide MP, the right-half-plane zero and the mirror pole, and reads 62 to
       66 degrees where about 55 is true.
     - high
     - ``predict::gain`` solves the small-signal network with the sized
       devices' g_m, g_ds, C_gg and C_gd from the tables: mirror node d1, X
       with MP's gate and 50 fF of wiring, Y, the battery, the Miller branch
       CC and RZ, and the load. The sizing raises C_C until the predicted
       phase margin is 65 degrees or more at every corner. RZ is set to
       (1 + C_L/C_C)/g_m2 at tt.
     - rows phase_margin and pm_prediction (``benches/ol.sp``,
       ``benches/pred_err.tcl``); ``tests/linear.test``
   * - 3
     - M3 and M4 at MP's density give a mirror term of 2.47 mV, above the
       2 mV row.
     - high
     - M3 and M4 at L = 2 um with g_m3/g_m1 of 0.6 or less. The predicted
       sigma adds the pair, the mirror and the battery current sources (an
       error between MFX and MFY lands on X) from the kit's mismatch
       coefficients, with a target of 1.6 mV. The systematic offset is
       reported.
     - row offset_sigma, 40 samples at three corners (``benches/offset.sp``);
       vos_sigma_mv and vos_sys_mv in ``build/opamp/predict.txt``
   * - 4
     - MP sized by a fixed V_DS - V_DSsat margin is 400 um wide, and at half
       width still meets range_high, so the halved-PMOS fault passes.
     - high
     - MP is the narrowest width that meets range_high with 1 dB of margin
       and the battery floor of 0.1 V. The tool reports range_high with MP at
       half width (mp_half_high_vs_mid_db). The fault is not built yet.
     - row range_high; pending row kilnsize:fault:mp_half
   * - 5
     - A sizing fault planted in the equations is sized around (C_C quartered
       cuts the tail and keeps the phase margin).
     - medium
     - The netlist and the layout are written from sizes.tcl alone, by
       ``kilnsize netlist`` and ``layout/kiln_opamp.tcl``, with no sizing
       step. The three faults are not built yet.
     - pending rows kilnsize:fault:*
   * - 6
     - The tail has 0.18 V at ff_cold and 0.16 V at the slow cold crossing;
       M5 at MB's overdrive loses 13 to 15 % of its current.
     - medium
     - The tables carry V_SB. M5 mirrors its own diode MD5, sized for an
       overdrive of 0.1 V or less at every corner, and the pair is sized at
       g_m/I_D = 20. V_DS - V_DSsat of every device is reported at every
       corner. The crossing study is not built yet.
     - headroom table in ``build/opamp/predict.txt``; pending row
       kilnsize:study:crossings
   * - 7
     - A sweep from V_DS = 0 fails the monotonic check with noise, and a
       truncated table passes.
     - medium
     - V_DS starts at 50 mV, I_D must rise with V_GS above 1 nA per um, the
       full grid and the header are required, and any ngspice error fails.
     - ``tests/tables.test``
   * - 8
     - Fault builds that size again put CI near 51 minutes.
     - medium
     - Fault builds reuse the tables and skip the self-check. Each CI step
       is timed and the times are in the README.
     - ``.ci/run`` log
   * - 9
     - A full-scale VGA co-simulation leaves the op-amp's input range at
       gains 1 and 2.
     - medium
     - The VGA is not built yet. Its benches must stay inside each code's
       input range.
     - pending rows vga:*

2. Cases of the second review
=============================

The second review read the plan and the specification. Each case was run as
the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Case
     - Result
   * - 1
     - The upper end of the input range is stated from X, but M1 runs out of
       headroom against the mirror diode first.
     - The case held. A follower DC sweep of the schematic at tt failed
       (output more than 10 mV from the input) above about 1.28 V, while
       V_X + V_tn gave about 1.5 V. The tool now states the upper end as
       min(V_X, V_d1) + V_GS1 - V_DSsat1 - 50 mV. The project row
       icmr_high_inside of ``signoff/opamp.toml`` (``benches/icmr.sp``)
       checks at every corner that the followed range reaches the stated
       end, and icmr_low_inside does the same for the lower end.
   * - 2
     - A VGA transmission gate nearly turns off at 1.1 V in ff_cold, which
       puts a pole near the crossover at gain 1.
     - The case held in kind. A gate of one nfet and one pfet, each
       1 um / 0.15 um, at ff_cold had 9.7, 28, 16 and 9.6 kOhm at 0.9, 1.0,
       1.1 and 1.2 V (schematic, single run). The worst is 28 kOhm rather
       than 100 kOhm, but with 0.3 pF on INN that is a pole near 19 MHz,
       about 28 degrees at a 10 MHz crossover. The VGA is not built yet.
       The rule (gates sized from their on-resistance over each code's
       input range at every corner, and a loop phase margin bench of at
       least 60 degrees per code) stands in the pending row
       kilnsize:vga:gate_phase.

3. Findings while building
==========================

The following faults were found in the first built version and fixed in the
circuit or the benches. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Case
     - Fix and coverage
   * - 1
     - The servo loop was unstable. A power-up transient of the follower at
       tt left OUT swinging between 0.901 and 0.910 V 100 us after the
       supply settled, with sv moving between 0.59 and 0.70 V. An AC loop
       gain with the loop broken at sv gave 53 dB, a unity-gain frequency of
       17.6 MHz and a phase margin of about -13 degrees. The DC benches did
       not show it, because an operating point does not oscillate. The path
       from sv through MFYR into YR is positive feedback once the MFC-MFD
       mirror lags.
     - ``predict::servo`` solves the servo loop with both paths, and the
       sizing adds servo capacitor units until its phase margin is 60
       degrees or more at every corner (MFY, MFYR and MFC at 2 um / 4 um,
       I_F at most 8 uA). ``kilnsize check`` compares the prediction with
       the broken-loop AC run (``benches/servo.sp``), and the project row
       servo_settles (``benches/startup.sp``) limits the output ripple after
       power-up to 100 uV at every corner.
   * - 2
     - From all nodes at 0 V, Newton does not converge on this cell, and
       gmin stepping ended, in about one run in a hundred, at states outside
       the rails (Y near 200 V through the resistors' substrate model, XR
       near -1800 V). Such runs gave offsets of 57 and 846 mV.
     - Every DC bench sets a nodeset near the tt operating point. At ff_cold
       the runs still fall back to gmin stepping from it. In the sign-off
       run of this commit all 120 offset samples ended inside the rails.
       A run that ends outside them fails its row, because the benches check
       that OUT sits at its level.
   * - 3
     - With ngspice's default tolerance the follower's offset moved by about
       0.5 mV between two correct solutions of the same sample.
     - The offset and supply benches run with reltol = 1e-6.
   * - 4
     - The icmr bench swept on past the end of the range, where the follower
       no longer follows. With MFYR at four times its length, a Newton step
       above 1.26 V at ff_cold overflowed the body model of a resistor
       (1.2e187 out of range for ^), and the run was void although both ends
       had been found.
     - Each sweep of ``benches/icmr.sp`` ends at a breakpoint on its first
       point that misses by more than 10 mV. A follower that misses at
       0.9 V, or a sweep that ends inside the range, fails with one Error
       line that names the case. ``tests/icmr.test`` runs these cases on the
       built schematic.
   * - 5
     - With wire resistance extracted, one point of the downward icmr sweep
       at ss_hot (0.66 V) converged to a state 40 mV off while its neighbours
       followed within 2 mV, so the lower end read 0.665 V. With "c"
       extraction and reltol = 1e-6, the points at 0.47 V and 0.46 V of the
       same sweep converged to states with X at -0.71 V and 5.8 V, and the
       lower end read 0.475 V. In both cases the follower follows through
       these points and down to the end of the sweep at 0.3 V.
     - The icmr bench runs with reltol = 1e-6, with which the ss_hot sweep on
       the rc netlist follows to 0.3 V. A sweep that puts OUT, X, Y, XR, YR
       or sv more than 0.1 V outside the rails fails with one Error line, so
       a false state no longer shortens the range. On the "c" netlist the
       ss_hot run fails that way.
