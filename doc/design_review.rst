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
       devices' g_m, g_ds, C_gg, C_gd and transcapacitance from the tables:
       mirror node d1, X with MP's gate and 50 fF of wiring, Y, the battery,
       the Miller branch CC and RZ, and the load. C_C is at least four times
       the node-X capacitance, R_Z puts its zero on f2 at tt
       (1/g_m2 + 1/(2 pi f2 C_C)), and the sizing loop raises sigma until
       the predicted phase margin is the row plus 5 degrees or more at every
       corner.
     - rows phase_margin and pm_prediction (``benches/ol.sp``,
       ``benches/pred_err.tcl``); ``tests/linear.test``
   * - 3
     - M3 and M4 at MP's density give a mirror term of 2.47 mV, above the
       2 mV row.
     - high
     - M3 and M4 at L = 1 um or more with g_m3/g_m1 of 0.6 or less. The
       predicted sigma adds the pair, the mirror and the battery current
       sources (an error between MFX and MFY lands on X) from the kit's
       mismatch coefficients, with a target of 1.6 mV. The pair's area and
       the battery sources' length are sized for their shares of it, and the
       loop enlarges the pair where the sum still passes. The systematic
       offset is reported.
     - row offset_sigma, 40 samples at three corners (``benches/offset.sp``);
       vos_sigma_mv and vos_sys_mv in ``build/opamp/predict.txt``
   * - 4
     - MP sized by a fixed V_DS - V_DSsat margin is 400 um wide, and at half
       width still meets range_high, so the halved-PMOS fault passes.
     - high
     - MP and MN start at the narrowest equal width that holds the battery
       floor, and each is widened only where its range row misses by the
       1 dB margin. The tool reports range_high with MP at half width
       (mp_half_high_vs_mid_db). The fault is built and is not caught:
       range_high at half width is -5.29 dB at ss_hot against the row's
       -6 dB (CI run of 8e0e7ff).
     - row range_high; fault mp_half; pending row opamp:faults:mp_half
   * - 5
     - A sizing fault planted in the equations is sized around (C_C quartered
       cuts the tail and keeps the phase margin).
     - medium
     - The netlist and the layout are written from sizes.tcl alone, by
       ``kilnsize netlist`` and ``layout/kiln_opamp.tcl``, with no sizing
       step. The sizing faults miller_quarter and mp_half damage the built
       sizes.tcl and redraw. The layout fault nc_short patches a copy of
       the generator so that RZ is drawn shorted.
     - faults miller_quarter, mp_half and nc_short, ``tests/faults.test``
   * - 6
     - The tail has 0.18 V at ff_cold and 0.16 V at the slow cold crossing;
       M5 at MB's overdrive loses 13 to 15 % of its current.
     - medium
     - The tables carry V_SB. M5 mirrors its own diode MD5, sized for an
       overdrive of 0.1 V or less at every corner, and the pair runs at 0.8
       of its weak-inversion g_m/I_D, or lower for the slew row only where
       the tail keeps 0.1 V beyond V_DSsat at every corner. V_DS - V_DSsat
       of every device is reported at every corner and named crossing. The
       crossing study is not built yet.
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
     - Fault builds damage the built sizes.tcl and run ``make redraw``,
       which redraws the netlist and the layout without sizing or
       self-checking. Each CI step is timed and the times are in the README.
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

3. Findings of the sizing-procedure review
==========================================

The review of the sizing procedure found five more faults. The following
table gives each one with the fix as it stands in the project and what covers
it. The sizing is ``sizing::size`` in ``lib/kilnsize/sizing.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 33 32

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 10
     - The square law with raw thresholds gives the output devices a
       negative overdrive near the battery floor, and V_DSsat as the
       overdrive over-predicts g_m2 by 1.7.
     - high
     - MP and MN take their g_m from the tables. The output-stage density
       is solved from the battery floor by the notes' square-law relation,
       with V_t = V_GS - 2 I_D/g_m and beta = g_m^2/(2 I_D) fitted again at
       each new density until it settles (``sizing::stage_density``). The
       tool reports I_Q by the square law with V_t and beta fitted at the
       replicas (iq_square_ua), by the tables (iq_ua) and, after ``kilnsize
       check``, by simulation (iq_sim_ua), with V_GSp(0), V_GSn(0) and V_F.
     - ``tests/predict.test`` (hand-worked fit and square law); project row
       iq_prediction on the extracted netlist at every corner
       (``benches/iq.tcl``); iq_ua in ``kilnsize check``
   * - 11
     - The battery of the first output stage fell to 0.03 V at ss -40 C
       and below zero at 1.62 V, found only after layout.
     - high
     - The tables are swept at the named crossings ss_cold and ff_hot_low
       (``spec::crossings``), and the density holds V_F at 0.1 V or more at
       the locked corners and 0.02 V or more at the crossings. The crossings
       are reported beside the corners and self-checked with the op bench.
     - crossing columns of ``build/opamp/predict.txt``; pending row
       kilnsize:study:crossings
   * - 12
     - The first step needed R_Z and the node-X capacitance of later steps.
     - medium
     - Input stage, sigma, output stage, R_Z and the phase prediction form
       one pass, and the passes repeat under a pass limit until no target
       asks for a change. A loop that does not settle stops with a message
       that gives sigma and the worst phase margin.
     - ``tests/sizing.test`` (a pass limit of 1 stops the reference)
   * - 13
     - Slew does not follow the tail current at a fixed GBW.
     - medium
     - The slew row caps the pair's g_m/I_D at 4 pi f0/SR at the slow corner,
       checked once against the tail's headroom. The slew bench is not
       built yet.
     - pending rows kilnsize:stretch:slew_*
   * - 14
     - Eight members with a full self-check take 11 to 13 CPU minutes.
     - medium
     - The members are sized in parallel, and their self-check runs the ol
       and range benches at the three locked corners only.
     - ``make family``; CI times in the README

4. Findings while building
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
     - Every DC bench sets a nodeset near the tt operating point. A Newton
       start from it still ended outside the rails once, in offset sample 19
       at ff_cold of the re-sized amplifier (Y at 197 V, 725 mV of offset).
       Every DC bench now checks X, Y, d1 and tail against the rails after
       its operating point, solves again by gmin stepping from the same
       start where one is outside, and fails where it still is.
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
     - ``benches/icmr.sp`` finds each end by bisection of operating points
       and never solves past the first point that misses. A follower that
       misses at 0.9 V fails with one Error line that names the case.
       ``tests/icmr.test`` runs these cases on the built schematic.
   * - 5
     - With wire resistance extracted, one point of the downward icmr sweep
       at ss_hot (0.66 V) converged to a state 40 mV off while its neighbours
       followed within 2 mV, so the lower end read 0.665 V. With "c"
       extraction and reltol = 1e-6, the points at 0.47 V and 0.46 V of the
       same sweep converged to states with X at -0.71 V and 5.8 V, and the
       lower end read 0.475 V. In both cases the follower follows through
       these points and down to the end of the sweep at 0.3 V.
     - The icmr bench runs with reltol = 1e-6. An operating point that puts
       OUT, X, Y or sv more than 0.1 V outside the rails is solved again by
       gmin stepping and fails with one Error line where it stays outside,
       so a false state no longer shortens the range.
   * - 6
     - The predicted second pole (the 135-degree point of the open loop)
       read 44 MHz where the schematic gave 29 MHz at tt. At 40 MHz node X
       lagged the schematic by 12.6 degrees: the pair and the mirror, near a
       half of their transit frequency, carry a drain current that lags the
       gate by the drain's share of the channel charge.
     - The tables carry the transcapacitance cm = dQg/dVd - dQd/dVg, and
       ``predict::gain`` and ``predict::servo_gain`` lag every
       transconductance by j w cm. The predicted f2 then came within 7 % of
       the pole bench (``benches/pole.sp``), which ``kilnsize check`` runs at
       every corner.
   * - 7
     - A pfet of 6.98 um in two fingers at L = 1 um stopped ngspice with a
       negative vsat. The kit's models take the bin of the total width (5
       to 7 um) and extrapolate its width terms to the 3.49 um finger.
     - ``netlist::write`` writes one instance of nf = 1 for each finger, as
       Magic extracts it and as the tables were swept, so each finger takes
       its own bin. LVS merges the fingers again.
   * - 8
     - The sized reference left V_F at 0.09996 V at ff_cold, under the
       floor of 0.1 V, because the square-law density sat exactly at the
       floor and the servo settles 44 uV lower.
     - The loop widens both output devices by 2 % where a locked corner's
       predicted V_F is under the floor. Found by ``tests/sizing.test``
       (size-battery).
   * - 9
     - The one-scan check of a table line let a row of type nmos or nfe
       through.
     - A line whose first field is not nfet or pfet goes to the field
       checks, which name it. Found by ``tests/tables.test``.
   * - 10
     - The GBW at the slow corner swung between 5.8 and 6.2 MHz around its
       6 MHz target on every pass for the cl_30p member, because the tail
       takes whole fingers of its diode.
     - The GBW at the slow corner may lie from f0 to 10 % above it.
   * - 11
     - On the netlist with wire resistance, the re-sized reference read
       85 dB of DC gain at tt against 69.5 dB on the schematic, and
       range_high -13.9 dB. Setting the wires of VDD and VSS to 1 mOhm
       in a copy of the extracted netlist gave 69.5 dB again. The output
       devices' current shared the supply tracks of the bias devices and fed
       the output back into the first stage.
     - The layout places MP and MN in the first row, under the VDD rail, on
       supply tracks of their own. The extracted gain then read 69.1, 62.8
       and 71.2 dB at tt, ss_hot and ff_cold (``signoff sim`` of ol), and
       range_high -1.8, -3.8 and -1.4 dB.
   * - 12
     - PSRR and CMRR at 1 kHz read 49 to 56 dB against the rows' 60 dB. In
       the small-signal network of the whole cell, setting g_ds of M1 equal
       to that of M2 raised the predicted CMRR of the reference of the
       previous build (M1 and M2 at 64 um / 4 um) from 53 to 74 dB at tt
       (81 dB at ss_hot) and its PSRR from 53 to 79 dB at tt. Both rows are set by the unequal V_DS of M1 and M2
       (d1 sits one V_SG of M3 below VDD, X one V_SG of MP), not by the tail.
       A longer pair did not help: a sizing pass with the pair at 8 um
       predicted 48 dB of CMRR.
     - The mirror widens towards V_SG3 = V_SGp while a rejection row misses,
       inside its pole bound and g_m3/g_m1 of 0.6. For the reference the
       bound stops it first, at 55.7 dB of CMRR, and the mirror keeps the
       width of the offset rule, so the width buys nothing. Both rows are
       reported as missed with their figures.
   * - 13
     - The input noise at 1 MHz read 31.9 nV/rtHz at ss_hot against 20. Of
       the noise power, the pair takes about a half, the battery sources
       MFC, MFY, MFD and MFX about two fifths (flicker a quarter of MFC's
       and MFY's) and the mirror the rest. Raising g_m1 through C_C at the
       same GBW reaches the row only past the supply row (the loop stopped
       at about 460 uA).
     - The noise target is dropped and the row is reported as missed. The
       kit's resistor models add no noise in ngspice, so the prediction
       leaves RF, RFR and RZ out as the bench does. Two trials were not
       kept. With the battery sources held at 4 um (their flicker noise
       falls as 1/L^2 at the same g_m/I_D) and C_C raised until the target
       held, the reference predicted 14.9 nV/rtHz at ss_hot with a 168 uA
       tail of 1.1 mm and 280 uA from the supply. Its extracted netlist held
       22102 elements against 11738, and one slew run of signoff took over
       20 minutes. With C_C bounded at twice the C_C of the pole split, the
       prediction was 22.8 nV/rtHz, and the extracted cell missed the
       gbw_prediction row (27.8 % at ff_cold) at 145564 um2.
   * - 14
     - With the table length of 8 um the battery sources took 8 um for their
       share of the offset, and the servo loop kept 36 degrees with six
       capacitor units.
     - The battery sources stay at 4 um or less (source_length).
   * - 15
     - At the low-supply crossing ff_hot_low, MFC sat 49 mV out of
       saturation below fd, and the self-check read I_Q 21.7 % under the
       prediction (55.8 against 60.4 uA after the fix below, 49.6 before).
     - MFX, MFXR and MFD widen together until MFC keeps 0.02 V of headroom
       at every corner and crossing. I_Q at ff_hot_low then came within
       8.1 % of the schematic.
   * - 16
     - ngspice starts two threads for its device models whatever
       OMP_NUM_THREADS says. A slew run took 184 % of a core, and 99 % with
       num_threads set to 1, with the same figures.
     - The table sweep and the self-check write ``set num_threads=1`` into
       the .spiceinit of each run folder, the iq bench sets it in its
       control block, and signoff/opamp.toml gives it to every bench run
       ([spice] init).
   * - 17
     - The two-load method on the amplifier read R_out 1.5 % above the
       output impedance at tt on the schematic (2.7 % at ss_hot). The servo
       holds OUT at 0.9 V less the systematic offset, and each load returns
       to 0.9 V, so the 2 kOhm load carries about 1 uA of DC current and
       the output stage sits at another operating point in the second gain
       run.
     - The bench keeps the specification's return at 0.9 V, and both rows
       are met with the error as it is (doc/characterisation.rst, section
       2.4). With the return at the output's own DC level, in a copy of the
       run deck, the two agreed within the four digits printed.
   * - 18
     - ``check::judge`` divided two figures written as whole numbers as
       integers, so 72060 against 60000 read 0 % and passed.
     - The relative error is taken in reals (test judge-whole-numbers in
       ``tests/check.test``).
   * - 19
     - The layout of 0b664d5 was a strip of 204 um by 338 um (69205 um2)
       against the 15000 um2 area row. The eleven MIM units (about
       9700 um2 of cells) stood beside the transistors, because the hook-up
       ran on metal3 stubs and trunks, where the bottom plates lie. The tail
       M5 was one unit of 44 fingers, 190 um long, every pin label stood in
       the top left corner, and the cell had no supply rails.
     - The hook-up stays on metal1 and metal2 (metal2 stubs and trunks,
       metal1 tracks), so the capacitors stand in columns over the rows and
       trunks. Rows are filled tallest unit first, and a transistor wider
       than 50 um is drawn in parts. A p+ ring on VSS closes round the cell,
       VDD and VSS run as metal2 rails along the top and bottom edges, and
       the signal pins end at the left and right edges (README section 3).
       The outline is 128.4 um by 101.4 um (13014 um2). Covered by the
       area row of ``signoff run`` and by ``tests/layout_check.test``, which
       checks the ring of every unit and capacitor array, the pins and the
       rails.
   * - 20
     - In the first drawing of that floor plan, Magic grew the p+ implant of
       the outer ring 0.125 um past the tap, and so past the ends of the
       rails and of the signal pins, which then ended short of the cell's
       boundary. Found by the pin check of ``layout/check_layout.py``.
     - The ring stands 0.15 um inside the rails' ends (tests built-1 and
       built-11 of ``tests/layout_check.test``).
   * - 21
     - The kit's Magic generator accepts an xhigh_po resistor of 0.50 um,
       its own lmin, but draws its body 0.16 um shorter than its length, and
       the kit's Magic rule P+ poly.1a asks for 0.35 um of body. Drawn alone
       at 0.50 um, each of the five widths from 0.35 to 5.73 um gave one
       marker of that rule, and at 0.51 um none. rl_5k, rl_2k and cl_30p had
       R_Z at 0.5 um and failed DRC.
     - No resistor is shorter than 0.51 um, and R_Z takes the narrowest of
       the 1.41, 2.85 and 5.73 um widths that reaches 0.51 um at its value
       (``sizing::rz``). Covered by ``tests/sizing.test`` (tests rz-*), by
       ``tests/family_layout.test`` (rl_5k's R_Z drawn alone, 0.51 um clean
       and 0.50 um failing, and a member with R_Z planted at 0.50 um
       reported as a miss that names P+poly.1a) and by the family's drc in
       CI.
   * - 22
     - With the pair at 0.5 um (cl_30p), the drain stub of the dummy MDP,
       which carries drain and source on one stub, passed its drain's via1
       pad 0.065 um away below the drain bar. The pad and the stub are one
       metal2 polygon, and the notch between them failed m2.2 (KLayout) and
       met2.2 (Magic). Found by the family's drc.
     - ``unit::mos`` fills the gap where a drain stub passes a pad closer
       than 0.14 um (``unit::notch_fills``). The reference layout is
       unchanged (no shape differs). Covered by ``tests/units.test`` (a gap
       just under and at 0.14 um, a stub on either side, two drains in both
       orders) and by the family's drc of cl_30p in CI.
   * - 23
     - ``sizing::resistor`` divided a resistance and the table's slope as
       integers where both were whole numbers, so 775 Ohm on a made-up
       table of 1500 Ohm/um read 0 um. The tables are written as reals, so
       no sized cell was affected.
     - Both divide in reals. Found and covered by the rz-* tests of
       ``tests/sizing.test``, which use whole numbers.

   * - 24
     - The passives of the tables are straight lines through 5 and 10 um
       of each resistor, and the kit's xhigh_po model is not quite
       straight below 1 um. A single ngspice run at tt outside the project
       (one resistor of each width at 0.51, 0.7, 1, 5 and 10 um) read
       361 Ohm for the 2.85 um width at 0.51 um and 511 Ohm at 0.7 um,
       where the table's line gives 395 and 531 Ohm (9 % and 4 % high);
       for the 1.41 um width at 1 um, 1461 against 1492 Ohm (2 %).
     - Not changed. A short R_Z is predicted a few per cent too large, so
       its zero sits a little above the one aimed at. The family's members
       with a short R_Z (rl_5k, rl_2k, cl_30p) meet their phase-margin
       predictions within 1 % on the schematic (README section 6). A fit
       through 1 and 10 um would move the reference's R_Z by about 1.5 %,
       which would size the committed views anew.

   * - 25
     - The full signoff runs of rl_2k and rl_5k (``make family-signoff``)
       did not end. Their benches start from the nodesets of the
       reference's operating point, Newton failed from there, and dynamic
       gmin stepping on extracted netlists of 115676 and 99732 lines took
       4 to 18 minutes for each offset sample at ff_cold, and over 43
       minutes for rl_2k's range bench at tt. The four smaller members
       ended in 112 to 3069 s.
     - Mended by the members' own starting points and KLU (section 6,
       items 28 to 30). On a clean clone of 290dc0a both runs ended, in
       1479 and 1075 s, and both fail a binding row: rl_2k's DC gain on
       the extracted cell (57.06 dB at ss_hot) and rl_5k's offset sigma at
       ff_cold (item 35). rl_5k's run, repeated on 2b3db51, passed.
       rl_2k stands in signoff/pending as kilnsize:family_signoff:rl_2k
       with its figures (README section 6).

5. Findings of the family-layout review
=======================================

The review of the change that draws and judges every sized member of the
family found three faults. The following table gives each one with the fix
as it stands in the project and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 33 32

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 20
     - A member judged with the reference's benches: ol.sp fixes R_L at
       10 kOhm and C_L at 10 pF, and the prediction scripts read
       build/opamp/predict.csv, so light_fast (50 kOhm, 2 pF) would read a
       GBW prediction error of 40 %.
     - medium
     - Each member has its own configuration, written by ``kilnsize
       member`` (``lib/kilnsize/member.tcl``) from signoff/opamp.toml. It
       names the benches that the member's rows need, each written into
       build/family/NAME/benches/ with the member's R_L and C_L, and the ol
       bench's prediction error is taken against the member's own
       predict.csv. Faults and rebuilt views stay in signoff/opamp.toml.
     - ``tests/member.test`` (the configuration's text, the decks with the
       member's load, a bench for every row of every member, and signoff
       validate on a member's configuration); the verdicts of ``make
       family-signoff`` in README section 6, where four of the six sized
       members ran to the end (item 25)
   * - 21
     - Members in parallel: two member runs under one configuration name
       stopped with "another run is using build/signoff/member", and a
       variant of opamp.toml would empty build/signoff/opamp/ and fail the
       lock check.
     - medium
     - One generated configuration for each member, named family-NAME, in
       build/family/NAME/, including only the member's limits file. Its run
       folder is build/signoff/family-NAME.
     - the family step of CI, whose members run under ``make -j``;
       ``tests/member.test`` (test config-text)
   * - 22
     - Family time: six members took 162 s of sizing and 569 s of
       self-check on two cores, about 7.8 minutes with drc, lvs and pex.
     - medium
     - CI runs drc and lvs only for the members; pex and the benches are
       left to ``make family-signoff``. CI was timed on two cores with the
       family's layouts, and each step's time is in README section 8.
     - CI times on two cores in README section 8

6. Findings of the simulation-cost review
=========================================

The review of the change to the simulation set-up (KLU, each cell's own
starting point, transient lengths from the cell's own settling) found five
faults (27 to 31), and four more were found while the fix was built (32 to
35). The following table gives each one with the fix as it stands in the
project and what covers it. README section 5.3 describes the set-up.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 33 32

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 27
     - KLU refuses noise analysis: the noise run stops with "Noise
       simulation is not (yet) supported with 'option KLU'", so noise_1m
       has no figure and ``kilnsize check`` ends with runs that gave no
       value.
     - high
     - The noise bench sets ``option sparse`` on the line before
       ``noise``, after its operating point, which KLU solves.
     - the noise bench at three corners in signoff's rows and in ``kilnsize
       check``; its log names KLU for the operating point and SPARSE 1.3
       for the noise analysis
   * - 28
     - One operating point does not start the range bench, whose three
       instances hold OUT at 0.2, 0.9 and 1.6 V while the compensation node
       follows OUT.
     - high
     - ``kilnsize size`` writes nodesets/CORNER_range.sp with x, y, xr,
       yr, sv, d1, tail, fd, nt, nbp and nc of xlow, xmid and xhigh, each
       from the prediction's operating point at the instance's own output
       level (``lib/kilnsize/nodesets.tcl``).
     - ``tests/nodesets.test`` (values-range-levels, and members-own-* for
       rl_2k and light_fast in both orders); the range bench's log at tt
       for the reference in CI and for rl_2k in ``make family-signoff``
       (README section 6)
   * - 29
     - One start for every corner: signoff reads a deck once, so every
       corner and offset sample starts from the same nodesets, and the 40
       offset samples at ff_cold fall into gmin stepping.
     - medium
     - The stepping stays at ss_hot and ff_cold, and the CI time carries
       it. The decks read the tt file. ``kilnsize check`` and the iq
       bench, which write their own decks, read the file of their own
       corner.
     - the CI time of README section 8; ``tests/iq.test``
       (deck-start-corner)
   * - 30
     - A wrong start is silent: ngspice ignores a nodeset on a missing net
       with a warning, and an include of the reference's file would reach
       every member.
     - medium
     - ``kilnsize member`` points each deck at the member's own folder
       (``check::with_start``). A missing start file stops signoff with an
       error, and ``kilnsize check`` and the iq bench stop on a missing or
       garbled one.
     - ``tests/nodesets.test`` (decks-every-node over every bench deck,
       decks-misnamed with a misnamed node, the read-* cases of garbled
       files, start-corner-missing and start-corner-garbled);
       ``tests/member.test`` (config-start); ``tests/iq.test``
       (start-missing, start-garbled)
   * - 31
     - Start-up settling is set by the servo node's slew after the ramp,
       not by the servo pole, and a window placed 35 servo time constants
       after the ramp reads 366 to 1532 uV on a sound cell.
     - medium
     - The window is derived from the ramp (2 us), four slews of the servo
       node from 0 V to its level at the slowest locked corner (C_S V_sv
       over the replica's current) and a floor of 5 us, and is 10 us long
       (13.4 to 23.4 us for the reference). The step stays at 20 ns: see
       item 32.
     - ``tests/nodesets.test`` (window-slew against a hand calculation,
       window-slowest in both orders, window-larger-cs);
       ``tests/startup.test``, where the sound schematic passes and one
       with C_S at a tenth of its width fails the row
   * - 32
     - A free time step in the start-up bench. Runs of copies of the
       startup deck on the reference's extracted cell (the sizes and
       layout of d326877) with the step free to grow to 1 us read a ripple
       of 258, 119 and 941 uV (tt, ss_hot, ff_cold) with the trapezoidal
       method, and 52 to 67 uV with a step of at most 200 ns, against 2.2,
       0 and 4.5 uV at the fixed 20 ns step. With gear and a free step the
       sound cell read 0 uV, but so did a schematic with C_S at a tenth of
       its width, which rings by 4.4 mV (gear) and 4.9 mV (trap) at tt
       with a 2 ns step.
     - medium
     - The start-up bench keeps the trapezoidal method at a fixed 20 ns
       step and is shortened by its window instead (item 31). The slew
       bench keeps its step of at most 2 ns. In a copy with the step free
       to grow to 20 ns its falling rate read 1.8 to 2.3 % low at the
       three corners (6.46 against 6.61 V/us at tt), because the steepest
       slope is taken between time points, and the run took a fifth of
       the CPU time.
     - ``tests/startup.test`` (servo-rings)
   * - 33
     - A slow servo is not seen by the start-up bench. With C_S at 16
       times its area the schematic's ripple reads 0 uV at tt, because the
       main loop holds OUT at 0.9 V while the servo node slews, so the row
       servo_settles catches ringing only.
     - low
     - Not mended. No row measures how long the servo node takes to reach
       its level.
     - ``tests/startup.test`` (servo-slow, a listed miss run only with
       -constraints knownBug)
   * - 34
     - Two of the 18 operating points of the icmr bench's search at tt, on
       the low end, fell into dynamic gmin stepping from the predicted
       start, where Newton needed more than its default 100 iterations. A
       DC sweep in 10 mV steps in place of the search fell into gmin
       stepping at 40, 36 and 139 points (tt, ss_hot, ff_cold).
     - low
     - The icmr bench sets itl1=400. In a run of a copy of the bench with
       that option, no point at tt stepped (4 of 18 at ss_hot, 15 of 18 at
       ff_cold), and the figures were equal to those without it.
     - the icmr bench's log at tt in CI
   * - 35
     - A false state taken as a figure. In ``make family-signoff`` on a
       clean clone of 290dc0a, one of rl_5k's 40 offset samples at
       ff_cold, started from the tt prediction, ended dynamic gmin
       stepping with OUT at -0.83 V, so vos_mv read -1732 mV and the
       offset sigma 273.9 mV. The follower benches checked x, y, d1 and
       tail against the rails, but not OUT.
     - high
     - OUT joins the rail check of every follower bench (offset, supply,
       noise, psrr and op). The offset bench, whose samples at ss_hot and
       ff_cold start from the tt prediction, then tries gmin stepping once
       more and after it a power-up transient from 0 V over the start-up
       window, taking the offset from its settled end, and fails the run
       where that end lies outside the rails too (architecture section
       12).
     - ``tests/offset.test``, where a patched copy that refuses both
       operating points reads 1.67170 mV by the transient against 1.67167
       mV by the operating point on the schematic at tt, and a second patch
       whose transient ends outside the rails fails the run. On rl_5k's
       extracted cell at ff_cold the check caught sample 3's false state
       in a run of 9ba8aae, whose measures at the transient's last time
       point then fell outside the run; the runs now go 0.1 us past the
       window (35ae37c). With that bench and the first patch, samples 1 to
       3 read 0.0519, 1.3189 and -0.0947 mV by the transient, as by the
       operating point. In the full run of rl_5k repeated on 2b3db51,
       sample 3 at ff_cold again ended gmin stepping outside the rails,
       took -0.0947 mV from the transient, and the run passed (offset
       sigma 0.498 mV at ff_cold).

7. Findings of the views review
===============================

The review of the views, the VGA and the crossing study (architecture
sections 4, 8 and 12) found five faults, numbered 15 to 19 in its own list.
Two of them bear on the views and are given here as items 36 and 37, one
more was found while the views were built (38), and the part of the CI
budget that the datasheet takes is item 39. The following table gives
each one with the fix as it stands in the project and what covers it. README
section 10 describes the views.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 33 32

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 36
     - Swapped symbol pins. With INP and INN swapped, OUT = INN is still a
       DC solution of the follower, so an operating point from the
       benches' nodesets lands inside a 5 mV window.
     - medium
     - The xschem follower (benches/follower.sch) is judged by a
       transient with an input step from 0.85 to 0.95 V, and OUT must lie
       within 5 mV of INP at its end (``make follower``).
     - ``make follower`` in CI; ``tests/symbol.test``, where
       tests/cases/symbol/swap_inputs.patch on a copy of the symbol first
       settles at OUT = INN = 0.848 V and then runs to the rail, ending
       949 mV from INP
   * - 37
     - Model parameters. signoff's report held no second pole, no output
       limits and no offset of the cell without mismatch, f2 from a phase
       margin near 83 deg through the tangent turns 1 deg into 15 %, and
       no set-up reached the output limits, so a model clamped at 0 and
       1.8 V would pass.
     - medium
     - The ol bench prints f2 (the -135 deg point), the supply bench the
       systematic offset (a row of 5 mV either way), and the swing bench
       the output limits (rows at 0.2 and 1.6 V). ``kilnsize model`` reads
       them with the rows of the run at tt, and the model bench compares
       model and extracted cell on the ol, swing and slew set-ups. A model
       with one second pole at f2 read 77.6 deg against the cell's 82.6
       deg, so the model's second stage is solved from the phase margin
       and f2 together.
     - the rows model_* of signoff/opamp.toml at tt and the fault
       model_gbw_double; ``tests/model.test``
   * - 38
     - A second kiln_opamp. xschem writes an empty subcircuit for a
       symbol of type subcircuit beside the netlist that the deck
       includes, and ngspice took the first of two definitions of one
       name without a warning in a small deck.
     - medium
     - The symbol sets spice_primitive, and benches/follower.tcl fails
       where the xschem netlist holds a definition of kiln_opamp.
     - ``tests/symbol.test`` (writer-subcircuit, and run-own-subcircuit,
       where a copy of the symbol without it fails the run)
   * - 39
     - CI budget. The budget lines added up to 61 minutes, the suites and
       the family passed their lines, and no line covered the datasheet's
       runs, the model bench or the xschem follower.
     - high
     - The datasheet reads the waveforms that the signoff benches write
       into their run folders (the ol bench's Bode data, the step bench's
       two steps, the offset samples) and simulates nothing of its own.
       The views' steps (LEF, symbol, follower, model compile) run outside
       signoff in seconds, and the model bench runs at tt alone.
     - README section 8: in the two-core CI run of 26652cc the datasheet
       took 1 s, the views' steps 4 s, the step bench about 31 s of the
       rows and the model bench 36 s (run of 1ffe457); the total was
       26 min 40 s, with the rows 1 s over their line of 10 minutes


8. Findings of the views review on the VGA
==========================================

Two more faults of the views review (its findings 15 and 16) bear on the
sizing of kiln_vga and are given here as items 40 and 41, with the faults
found while the VGA was built on its schematic (42 and 43). The following
table gives each one with the fix as it stands in the project and what
covers it. README section 11 describes the VGA.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 33 32

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 40
     - Gates at the cold crossings. An nfet and a pfet of 1/0.15 um in
       parallel at 0.9 V read 11 kOhm at tt but 54 kOhm at ss -40 C 1.8 V
       and 1.0 MOhm at ss -40 C 1.62 V, and with 5 um gates a code-0 stage
       overshoots 70 % at tt -40 C 1.62 V.
     - high
     - ``kilnsize vga`` sizes each gate from its on-resistance over the
       whole input range of INN at tt, ss_hot, ff_cold and the named
       crossing ss_cold (1.8 V), each gate with its own inverter. ss_cold
       sets every width (8.49 kOhm at code 0 with 24 um gates). The
       crossing grid at 1.62 V waits for the crossing study.
     - the table of ``kilnsize vga``; ``kilnsize check -vga`` (loop at
       ss_cold); ``tests/vga.test``; the pending row
       kilnsize:study:crossings for the grid
   * - 41
     - Gate pole rule at code 1. The ladder's own Thevenin resistance at
       the middle tap is 10 kOhm, so a rule of ten times GBW on the gate's
       pole stops on a stable case even with zero on-resistance.
     - medium
     - The pole of R_T n(8 - n)/64 plus the gate's on-resistance against
       the capacitance of INN and the off gates must lie five times above
       each code's crossover GBW/G. Code 1 at ss_cold is the closest, at
       5.51 times.
     - ``tests/vga.test`` (the rule just past five times on both sides, a
       code where no width helps); the loop phase of ``kilnsize check
       -vga`` at every code and corner
   * - 42
     - The loop broken at INN by a large inductor and capacitor leaves the
       op-amp's input capacitance (about 0.22 pF) off the gates' side, so
       the gate's pole, which the row exists to judge, is not in the
       loop. With every gate at 1 um it read 91 deg at ss_cold, where
       double injection reads 45.7 deg (IN at 1.0 V, outside CI).
     - high
     - The loop deck injects a voltage and a current at the break and
       combines them (T = (Tv Ti - 1)/(Tv + Ti + 2)), and runs each code
       also with IN where its gate's on-resistance peaks.
     - ``tests/vgacheck.test`` (loop-planted-narrow: every gate at 1 um
       in a copy of the sizes reads 46.6 deg at ss_cold, code 0, and
       fails); ``make vga-check`` in CI
   * - 43
     - A VGA bench without a start. Two runs at tt (codes 1 and 2, IN at
       1.0 V) settled with inn at -0.84 V.
     - medium
     - The check writes build/vga/nodesets/CORNER.sp with the op-amp's
       predicted nets under xdut.xamp, which ``nodesets::read`` now reads
       as a dotted path, and every VGA bench checks OUT and the op-amp's
       x, y, d1 and tail against the rails.
     - ``tests/nodesets.test`` (the dotted path); the benches' rail checks
       in ``make vga-check``
   * - 44
     - CI budget, the VGA's part (finding 18 of the views review). No
       budget line covered the VGA's benches, its layout or its fault.
     - high
     - The VGA's gain, bw and step benches each run the four codes in one
       deck a corner, with the select sources altered between runs, so
       the models load once. The check on the schematic runs 13 decks,
       and signoff/vga.toml runs three benches at three corners on the
       extracted cell, with one layout fault caught by lvs alone.
     - README section 8 (the VGA's sizing, check and sign-off lines of the
       two-core CI runs)


9. Findings at the crossings
============================

A run at crossings outside the locked corners found one fault, given in the
following table with what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 21 28

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 45
     - At ss, -40 C, 1.62 V, V_SGp + V_GSn at I_Q exceeds the supply, the
       battery servo saturates, I_Q collapses, dc_gain and phase_margin
       miss and the follower rings.
     - high
     - None yet.
     - pending row kilnsize:study:crossings
