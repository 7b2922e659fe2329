# kilnsize

kilnsize sizes a two-stage CMOS op-amp, `kiln_opamp`, on SKY130 at 1.8 V. It reads a
load-and-feedback specification (`specs/reference.tcl`) and the corners and rows of the
specification table (`signoff/opamp.limits.toml`), sweeps its own gm/ID tables with ngspice at
every corner, sizes the reference topology from the tables, and writes the sizes, the schematic
netlist and the predicted figures. A Magic Tcl generator draws the layout from the same sizes,
and `signoff run` judges the extracted cell. Every view is rebuilt from the specification on each
CI run.

## 1. Topology

The amplifier has an NMOS input pair with a PMOS mirror load, a class-AB common-source output
stage and Miller compensation with a nulling resistor. The gates of MP and MN are joined by a
floating battery (RF bypassed by CF) whose current I_F is set by a replica servo, so that the
replica MPR carries I_Q/k and the output stage holds its quiescent current at every corner of the
specification table; at ss, -40 C and 1.62 V the servo saturates and it does not (signoff/pending).

The ports of the cell are given in the following table.

| Port  | Direction | Description                                                                                       |
|-------|-----------|---------------------------------------------------------------------------------------------------|
| VDD   | supply    | 1.8 V                                                                                             |
| VSS   | ground    | 0 V and the substrate tie                                                                         |
| INP   | input     | non-inverting input; a follower follows it from 0.328 to 1.238 V at tt, 0.349 to 1.300 V at ss_hot and 0.417 to 1.200 V at ff_cold |
| INN   | input     | inverting input                                                                                   |
| OUT   | output    | rail to rail in open loop (10.4 mV to 1.785 V at tt); as a follower only over the input range of INP |
| IBIAS | input     | 10 uA reference current sunk by the cell, fed from VDD                                            |

The ranges of INP and OUT are those of the signoff run of 2ce9300 (`make signoff` in a clean clone,
outside CI): the icmr bench's followed range, where a follower with the specification's load holds
OUT within 10 mV of INP, and the swing bench's output limits. The sizing tool's reported input
range, where M5 and M1 stay in saturation, is narrower (0.784 to 1.09 V at ff_cold), and the rows
icmr_low_inside and icmr_high_inside hold it inside the followed one. The rows range_low and
range_high are measured open loop, with the input common mode at 0.9 V; a unity-gain follower
reaches only its input range.

## 2. Sizing

`kilnsize size` follows the design procedure of the op-amp notes in one loop. Each pass sizes the
whole amplifier from the loop's state, predicts every row at every corner from the tables, and
corrects the state where a target is missed. The passes stop when no target asks for a change,
or with a message after 40. The steps of a pass are given in the following table.

| Step | Sizes                         | Rule                                                                 |
|------|-------------------------------|----------------------------------------------------------------------|
| 1    | C_C, M1 and M2, M5            | C_C at least four times the node-X capacitance and the noise row's floor; g_m1 = 2 pi f0 C_C with f0 the GBW row plus 20 % at the slow corner; the pair at 0.8 of its weak-inversion g_m/I_D, lower for the slew row where the tail keeps 0.1 V of headroom |
| 2    | sigma                         | starts at tan(phase-margin row + 5 deg) and is raised while the predicted phase margin misses that target |
| 3    | MP, MN                        | g_m2 from f2 = sigma f0 at every corner; the density from the battery floor (0.1 V at the corners, 0.02 V at the crossings) by the square law fitted to the tables; each device widened where its range row or its drive at the range end needs it |
| 4    | MPR, MNR, MQR, MSK            | replica ratio k for I_Q/k near 0.6 I_BIAS                            |
| 5    | RZ, CF, RF, CS                | the zero of RZ on f2 at tt, RZ of the narrowest xhigh_po width (1.41, 2.85 or 5.73 um) that is at least 0.51 um long at its value (section 3); CF eight times MN's gate; RF for the largest V_F at 0.8 I_BIAS; CS in whole units for 60 deg of servo phase margin |
| 6    | M3, M4                        | L of 1 um or more, the narrowest width that leaves M1 0.1 V of headroom, wider for the systematic offset (and for the rejection rows, section 2.1) while the mirror pole stays four times above GBW |
| 7    | MFX, MFY and their copies     | strong inversion, long enough to load X and Y less than M2 and M4 and to keep their share of the offset, at most 4 um; MFX, MFXR and MFD wider where MFC would keep less than 0.02 V of headroom at a corner or crossing |
| 8    | lengths                       | the pair (from 0.5 um) and the mirror (from 1 um) are raised for the DC-gain row plus 3 dB while the slower pole fits the phase-margin room, then the output devices, then I_Q |

The margins, densities and ratios that the specification leaves open are the `choices` of
`lib/kilnsize/sizing.tcl`, each with its reason. Every current and length of the amplifier follows from
them and the specification; the lengths among them only bound the table lengths that a rule may take. The reference
comes out with a 32 uA tail, M1 and M2 at 20.3 um / 2 um, M3 and M4 at 21.1 um / 2 um, MP and MN at
223 um / 0.5 um, I_Q near 59 uA and C_C of 4.5 pF (`views/kiln_opamp.sizes.tcl`).

### 2.1 Stretch rows

The stretch rows of the specification table are sizing targets as well. Each is sized for with a
margin, and a target is dropped where the amplifier cannot reach it without leaving a binding
row less than 5 % of its limit at some corner. The targets and the means of each are given in the
following table.

| Row             | Target                  | Means                                                                 |
|-----------------|-------------------------|-----------------------------------------------------------------------|
| phase_margin_70 | row + 3 deg             | sigma, as for the binding phase-margin row                            |
| slew_rise, slew_fall | 1.2 times the row  | g_m/I_D of the pair at the slow corner at most 4 pi f0 / SR, checked once against the tail headroom |
| noise_1m        | 0.9 times the row       | C_C, and with it g_m1 and the tail at the same GBW                    |
| psrr_1k, cmrr_1k | row + 2 dB             | the mirror widened towards V_SG3 = V_SGp, within its pole and g_m3/g_m1 |
| area            | none                    | the layout                                                            |

The tool predicts every stretch figure at every corner. PSRR and CMRR come from a small-signal
network of the whole cell at its predicted operating point, with the VDD ripple or the common-mode
drive as a source. The noise density at 1 MHz sums the drain noise of every transistor, carried to
OUT by the same network and referred to INP. The thermal and flicker drain noise per um come from
a noise run in the table sweep at every corner (build/tables/NAME.noise.csv). The slew rates are
the tail current at its slewing tail voltage over C_C, which also takes the step of node X against
OUT. A target that stops the sizing loop or costs a binding row's margin is dropped, noise first,
then phase margin, CMRR, PSRR and slew, and the amplifier is sized again without it.

`kilnsize size` ends predict.txt with one line for each stretch row: its limit, target, worst
predicted figure of the locked corners and outcome, with the reason for any miss. For the
reference these read as in the following table (the sizing of the CI run of section 8).

| Row             | Target      | Predicted  | Outcome                                                        |
|-----------------|-------------|------------|----------------------------------------------------------------|
| phase_margin_70 | 73 deg      | 80.8 deg   | met                                                            |
| slew_rise       | 6 V/us      | 6.01 V/us  | met                                                            |
| slew_fall       | 6 V/us      | 6.24 V/us  | met                                                            |
| psrr_1k         | 62 dB       | 49.5 dB    | missed, the mirror reaches its pole bound first and keeps the width of the offset rule |
| cmrr_1k         | 62 dB       | 55.2 dB    | missed, as psrr_1k                                             |
| noise_1m        | 18 nV/rtHz  | 32.0 nV/rtHz | missed, not sized for: at the first pass at the GBW, g_m1 must rise 1.78 times, which the tool estimates at about 728 uA from the supply |

The mechanisms behind the misses are in doc/design_review.rst, section 4 (items 12 and 13).

`kilnsize size` writes build/opamp/predict.txt and predict.csv with every figure at the three
corners and the two named crossings ss_cold (ss, -40 C, 1.8 V) and ff_hot_low (ff, 125 C,
1.62 V). Among them are sigma as chosen and as predicted (f2/f0, with f2 where the open-loop phase
has fallen by 135 deg), I_Q by the square law, by the tables and, after `kilnsize check`, by
simulation, V_GSp(0), V_GSn(0), V_F, I_OP-MAX, I_ON-MAX and V_DS - V_DSsat of every device.

## 3. Layout

`layout/kiln_opamp.tcl` draws the cell in Magic from sizes.tcl alone, with the kit's device
generators. Every transistor and resistor is a unit in its own guard ring: p+ on VSS around NMOS
and resistors, n+ in an n-well on VDD around PMOS. The pair M1 and M2 with the dummies MDP, and the
mirror M3 and M4 with the dummies MDL, each stand in ABBA order in one ring of their own. The
output devices MP and MN take the first row, under the VDD rail. Every other unit goes, tallest
first, into the first row with room for it, so that a row holds units of like height. A transistor
wider than 50 um is split into parts of fewer fingers (M5 into four, MD5 into two), each in its own
ring.

The hook-up of every unit stays on metal1 and metal2. Each terminal has a metal2 stub to a metal1
track in the channel under its row, and the gates of a matched group go to a channel over it.
Every port, every capacitor net and every net that reaches more than one channel has a metal2
trunk left of the rows. The MIM capacitors CS, CF and CC stand in columns over the rows and the
trunks. The units of a column share one metal3 bottom plate, their metal4 top plates are strapped
together, and a channel above the columns carries one wire for each plate net to its trunk
(metal3 for bottom plates, metal4 for top plates). A p+ ring on VSS closes round the whole cell,
and it is the guard ring of the capacitor columns. The generator tries every column height and a
range of row widths, and keeps the outline of least area, where an outline whose sides differ by
more than a ratio of 1.5 counts as larger by the excess of its ratio.

Every resistor is drawable by the kit's rules. The kit's Magic generator draws an xhigh_po body
0.16 um shorter than its length, and the kit's Magic rule P+ poly.1a asks for 0.35 um of body, so
the sizing writes no resistor shorter than 0.51 um (the generator itself accepts 0.50 um, which
fails the rule at each of the kit's five widths). A small R_Z takes a wider resistor instead: rl_5k's
R_Z is 2.85 um wide and 0.7 um long (531 Ohm by the tt table) and rl_2k's is 5.73 um wide and
0.75 um long (289 Ohm), where a 1.41 um wide one would be 0.35 and 0.19 um long. The passives of
the gm/ID tables include the 2.85 and 5.73 um widths for this.

The pins lie on the cell boundary, as given in the following table.

| Port             | Edge                 | Layer                      |
|------------------|----------------------|----------------------------|
| VDD              | top, whole width     | metal2 rail, 1.5 um        |
| VSS              | bottom, whole width  | metal2 rail, 1.5 um, tied to the ring |
| INP, INN, IBIAS  | left                 | metal1 track end           |
| OUT              | right                | metal1 track end           |

For the reference the outline is 128.4 um by 101.4 um, 13014 um2 (signoff's figure in the CI run
of section 8). The generator of 0b664d5 drew a strip of 204 um by 338 um (69205 um2), with the
capacitors beside the transistors and every pin label in one corner. `make redraw` prints the outline chosen in build/opamp/magic.log.

`layout/check_layout.py` reads the GDS with the klayout module of `$PYTHON_EXE`, and
`tests/layout_check.test` runs it on the built layout and on faulty copies made by
`tests/cases/layout/make_case.py`. It fails where a transistor or resistor unit does not stand in
a closed ring of its own kind tied to its rail, where a capacitor array does not lie in one closed
p+ ring on VSS, where the centroids of M1 and M2 or of M3 and M4 lie more than 5 nm apart, where a
dummy does not end its row at the pair's pitch, where a port label lies off its metal or more than
2 um from the edge that its metal reaches, and where a rail covers less than 90 % of its edge or
both rails share one edge.

## 4. Set-up

Two commands do all the set-up on a machine of the project's kind (ngspice, Magic, Netgen,
KLayout, xschem, OpenVAF and the sky130A PDK under `PDK_ROOT`):

    make          # tables, sizes, netlist, layout, LEF and symbol of the reference specification
    make test     # the above, the self-check, the family, the follower, the model, the suites and signoff run

`make test` needs the `signoff` command, which the project uses as its sign-off and does not
supply. Only a run whose last line reads SIGNOFF PASS is signed off. While an item that
signoff/opamp.toml configures fails and stands in `signoff/pending`, the verdict is SIGNOFF OPEN.
The pending list is printed after the verdict, whatever it is. It also holds the project's own open
items (faults, views, the VGA, studies and releases), which signoff/opamp.toml does not judge yet.

## 5. Commands

| Command                               | Result                                                       |
|---------------------------------------|--------------------------------------------------------------|
| `kilnsize corners`                    | names of the corners and named crossings of a specification  |
| `kilnsize tables -corner NAME`        | build/tables/NAME.csv and NAME.passives.csv, one ngspice run  |
| `kilnsize size`                       | build/opamp/sizes.tcl, predict.csv, predict.txt, nodesets/ (section 5.3), views/kiln_opamp.sizes.tcl |
| `kilnsize netlist`                    | build/opamp/kiln_opamp.spice from sizes.tcl alone, one line for each finger |
| `kilnsize check ?-benches LIST?`      | short benches on the schematic at every corner (the op bench also at the crossings), predicted against simulated, simulated I_Q, f2, sigma, unloaded gain and Z_out written into predict.csv and predict.txt; the benches are ol, range, supply, op, servo, pole, psrr, cmrr, noise, slew and twoload |
| `kilnsize member -spec FILE -dir DIR` | DIR/family-NAME.toml, the signoff configuration of a family member, and its benches in DIR/benches with its load (section 6) |
| `kilnsize symbol ?-out FILE?`         | views/kiln_opamp.sym, the xschem symbol, from the port list (section 10.2) |
| `kilnsize model ?-run DIR? ?-out FILE?` | verilog/kiln_opamp.va from the figures of a signoff run folder at tt (section 10.3) |
| `kilnsize datasheet ?-run DIR? ?-out DIR? ?-gds FILE?` | DIR/kiln_opamp_datasheet.rst and its five PNG plots from a signoff run folder (section 10.4) |
| `kilnsize vga`                        | build/vga/sizes.tcl: the VGA's ladder unit and gates, with the pole table and the ladder's mismatch (section 11.1) |
| `kilnsize vga-netlist`                | build/vga/kiln_vga.spice from the VGA's sizes alone          |
| `kilnsize check -vga`                 | the VGA's gain, bw, step and loop benches on the schematic at every corner, the loop also at ss_cold, with the second readings (section 11.2) |
| `kilnsize twoload A1 RL1 A2 RL2`      | R_out and A_OL from the gains in dB at two loads             |
| `kilnsize sigma`                      | phase margin for sigma = 0.5, 1, 2, 3 and 5                  |

The commands run as `tclsh bin/kilnsize ...` from the project's root. A specification that
cannot be met stops `kilnsize size` with a message that names the row, and no file is written.
`kilnsize check` fails where GBW, phase margin, f2, sigma, I_Q, the servo's phase margin, the noise,
a slew rate or the output impedance lie more than 20 % from simulation, a range row more than 1 dB,
the unloaded gain more than 2 dB, or PSRR or CMRR more than 4 dB or with the wrong sign.

### 5.1 Specification file

A specification is a Tcl file that sets one dict, `spec`, read in a safe interpreter. kilnsize
checks every key before it reads a table or writes a file. An unknown key, a key given twice, a
value that is not a decimal number (so no unit, nan, inf, hexadecimal, or a leading zero as in 010,
which Tcl reads as octal) or a value out of its range stops it with one line that names the file,
the key, the value and the accepted range, for example

    kilnsize: spec: specs/mine.tcl: cload 0 is refused; accepted: above 0

| Key          | Accepted                                              | Meaning                                |
|--------------|-------------------------------------------------------|----------------------------------------|
| vdd          | equal to the supply of every corner of the limits file | supply (V)                            |
| rload        | above 0                                               | load resistance (Ohm)                  |
| vload        | above 0 and below vdd                                 | far end of the load (V)                |
| cload        | above 0                                               | load capacitance (F)                   |
| beta         | above 0, at most 1                                    | feedback factor of the loop            |
| ibias        | above 0                                               | reference current into IBIAS (A)       |
| supply_range | 0 or above, below 0.5                                 | relative supply range of the crossings |
| limits       | a limits file whose corners read                      | rows and corners                       |
| expect       | sized or infeasible; optional                         | family members only (section 6)        |

### 5.2 Exit statuses

| Status | Meaning                                                                                   |
|--------|-------------------------------------------------------------------------------------------|
| 0      | done                                                                                      |
| 1      | an internal error: a missing table, a crash, an ngspice run of `kilnsize check` that printed no figure |
| 2      | the command line or the specification cannot be read (section 5.1); nothing is written     |
| 3      | the specification cannot be met (`kilnsize size` names the row), or `kilnsize check` found a figure off its prediction |

The Makefile stops with the status of `kilnsize corners` when it refuses the specification, and
`make family` and `bin/family` tell a member's outcomes apart by these statuses, not by the text.

### 5.3 Simulation set-up

Every ngspice run of the project solves with KLU: signoff/opamp.toml sets `options = "klu"` in its
[spice] table, which the members' configurations keep, and `kilnsize check` puts `.option klu`
into each deck's header. KLU refuses noise analysis, so the noise bench turns to `option sparse`
after its operating point, on the line before `noise`. The tables' sweeps keep ngspice's default.

Every DC solution starts from the operating point that `kilnsize size` predicts. It writes the
predicted voltage of the inner nets x, y, xr, yr, sv, d1, tail, fd, nt, nbp and nc (nc at OUT)
into the folder nodesets/ beside sizes.tcl, with window.sp, the start-up bench's ramp and window.
The files of the starting points are given in the following table.

| File            | Instances          | Output level        | Written for                       |
|-----------------|--------------------|---------------------|-----------------------------------|
| CORNER.sp       | xdut               | the load's far end  | every locked corner and crossing  |
| CORNER_range.sp | xlow, xmid, xhigh  | 0.2, 0.9 and 1.6 V  | every locked corner               |

A signoff deck includes `$ROOT/build/opamp/nodesets/tt.sp` (tt_range.sp for the range bench).
signoff reads a deck once, so every corner and offset sample starts from the tt prediction, and the
runs at ff_cold fall into dynamic gmin stepping, which the CI time of section 8 carries. `kilnsize
check` and the iq bench write their own decks and include the file of their own corner, and
`kilnsize member` points a member's decks at the member's own folder. A start file that is missing
stops signoff with an error, and `kilnsize check` and the iq bench stop on a missing or garbled file,
because ngspice would otherwise start the node from zero and only warn. Where the prediction holds
no state at a range level, that instance starts from the state at the load's far end with nc at
the level, and the file says so.

Every DC bench checks the state that it found against the rails (x, y, d1 and tail, and OUT in
the followers), and solves again by gmin stepping where one lies outside, before it fails. The
offset bench, whose samples at ss_hot and ff_cold start from the tt prediction, takes a third
route before it fails: a power-up transient from 0 V over the start-up window below, whose settled
end gives the offset (1.67170 mV against 1.67167 mV by the operating point on the schematic at tt,
tests/offset.test).

The start-up bench powers the follower up from 0 V with a 2 us ramp and judges the peak-to-peak
output over a window of 10 us. The window opens 5 us after four slews of the servo node from 0 V to
its level, each C_S V_sv over the replica's current I_Q/k, at the slowest locked corner (1.58 us at
ss_hot for the reference, so the window runs from 13.4 to 23.4 us). The time step stays at 20 ns,
because a free step rang or hid the servo's own ringing (section 9.5).

## 6. Specification family

Because the tool is the product, CI sizes a family of specifications besides the reference. Each
member is a file in `tests/cases/specs/` with the keys of `specs/reference.tcl`, and names its own
limits file beside it (NAME.limits.toml). That file holds the locked corners and rows with the
member's GBW and phase-margin minimum, and its about text of dc_gain names the member's load. The
extra key `expect` states whether the tool is meant to size the member (sized) or to stop on it
(infeasible). kilnsize checks its value and otherwise sizes the member as any specification.

The members and what the tool made of them in the CI run of section 8 are given in the following
table. The simulated figures are the worst of the three locked corners on the schematic, the
prediction errors the largest, and the area is signoff's figure for the member's layout, whose drc
and lvs passed for every sized member.

| Member     | R_L     | C_L    | GBW min | PM min | Outcome                 | I_Q (tt) | I_DD max (pred.) | Gain    | GBW       | PM       | GBW err | PM err | Area (um2) |
|------------|---------|--------|---------|--------|-------------------------|----------|------------------|---------|-----------|----------|---------|--------|------------|
| rl_5k      | 5 kOhm  | 10 pF  | 5 MHz   | 60 deg | met                     | 93 uA    | 276 uA           | 63.9 dB | 6.45 MHz  | 78.1 deg | 0.6 %   | 0.5 %  | 27229      |
| rl_2k      | 2 kOhm  | 10 pF  | 5 MHz   | 60 deg | met                     | 192 uA   | 380 uA           | 62.5 dB | 6.39 MHz  | 79.0 deg | 0.6 %   | 0.5 %  | 29829      |
| light_fast | 50 kOhm | 2 pF   | 12 MHz  | 60 deg | met                     | 27 uA    | 240 uA           | 68.2 dB | 14.62 MHz | 78.4 deg | 0.9 %   | 0.7 %  | 12791      |
| heavy_slow | 20 kOhm | 30 pF  | 2 MHz   | 75 deg | met                     | 117 uA   | 199 uA           | 69.9 dB | 2.44 MHz  | 84.5 deg | 0.6 %   | 0.2 %  | 20743      |
| cl_30p     | 10 kOhm | 30 pF  | 5 MHz   | 65 deg | met                     | 173 uA   | 317 uA           | 69.9 dB | 6.29 MHz  | 80.4 deg | 0.3 %   | 0.2 %  | 21550      |
| mid_8m     | 20 kOhm | 5 pF   | 8 MHz   | 70 deg | met                     | 57 uA    | 160 uA           | 67.5 dB | 9.87 MHz  | 79.5 deg | 0.1 %   | 0.5 %  | 12902      |
| cl_500p    | 10 kOhm | 500 pF | 12 MHz  | 75 deg | infeasible as meant     |          |                  |         |           |          |         |        |            |

The tables reach 8 um, and the 2 kOhm load takes I_Q near 190 uA for its DC gain. rl_5k, rl_2k
and cl_30p have R_Z wider than 1.41 um (section 3). Before that change their R_Z stood at 0.5 um
and 752 Ohm, 1.2 to 2.6 times the value aimed at, so that in the CI run of d62913f the phase
margins of rl_5k and rl_2k read 93.9 to 101.3 deg on the schematic; they now read 78.1 to
82.8 deg. Each member carries the stretch rows of the reference, and
the tool drops a stretch target that would cost a binding row (section 2.1).

No two-stage amplifier of this kind can meet cl_500p inside the supply row. At 75 deg the second
pole must lie near 3.7 times the GBW (about 45 MHz), which asks for about 140 mS in the output
stage. That is about 5 mA even at the weak-inversion limit of g_m/I_D (near 30 /V), against
400 uA, and the tool stops in its first pass at the phase-margin row.

`make family` runs one make job for each member. The job sizes the member with the reference's
tables, writes its netlist and, if it was sized, self-checks it with the ol and range benches at the
three locked corners, with the member's R_L and C_L in the benches. It then draws the member's
layout into build/family/NAME/, writes the member's signoff configuration with `kilnsize member`,
and runs `signoff run build/family/NAME/family-NAME.toml --only drc,lvs`. Every step leaves its log
and its exit code (NAME.status) in build/family/NAME/. `bin/family` then reads the folders and
signoff's reports and writes build/family/summary.csv, with one line for each member and locked
corner: the load, the predicted and simulated gain_db, gbw_mhz, pm_deg, low_vs_mid_db and
high_vs_mid_db, the GBW and phase-margin prediction errors in percent, the DRC and LVS results,
the area and the outcome.

A member's configuration is generated from signoff/opamp.toml and named family-NAME, so that
members run side by side under `make -j` in run folders of their own (build/signoff/family-NAME)
and none empties build/signoff/opamp/. It includes only the member's limits file and names the
member's layout and schematic, and the benches that the member's rows name, each written into
build/family/NAME/benches/ with the member's R_L and C_L; the ol bench's prediction error is taken
against the member's own predict.csv. The faults, the rebuilt views and the project's own rows
stay in signoff/opamp.toml.

The outcomes are given in the following table.

| Outcome        | Condition                                                                      |
|----------------|--------------------------------------------------------------------------------|
| met            | sized, both predictions within 20 % of simulation at every locked corner, no failing row in check.txt, the simulated figures meet the member's dc_gain, gbw, phase_margin, range_low and range_high rows, and the layout is drawn and passes signoff's drc and lvs |
| miss           | a member meant to be sized that stops as infeasible, or misses any of the above; a layout's miss names each failing rule with signoff's text, or the generator's last line where it could not draw |
| infeasible ROW | a member meant to be infeasible that stops at ROW                              |

A miss is not a CI failure. It stands in `signoff/pending` as `kilnsize:family:NAME` with what the
run saw. `bin/family` exits 1, and so fails CI, where the run and the pending list disagree (a
miss without its row, or a family row whose member met, stopped as meant or does not exist). It
also exits 1 on a member file that is missing or cannot be read, a missing log, status file or
check.txt, a check.txt without every row, a sizing that exits with a status other than 0 or 3
(or 3 with a last line that names no row), a check that exits other than 0 or 3 or whose status
disagrees with its FAIL rows, a failed netlist, an intended-infeasible member that was sized, or no
member at all. For the layout it exits 1 on a missing layout, member or signoff status, a
configuration that `kilnsize member` could not write, a signoff run that exits other than 0 or 1, a report that is missing, garbled, of another member or without the drc or
lvs check, a report whose failing items disagree with signoff's exit status, or a passing lvs
without the cell's area.

`make family-signoff` is the full signoff run of every sized member with its own configuration,
one member at a time with all cores, outside CI. It runs `make family` first, and then
`bin/family signoff` writes build/family/signoff.md: for each member, signoff's verdict, the checks
that failed, the figure that signoff judged for every binding row with its corner, and the area.

It was run on a clean clone of 290dc0a with `JOBS=6` on six cores, while .ci/run ran on the other
two (section 8), and ended for every sized member after 3956 s in all. The members' benches start
from their own predicted operating points and solve with KLU (section 5.3). The table below is
`bin/family signoff` on that run's reports, with the time of each member's signoff run, where the
figure of each row is signoff's worst over the three locked corners, at the corner named.

| Member     | Verdict | Time   | dc_gain (dB) | gbw (MHz) | phase_margin (deg) | supply_current (uA) | range_low (dB) | range_high (dB) | offset_sigma (mV) | gbw_prediction (%) | pm_prediction (%) | two_load_rout (%) | two_load_aol (dB) | Area (um2) |
|------------|---------|--------|--------------|-----------|--------------------|---------------------|----------------|-----------------|-------------------|--------------------|-------------------|-------------------|-------------------|------------|
| cl_30p     | PASS    | 352 s  | 69.14 ss_hot | 6.181 ss_hot | 78.51 ff_cold   | 305 ss_hot          | -2.34 ss_hot   | -3.218 ss_hot   | 1.578 ss_hot      | 3.022 ff_cold      | 2.293 ff_cold     | 0.4568 tt         | 0.01871 tt        | 21550      |
| heavy_slow | PASS    | 130 s  | 69.45 ss_hot | 2.289 ss_hot | 81.41 ff_cold   | 189.9 ss_hot        | -2.936 ss_hot  | -3.459 ss_hot   | 1.472 ff_cold     | 8.361 ff_cold      | 3.668 ff_cold     | 0.2234 ss_hot     | 0.01148 ss_hot    | 20743      |
| light_fast | PASS    | 564 s  | 68.41 ss_hot | 14.5 ss_hot  | 83.01 ss_hot    | 237.9 ss_hot        | -2.137 ss_hot  | -2.79 ss_hot    | 0.8626 ss_hot     | 4.5 ff_cold        | 7.2 ff_cold       | 1.071 tt          | 0.06375 tt        | 12791      |
| mid_8m     | PASS    | 65 s   | 67.36 ss_hot | 9.393 ss_hot | 78.9 ff_cold    | 158.5 ss_hot        | -1.643 ss_hot  | -3.018 ss_hot   | 1.577 ss_hot      | 6.481 ff_cold      | 0.4906 tt         | 1.234 ss_hot      | 0.06085 ss_hot    | 12902      |
| rl_2k      | FAIL    | 1479 s | 57.06 ss_hot (fails) | 5.528 ss_hot | 86.8 ff_cold | 344.2 ss_hot    | -2.327 ff_cold | -2.81 ss_hot    | 0.5598 ss_hot     | 15.57 ss_hot       | 8.751 ff_cold     | 5.477 ff_cold     | 0.4691 ff_cold    | 29829      |
| rl_5k      | FAIL    | 1075 s | 63.48 ss_hot | 5.967 ss_hot | 84.84 ff_cold   | 259.9 ss_hot        | 0.338 ss_hot   | -3.738 ss_hot   | 273.9 ff_cold (fails) | 8.034 ss_hot   | 7.846 ff_cold     | 1.745 ss_hot      | 0.1328 ss_hot     | 27229      |
| rl_5k, 2b3db51 | PASS | 725 s | 63.48 ss_hot | 5.967 ss_hot | 84.84 ff_cold   | 259.9 ss_hot        | 0.338 ss_hot   | -3.738 ss_hot   | 0.7157 ss_hot     | 8.034 ss_hot       | 7.846 ff_cold     | 1.745 ss_hot      | 0.1328 ss_hot     | 27229      |

The four members that passed before (run of b8955e5) pass again, in 352, 130, 564 and 65 s against
1595, 192, 3069 and 112 s. Their figures agree with that run's within 0.01 dB and 0.01 deg, but
for the two-load errors, which moved by up to 0.17 points (mid_8m's two_load_rout from 1.061 to
1.234 %), as a difference of two nearly equal gains moves with the operating point's tolerance
(section 9.5). rl_2k and rl_5k ended in 25 and 18 minutes, where before they did not end, and
both failed a binding row. None of their benches fell into dynamic gmin stepping at tt. rl_5k's
signoff run was repeated alone on the clean clone of 2b3db51 that made the CI times of section 8,
with `-j 8` (the row rl_5k, 2b3db51), and passed.

- rl_2k's DC gain on the extracted cell is 59.67, 57.06 and 60.80 dB (tt, ss_hot, ff_cold)
  against its 60 dB row, where the schematic reads 62.5 dB at ss_hot. The wire resistance is the
  cause: the ol bench on a copy of its configuration that extracts capacitance only
  (parasitics = "c") reads 67.39, 62.48 and 69.79 dB. Which wires cost the gain was not examined.
- rl_5k's offset sigma at ff_cold read 273.9 mV, because one of its 40 samples ended gmin stepping
  on a false state with OUT at -0.83 V (vos_mv -1732 mV), which the bench did not check then. The
  follower benches now check OUT, and the offset bench falls back to a power-up transient
  (section 5.3, design review item 35). In the repeated run of 2b3db51, sample 3 at ff_cold again
  ended gmin stepping outside the rails, the bench took its offset from the power-up transient
  (-0.0947 mV), and the offset sigma at ff_cold read 0.498 mV.

rl_2k stands in `signoff/pending` as kilnsize:family_signoff:rl_2k with these figures.

`make redraw` remakes build/opamp/kiln_opamp.spice and the layout from the sizes.tcl that is in
build/opamp, whatever its age, and never sizes. The planted faults damage that file and redraw.

## 7. Repository

| Folder    | Contents                                                         |
|-----------|------------------------------------------------------------------|
| bin/      | kilnsize entry script, family summary                            |
| lib/      | Tcl package: spec, tables, prediction, sizing, netlist, starting points, check |
| specs/    | load-and-feedback specifications                                 |
| layout/   | Magic Tcl generator (units, rows, roof, floor plan) and the KLayout layout check |
| benches/  | ngspice benches and scripts of signoff and of `kilnsize check`, the xschem follower testbench |
| signoff/  | opamp.toml, vga.toml, the locked limits tables, pending          |
| views/    | committed sizes, schematic, LEF and xschem symbol of the op-amp and the VGA's schematic, each with its generator named |
| verilog/  | the Verilog-A model and its template                             |
| doc/      | datasheet with its plots, design review as built, two-load characterisation |
| tests/    | tcltest suites, cases/ (own inputs), cases/specs/ (family), faults/ (planted faults), fixtures/ (signoff's reports of two member runs) |

The locked tables are copied with `rsync -rl --exclude pending ../shared/lock/ .` and are never
edited here.

## 8. CI time

.ci/run installs what is missing and calls `make test`. The steps were timed in one run of
.ci/run on a clean clone of 8eeed35 with an empty HOME, on two cores of the development machine
(`taskset -c 0,1`, JOBS=2), while the other six cores were idle. It took 40 min 48 s of wall time
and 66.9 min of CPU time, and passed (1094 tests, SIGNOFF OPEN for the op-amp with mp_half as
before, the datasheet written into build/datasheet, `kilnsize check -vga` met, SIGNOFF OPEN for the
VGA with the four cosim rows). That commit adds no simulation to CI, only the datasheet's reading
of the icmr logs and seven datasheet tests (about 0.5 s of the suites). The times are given in the
following table, beside those of the runs of 1892c04 (the VGA's layout and sign-off), 6fb7b4d (the
VGA on its schematic) and 26652cc (the datasheet, before the VGA), while other runs used the other
six cores, and of the idle run of 2b3db51, before the views. The run of 1ffe457, the views alone,
took 24 min 26 s. The lines of the architecture's two-core budget are given in the last column.

| Step                                              | 8eeed35 | 1892c04 | 6fb7b4d | 26652cc | 2b3db51 | Budget   |
|---------------------------------------------------|---------|---------|---------|---------|---------|----------|
| installs (tools present, nothing to get)          | 0 s     | 0 s     | 1 s     | 1 s     | 0 s     | 2 min    |
| gm/ID tables, 3 corners and 2 crossings           | 52 s    | 39 s    | 44 s    | 31 s    | 43 s    | 1 min    |
| sizing of the reference                           | 36 s    | 35 s    | 38 s    | 33 s    | 34 s    |          |
| netlist                                           | 0 s     | 0 s     | 0 s     | 0 s     | 0 s     |          |
| self-check, 35 ngspice runs                       | 75 s    | 62 s    | 74 s    | 68 s    | 73 s    |          |
| VGA sizing and netlist                            | 22 s    | 23 s    | 24 s    |         |         |          |
| VGA check on the schematic, 13 ngspice runs       | 65 s    | 59 s    | 77 s    |         |         |          |
| family, 7 members, 6 layouts with drc and lvs     | 562 s   | 470 s   | 560 s   | 490 s   | 535 s   | 8 min    |
| layout of the op-amp and of the VGA               | 6 s     | 4 s     | 3 s     | 4 s     | 4 s     |          |
| LEF, symbol, follower testbench, model compile    | 3 s     | 3 s     | 3 s     | 4 s     |         | 3 min    |
| tcltest suites (1094, 1087, 1061, 925, 732 tests) | 343 s   | 279 s   | 268 s   | 225 s   | 210 s   | 3 min    |
| signoff run opamp: rows                           | 628 s   | 617 s   | 574 s   | 601 s   | 484 s   | 10 min   |
| signoff run opamp: faults                         | 223 s   | 190 s   | 161 s   | 141 s   | 90 s    | 4 min    |
| signoff run opamp: total, with drc, lvs and pex   | 852 s   | 808 s   | 736 s   | 744 s   | 575 s   |          |
| datasheet (no simulation)                         | 2 s     | 1 s     | 0 s     | 1 s     |         | 1 min    |
| signoff run vga: drc, lvs, pex, benches, fault    | 429 s   | 420 s   |         |         |         | 8 min    |
| total                                             | 40 min 48 s | 36 min 44 s | 30 min 28 s | 26 min 40 s | 24 min 34 s | 42 min |

In the run of 1892c04, the VGA's sign-off ran its gain, bw and step benches on the extracted
kiln_vga at three corners in 414 s of its 420 s, beside drc (25 s), lvs (5 s), pex (31 s) and the layout fault (6 s). The
architecture gave its 8 minutes to the co-simulation, which is not built yet, so the VGA's benches
and the co-simulation will share them.
The VGA's sizing reads four gm/ID tables and runs one ngspice deck a corner for the gates'
on-resistance, and its check runs the gain, bw and step decks at three corners and the loop deck at
four, 13 runs, each with the four codes. The VGA's suites (tests/vga.test and tests/vgacheck.test,
four ngspice runs) added most of the suites' 43 s. The datasheet added the step bench at three
corners to the rows (its runs took 18, 19 and 25 s at tt, ss_hot and ff_cold in the run of 26652cc,
by the times of their files), the Bode waveforms of the ol bench and a second of writing after
signoff. The rows of 26652cc took 129 s more than in the run of 1ffe457, of which the step bench
explains about 31 s of the two cores; the rest was not examined, and the other six cores ran other
simulations in each of these runs, so the same step moved by up to 80 s between them (the family).

The views added seven rows at tt and four faults. The model bench took 36 s of the rows (the cell's
ol, swing and slew set-ups 4.3, 14.9 and 16.7 s, the model's 0.4 s together), and the swing bench
solves only the two ends of its sweep (section 10.3), because a sweep of 101 points ran for minutes
at ff_cold: ngspice in signoff's compatibility mode applies the nodesets again at every point of a
DC sweep, and from the tt start each point at ff_cold fell into gmin stepping. The faults rose from
90 to 159 s with m1_four_length, m2_quarter_width, m4_four_length (each a redraw, an extraction and
the supply bench at three corners) and model_gbw_double (a compile and the model bench at tt). The
rows in the run of 2b3db51 took 934 CPU seconds, of which the offset samples took 362 s (81, 83 and
198 s at tt, ss_hot and ff_cold), slew 186 s, icmr 131 s, startup 71 s and range 57 s. No bench fell
into dynamic gmin stepping at tt. Every bench at ff_cold but the start-up transient did, from the tt
start, and the runs at ff_cold took 311 CPU seconds more than those at tt, about 2.6 minutes of the
two cores. Every ngspice log of the run names KLU, but for the three noise analyses, which name
SPARSE 1.3.

KLU solves the small schematic netlists of `kilnsize check` and of the family's checks more slowly
than SPARSE did: in one run each on one core, the check's slew deck at tt took 4.98 s against
4.05 s and its ol deck 1.16 s against 0.99 s, and rl_2k's range deck 56.9 s against 50.0 s. The
faults, the datasheet, the VGA's sign-off and the total meet their lines in the run of 1892c04. The
rows pass their line of 10 minutes by 17 s and the suites theirs of 3 minutes by 99 s on the busy
machine, and the family passed its line of 8 minutes by 80 s in the run of 6fb7b4d. In the run of
8eeed35, with the other six cores idle, the faults, the datasheet, the VGA's sign-off and the total
meet their lines; the rows pass theirs by 28 s, the family by 82 s and the suites by 163 s. That
run was slower than the run of 1892c04 in nearly every step, though it adds no simulation; the
cause was not examined. Its total of 40 min 48 s leaves about 9 minutes under the 50 minutes on
two cores, which the co-simulation must fit in.

A stretch target that is dropped means one more sizing of the amplifier, so the reference is
sized twice, once with the noise target and once without.

The ngspice runs of one sized specification are given in the following table. A family member
shares the reference's tables. In CI its signoff run has drc and lvs only; `make family-signoff`
runs its rows outside CI.

| Run                         | Reference | Family member |
|-----------------------------|-----------|---------------|
| gm/ID tables                | 5 (each with a noise run of 31 points) | 0 |
| kilnsize check              | 35 (11 benches at 3 corners, op at 2 crossings) | 6 (ol and range at 3 corners) |
| signoff run, rows           | 162 (ol, range, supply, swing, twoload, icmr, startup, iq, psrr, cmrr, noise and slew at 3 corners, 120 offset samples, the model bench's 6 at tt) | none |
| signoff run, faults         | 27 (iq at 3 corners for each replica fault, ol for miller_quarter, range for mp_half and supply for m1_four_length, m2_quarter_width and m4_four_length at 3 corners, the model bench's 6 for model_gbw_double), and lvs alone for nc_short | none |

## 9. Figures

The following figures come from `signoff run signoff/opamp.toml` in the CI run of section 8,
on the extracted netlist with wire resistance (parasitics = "rc").
The worst corner is named, and signoff's own table is written to
build/signoff/opamp/spec/table.md.

| Row              | Limit          | Worst        | Corner  | Status  |
|------------------|----------------|--------------|---------|---------|
| dc_gain          | 60 dB min      | 62.95 dB     | ss_hot  | met     |
| gbw              | 5 MHz min      | 5.65 MHz     | ss_hot  | met     |
| phase_margin     | 60 deg min     | 79.0 deg     | ff_cold | met     |
| supply_current   | 400 uA max     | 152 uA       | ss_hot  | met     |
| range_low        | -6 dB min      | -0.37 dB     | ff_cold | met     |
| range_high       | -6 dB min      | -3.43 dB     | ss_hot  | met     |
| offset_sigma     | 2 mV max       | 1.63 mV      | ss_hot  | met     |
| gbw_prediction   | 20 % max       | 9.98 %       | ff_cold | met     |
| pm_prediction    | 20 % max       | 2.29 %       | ff_cold | met     |
| icmr_high_inside | 0 mV min       | 110.5 mV     | ff_cold | met     |
| icmr_low_inside  | 0 mV min       | 367.2 mV     | ff_cold | met     |
| servo_settles    | 100 uV max     | 4.2 uV       | tt      | met     |
| iq_prediction    | 20 % max       | 7.77 %       | ff_cold | met     |
| systematic_offset | 5 mV either way | 1.90 mV     | ss_hot  | met     |
| swing_low        | 0.2 V max      | 0.0115 V     | ss_hot  | met     |
| swing_high       | 1.6 V min      | 1.785 V      | ss_hot  | met     |
| step_overshoot   | 10 % max       | 0.031 %      | ff_cold | met     |
| model_gain       | 1 dB max       | 0.0001 dB    | tt      | met     |
| model_gbw        | 10 % max       | 0.19 %       | tt      | met     |
| model_pm         | 5 deg max      | 0.03 deg     | tt      | met     |
| model_rise       | 10 % max       | 1.23 %       | tt      | met     |
| model_fall       | 10 % max       | 0.84 %       | tt      | met     |
| model_low        | 50 mV max      | 0.38 mV      | tt      | met     |
| model_high       | 50 mV max      | 0.39 mV      | tt      | met     |
| two_load_rout    | 10 % max       | 2.62 %       | ss_hot  | met     |
| two_load_aol     | 1 dB max       | 0.19 dB      | ss_hot  | met     |
| phase_margin_70  | 70 deg min     | 79.0 deg     | ff_cold | met (stretch) |
| slew_rise        | 5 V/us min     | 5.31 V/us    | ss_hot  | met (stretch) |
| slew_fall        | 5 V/us min     | 5.82 V/us    | ss_hot  | met (stretch) |
| psrr_1k          | 60 dB min      | 49.2 dB      | ss_hot  | missed (stretch) |
| cmrr_1k          | 60 dB min      | 56.3 dB      | ss_hot  | missed (stretch) |
| noise_1m         | 20 nV/rtHz max | 32.1 nV/rtHz | ss_hot  | missed (stretch) |
| area             | 15000 um2 max  | 13014 um2    | cell    | met (stretch) |

The verdict of that run was SIGNOFF OPEN: every row, drc, lvs, lef, the rebuilt views and eight
of the nine faults passed, and the fault mp_half, which is not caught, stands in `signoff/pending`
(section 9.3). The VGA's co-simulation, the crossing study and the release items are not built
yet. They stand as rows in `signoff/pending`, which CI prints, and no release is cut while it holds
a row. The rows systematic_offset, swing_low, swing_high, step_overshoot and model_* are the
project's own (section 10).

Against the CI run of d793cad, with the same sizes, the floor plan of section 3 moved the
extracted figures as follows. GBW rose from 5.44 to 5.65 MHz at ss_hot, and the worst
gbw_prediction fell from 15.3 to 9.98 %. The tail M5 is now drawn in four parts, each with its
sources on the VSS track of its own channel, but whether that is the cause was not examined. The
offset sigma rose from 1.34 to 1.63 mV at ss_hot with the same seeds, and the cause was not
examined either. The slew rates rose by about 6 %, and the area fell from 69205 to 13014 um2.

### 9.1 Stretch benches

The stretch benches run on the extracted cell at every corner, with the specification's load of
10 kOhm to 0.9 V and 10 pF. They are given in the following table.

| Bench | Set-up                                                          | Figure                               |
|-------|-----------------------------------------------------------------|--------------------------------------|
| psrr  | follower at 0.9 V, AC ripple on VDD                             | -20 log of v(OUT)/v(VDD) at 1 kHz    |
| cmrr  | open loop with the DC servo to the common mode, two AC runs      | differential over common-mode gain at 1 kHz |
| noise | follower at 0.9 V                                               | input-referred density at 1 MHz (ngspice noise, over the gain from INP) |
| slew  | inverting gain of -1 about 0.9 V, 10 kOhm input and feedback, output steps 0.4 V to 1.4 V and back | steepest slope between 20 % and 80 % of each step |

The slew figure follows the notes' definition of the slew rate as the maximum slope of the output
(*Single-Ended operational amplifiers*, section "Design specifications for the amplifier response
speed"). `kilnsize check` runs the same four benches on the schematic and compares each figure with
the prediction. The following table gives that comparison at ss_hot. The predicted and schematic
figures are those of the CI run of d793cad, whose sizes are the same.

| Figure    | Predicted      | Schematic      | Extracted      |
|-----------|----------------|----------------|----------------|
| psrr_db   | 49.5 dB        | 49.5 dB        | 49.2 dB        |
| cmrr_db   | 55.2 dB        | 56.6 dB        | 56.3 dB        |
| en_nv     | 31.9 nV/rtHz   | 32.0 nV/rtHz   | 32.1 nV/rtHz   |
| rise_v_us | 6.01 V/us      | 5.63 V/us      | 5.31 V/us      |
| fall_v_us | 6.24 V/us      | 6.22 V/us      | 5.82 V/us      |

The slew rates were compared with I_tail / C_C, and the noise with the thermal floor of the pair
and the mirror, in tests/stretch.test. Planted sense faults of the psrr and cmrr decks (gain read
for rejection, and the two drives swapped) fail the self-check there.

### 9.2 Output-stage quiescent current

The iq bench sums the drain currents of every MP and every MN finger of the extracted cell in an
unloaded follower at 0.9 V, and the two sums must agree within 2 %. The following table gives the
MP sum of the same run against the prediction of `kilnsize size` and the schematic figure of
`kilnsize check`.

| Corner  | Predicted | Schematic | Extracted, "rc" | Error   |
|---------|-----------|-----------|-----------------|---------|
| tt      | 59.33 uA  | 57.23 uA  | 55.28 uA        | 6.8 %   |
| ss_hot  | 60.11 uA  | 58.57 uA  | 56.87 uA        | 5.4 %   |
| ff_cold | 59.34 uA  | 57.13 uA  | 54.74 uA        | 7.8 %   |

### 9.3 Planted faults

A sizing fault scales one value of the built sizes.tcl with tests/faults/damage.tcl and redraws
the views with `make redraw`, so the tool cannot size around it. The layout fault nc_short applies
tests/faults/nc_short.patch to a copy of the generator, which then draws a metal2 bar from RZ's
nc stub to its OUT stub. The outcomes of the faults check in the CI run of section 8 are given in
the following table.

| Fault              | Damage                 | Must fail          | tt        | ss_hot    | ff_cold   | Outcome    |
|--------------------|------------------------|--------------------|-----------|-----------|-----------|------------|
| mnr_quarter_width  | MNR width times 0.25   | spec:iq_prediction | 87.8 %    | 87.9 %    | 89.7 %    | caught     |
| mfyr_four_length   | MFYR length times 4    | spec:iq_prediction | 9.27 %    | 20.48 %   | 0.06 %    | caught     |
| miller_quarter     | CC width times 0.25    | spec:phase_margin  | 35.0 deg  | 40.5 deg  | 29.9 deg  | caught     |
| mp_half            | MP width times 0.5     | spec:range_high    | -2.71 dB  | -5.29 dB  | -2.32 dB  | not caught |
| m1_four_length     | M1 length times 4      | spec:systematic_offset | 101.4 mV | 131.4 mV | 79.7 mV | caught |
| m2_quarter_width   | M2 width times 0.25    | spec:systematic_offset | -128.5 mV | -153.9 mV | -108.3 mV | caught |
| m4_four_length     | M4 length times 4      | spec:systematic_offset | 95.5 mV  | 116.1 mV  | 80.9 mV   | caught |
| model_gbw_double   | the model's GBW doubled | spec:model_gbw    | 98.5 %    |           |           | caught |
| nc_short           | nc drawn shorted to OUT | lvs               | nc missing, RZ missing in the layout | | | caught |

In two random draws of sizing faults (seeds 7331 and 2612), M1 and M4 at four times their length
stopped the ol bench with "output sits 0.09 V from 0.9 V" and M2 at a quarter of its width with
-0.119 V, which signoff counts as no catch. The systematic offset of the supply bench's follower
catches all three (a row of 5 mV either way, against 1.38 to 1.90 mV for the sound cell).
model_gbw_double applies tests/faults/model_gbw_double.patch to a copy of verilog/kiln_opamp.va,
which takes the model's unity frequency at twice the measured GBW, and recompiles it; the model
bench runs at tt alone. The mfyr_four_length fault is caught at one corner only, by 0.48 %. The kit's MIM model adds
0.15 um to the width and the length of a plate (0.245 um at ss_hot, 0.055 um at ff_cold), so CC
at a quarter width keeps 0.254 of its capacitance at tt, 0.257 at ss_hot and 0.252 at ff_cold,
and GBW rises to 18.1, 14.3 and 22.0 MHz. MP at half width leaves range_high 0.71 dB inside the
row at ss_hot, as `kilnsize size` predicts (mp_half_high_vs_mid_db, -5.23 dB), so the fault stands
in `signoff/pending` as opamp:faults:mp_half and the verdict is SIGNOFF OPEN. MP is not made
narrower to catch it. On the layout of 0b664d5, `signoff run signoff/opamp.toml --only faults`
gave 36.7, 42.2 and 31.7 deg for miller_quarter and -2.65, -5.22 and -2.29 dB for mp_half.

### 9.4 Two-load characterisation

The twoload bench (benches/twoload.sp) reads the open-loop gain at 1 Hz with the DC servo at
R_L = 10 kOhm and at 2 kOhm, both to 0.9 V, and unloaded, and the open-loop output impedance
Z_out from an AC current into OUT. Its post script, benches/twoload.tcl, solves the two loaded
gains with the code of `kilnsize twoload` and prints R_out and A_OL beside Z_out and the unloaded
gain. doc/characterisation.rst gives the notes' worked example, the sigma table, the figures of
every corner in the CI run of d793cad, the prediction of `kilnsize check` and a hand calculation of
R_out. In the CI run of section 8:

| Corner  | R_out, two loads | Z_out    | rout_err_pct | A_OL, two loads | Unloaded gain | aol_err_db |
|---------|------------------|----------|--------------|-----------------|---------------|------------|
| tt      | 66.61 kOhm       | 65.71 kOhm | 1.38 %     | 85.27 dB        | 85.17 dB      | 0.10 dB    |
| ss_hot  | 77.32 kOhm       | 75.35 kOhm | 2.62 %     | 81.78 dB        | 81.58 dB      | 0.19 dB    |
| ff_cold | 56.62 kOhm       | 56.19 kOhm | 0.76 %     | 85.73 dB        | 85.68 dB      | 0.05 dB    |

The difference comes from the load's DC current: the servo holds OUT at 0.9 V less the systematic
offset, so the 2 kOhm load carries about 1 uA and moves the output stage between the two gain runs
(doc/characterisation.rst, section 2.4).

### 9.5 KLU against SPARSE

The rows of the extracted cell were judged twice on the same sizes and layout: by `signoff run
signoff/opamp.toml --only spec` on a clone of d326877 with SPARSE 1.3 and the typed nodesets of
that commit, whose sizes, layout and benches are those of 286feb6, and by the CI run of 290dc0a
with KLU and the predicted starts of section 5.3, whose figures the CI run of 2b3db51 (section 8)
repeats to the last digit. The SPARSE run's worst figures are those of the
CI run of 286feb6 in section 9, but for servo_settles, which read 4.5 uV at ff_cold where that run
read 4.3 uV. The figures are given in the following table.

| Row              | Unit    | tt, SPARSE | tt, KLU  | ss_hot, SPARSE | ss_hot, KLU | ff_cold, SPARSE | ff_cold, KLU |
|------------------|---------|------------|----------|----------------|-------------|-----------------|--------------|
| dc_gain          | dB      | 67.5858    | 67.5858  | 62.9548        | 62.9547     | 69.2615         | 69.2615      |
| gbw              | MHz     | 7.65691    | 7.6569   | 5.65262        | 5.6526      | 9.86522         | 9.86522      |
| phase_margin     | deg     | 82.6066    | 82.6066  | 85.0108        | 85.0108     | 78.9647         | 78.9647      |
| supply_current   | uA      | 141.295    | 141.295  | 151.722        | 151.722     | 133.464         | 133.464      |
| range_low        | dB      | -0.180108  | -0.179959 | 0.144207       | 0.145226    | -0.367492       | -0.367492    |
| range_high       | dB      | -1.87775   | -1.87781 | -3.42979       | -3.43079    | -1.47377        | -1.47378     |
| offset_sigma     | mV      | 1.57515    | 1.57513  | 1.63005        | 1.63005     | 1.53536         | 1.53536      |
| gbw_prediction   | %       | 9.06959    | 9.06967  | 7.89571        | 7.89596     | 9.98135         | 9.98135      |
| pm_prediction    | %       | 2.21274    | 2.21273  | 1.66331        | 1.66332     | 2.29128         | 2.29128      |
| two_load_rout    | %       | 1.37264    | 1.37582  | 2.60619        | 2.61906     | 0.762215        | 0.762217     |
| two_load_aol     | dB      | 0.10023    | 0.10013  | 0.192885       | 0.193876    | 0.0544182       | 0.0544182    |
| psrr_1k          | dB      | 54.7653    | 54.7653  | 49.1782        | 49.1783     | 55.715          | 55.715       |
| cmrr_1k          | dB      | 56.4954    | 56.4953  | 56.2949        | 56.2946     | 56.657          | 56.657       |
| noise_1m         | nV/rtHz | 24.8477    | 24.8477  | 32.0504        | 32.0505     | 19.7594         | 19.7594      |
| slew_rise        | V/us    | 6.02157    | 6.02157  | 5.31051        | 5.31051     | 6.78461         | 6.78461      |
| slew_fall        | V/us    | 6.61486    | 6.61486  | 5.81795        | 5.81795     | 7.44571         | 7.44571      |
| icmr_high_inside | mV      | 121.21     | 121.21   | 131.79         | 131.79      | 110.46          | 110.46       |
| icmr_low_inside  | mV      | 456.042    | 456.042  | 432.975        | 432.975     | 367.239         | 367.239      |
| servo_settles    | uV      | 2.1        | 4.2      | 0              | 0           | 4.5             | 3.1          |
| iq_prediction    | %       | 6.83139    | 6.83139  | 5.40442        | 5.40441     | 7.76569         | 7.76569      |

DC gain, GBW, phase margin, supply current, offset, the predictions, PSRR, CMRR, noise, slew, the
input range and I_Q agree to the sixth digit or better. The range and two-load figures moved by up
to 0.001 dB and 0.013 % (two_load_rout at ss_hot). These benches solve their operating point at
ngspice's default tolerance (reltol 1e-3), and SPARSE and KLU, from their own starts, stop Newton
at slightly different points within it. Each of these figures is a difference of two gains, so it
shows the small change of each gain. With reltol 1e-6 in copies of the range and twoload decks,
both solvers read 0.14522 and 0.14523 dB for range_low at ss_hot and 2.5877 % for two_load_rout at
ss_hot (1.3726 and 1.3725 % at tt), so the change is the tolerance's and not the solver's. The
benches keep the default tolerance, as in the runs before. servo_settles moved because its window
moved (section 5.3), from 60 to 100 us to 13.4 to 23.4 us.

## 10. Views

The amplifier is delivered with the views in the following table. Each is made from the sizes or
from the built layout by a command of the project, and each committed one names its generator on
its first line.

| View                 | File                       | Made by                                   | Judged by                                  |
|----------------------|----------------------------|-------------------------------------------|--------------------------------------------|
| sizes                | views/kiln_opamp.sizes.tcl | `kilnsize size`                           | signoff rebuilt                            |
| schematic            | views/kiln_opamp.spice     | `kilnsize netlist`                        | signoff rebuilt and lvs                    |
| LEF abstract         | views/kiln_opamp.lef       | `make lef` (layout/lef.tcl, Magic)        | signoff lef and rebuilt                    |
| xschem symbol        | views/kiln_opamp.sym       | `kilnsize symbol`                         | signoff rebuilt, `make follower`           |
| Verilog-A model      | verilog/kiln_opamp.va      | `kilnsize model` from a signoff run       | rows model_* of signoff/opamp.toml at tt   |
| datasheet            | doc/kiln_opamp_datasheet.rst | `kilnsize datasheet` from a signoff run | `make datasheet` in CI, into build/datasheet |

`make views` copies the first four from build/opamp/ after a change. The model is written from a
signoff run folder and is not rebuilt in CI, because it needs the run that judges it.

### 10.1 LEF abstract

layout/lef.tcl loads the built layout in Magic, gives each port its direction and use, and writes
the abstract with `lef write -hide`, which covers each layer with one obstruction and cuts the pins
out of it. The pins are given in the following table.

| Pin   | Direction | Use    | Layer  | Place                          |
|-------|-----------|--------|--------|--------------------------------|
| VDD   | inout     | power  | metal2 | rail along the top edge        |
| VSS   | inout     | ground | metal2 | rail along the bottom edge     |
| INP   | input     | analog | metal1 | left edge                      |
| INN   | input     | analog | metal1 | left edge                      |
| IBIAS | input     | analog | metal1 | left edge                      |
| OUT   | output    | analog | metal1 | right edge                     |

The macro is 128.38 by 101.37 um (CLASS BLOCK). signoff/opamp.toml names the committed copy under
[library] lef, so signoff's lef check judges its size and its pins against the layout, and a
[[rebuilt]] entry compares it with build/opamp/kiln_opamp.lef. A family member's configuration
leaves the LEF out.

### 10.2 Symbol and follower testbench

`kilnsize symbol` writes the xschem symbol from the port list of lib/kilnsize/topology.tcl, with
the pins numbered in the subcircuit's order (VDD VSS INP INN OUT IBIAS). The symbol sets
spice_primitive, because without it xschem writes an empty kiln_opamp subcircuit of its own beside
the cell's netlist, and ngspice takes the first of two definitions without a warning.

benches/follower.sch places the symbol as a follower with the specification's load (10 kOhm to
0.9 V and 10 pF), 10 uA into IBIAS and an input step from 0.85 to 0.95 V at 100 ns. `make follower`
(benches/follower.tcl) netlists it with xschem in batch mode, with a HOME of its own inside the run
folder, runs a 1.1 us transient at tt on the built schematic netlist, and fails unless OUT lies
within 5 mV of INP at the end and OUT, x, y, d1 and tail stay within the rails. An operating point
alone cannot judge the symbol, because OUT = INN is also a DC solution of a follower whose inputs
are swapped. tests/symbol.test applies tests/cases/symbol/swap_inputs.patch to a copy of the
symbol, and that run must fail.

### 10.3 Verilog-A model

verilog/kiln_opamp.va is a behavioural Miller amplifier (module kiln_opamp_va, the subcircuit's
ports). A first stage, limited smoothly to the two slew currents, drives an inner node, a Miller
capacitor with a nulling resistor returns OUT to it, and a second stage with a lag drives OUT
against R_out, with smooth clamps at the two output limits. Supply currents return through VDD
and VSS. `kilnsize model` fills verilog/kiln_opamp.va.in with the figures of one signoff run at
tt, given in the following table. Each parameter is a measured figure of that run, and none is
fitted to the comparison.

| Parameter          | Figure of the run                         |
|--------------------|-------------------------------------------|
| gain_db            | dc_gain row                               |
| gbw_mhz            | gbw row                                   |
| pm_deg             | phase_margin row                          |
| f2_mhz             | f2_mhz of the ol bench (phase at -135 deg) |
| rise_v_us, fall_v_us | slew_rise and slew_fall rows            |
| offset_mv          | systematic_offset row                     |
| low_v, high_v      | swing_low and swing_high rows             |
| rout_ohm           | rout_ohm of the two-load method           |
| supply_ua          | supply_current row                        |

The figures that no row of the specification holds are measured by the benches themselves. The
ol bench prints f2, where the open-loop phase has fallen by 135 deg (34.50 MHz at tt). The supply
bench prints the offset of its follower at 0.9 V without mismatch, which the row systematic_offset
holds within 5 mV either way. The swing bench (benches/swing.sp) drives the open-loop cell into the
specification's load with INP 50 mV below and above INN at 0.9 V and prints the lowest and highest
output, which the rows swing_low (at most 0.2 V) and swing_high (at least 1.6 V) hold to the levels
of the range rows. It solves only the two ends, because ngspice in signoff's compatibility mode
applies the nodesets again at every point of a DC sweep (section 8).

The second stage's conductance and lag are solved so that the excess phase of the loop is 90 deg
less the phase margin at the GBW and 45 deg at f2. A single second pole at f2 gave 77.6 deg against
the cell's 82.6 deg at tt in a run of the model bench on the extracted netlist of 5e57dc5, because
the cell's excess phase rises faster than one pole's.
`make model` compiles the model with `openvaf --target_cpu generic` into build/model/. The model
bench (benches/model.tcl, a command bench of signoff/opamp.toml at tt) runs the ol, swing and slew
set-ups on the extracted cell and on the model, loaded with `pre_osdi`, and prints the
differences that the rows model_gain (1 dB), model_gbw (10 %), model_pm (5 deg), model_rise and
model_fall (10 %), model_low and model_high (50 mV) judge. A missing .osdi or a corner other than
tt fails the bench.

The committed model was written from the signoff run of the CI run of 1ffe457 (section 8), and
the model bench of that run gave the figures in the following table.

| Figure            | Extracted cell | Model        | Difference | Row limit |
|-------------------|----------------|--------------|------------|-----------|
| DC gain           | 67.5858 dB     | 67.5857 dB   | 0.0001 dB  | 1 dB      |
| GBW               | 7.6569 MHz     | 7.6426 MHz   | 0.19 %     | 10 %      |
| phase margin      | 82.607 deg     | 82.639 deg   | 0.03 deg   | 5 deg     |
| rising slew       | 6.0187 V/us    | 5.9449 V/us  | 1.23 %     | 10 %      |
| falling slew      | 6.6104 V/us    | 6.5550 V/us  | 0.84 %     | 10 %      |
| low output limit  | 10.45 mV       | 10.07 mV     | 0.38 mV    | 50 mV     |
| high output limit | 1.78535 V      | 1.78574 V    | 0.39 mV    | 50 mV     |

The bench's slew set-up holds each step for 0.6 us instead of the slew bench's 2 us, so the cell's
rates read 6.0187 and 6.6104 V/us against 6.0216 and 6.6149 V/us in the slew bench.

The model does not hold the input range, CMRR, PSRR, noise, the input capacitance, supply or
temperature, and its gain margin is about half the cell's in dB (15.6 dB against 32.4 dB, read from
one run of the ol set-up outside the bench on the extracted netlist of 5e57dc5). The inner node is
bounded so that the output current stays finite, which caps it near 0.2 mA, so a load much heavier
than the specification's clips early. IBIAS is a fixed 70 kOhm to VSS.

### 10.4 Datasheet

`kilnsize datasheet` (`make datasheet`) writes doc/kiln_opamp_datasheet.rst from one signoff run
folder: the design, the pins, the corners and the load, the follower's input range at each corner
(the icmr bench's followed ends and the sizing tool's reported ones), one row for every row of the
limits file and of the project's own rows with its limit, minimum, typical (tt) and maximum over the
locked corners, the worst corner and its status, the two-load table, the planted faults with their
outcome, the area, the plots, and the run that made it (commit, date of report.json and signoff's
last line, which `make signoff` keeps in build/signoff/opamp.verdict). It reads report.json,
spec/values.csv, the two-load and icmr logs and the waveforms that the signoff benches write into
their own run folders, so it adds no simulation. The plots are given in the following table.

| Plot                        | Drawn from                                                   | Tool     |
|-----------------------------|--------------------------------------------------------------|----------|
| kiln_opamp_bode.png         | bode.txt of the ol bench at each corner (wrdata)             | gnuplot  |
| kiln_opamp_step_small.png   | step.txt of the step bench, the 10 mV step                   | gnuplot  |
| kiln_opamp_step_large.png   | step.txt of the step bench, the 0.25 V step                  | gnuplot  |
| kiln_opamp_offset.png       | vos_mv of the 120 offset samples                             | gnuplot  |
| kiln_opamp_layout.png       | build/opamp/kiln_opamp.gds (layout/picture.py)               | KLayout  |

The step bench (benches/step.sp) is a follower with the specification's load, stepped by 10 mV at
0.9 V and then from 0.82 to 1.07 V. Its large step is 0.25 V and not 0.5 V, because the sizing
tool's reported input range at ff_cold (0.784 to 1.09 V) has no room for more. It prints the small
step's overshoot, which the project's row step_overshoot holds at 10 %, and the settling time of the
large step to 1 %. The writer stops, and writes nothing, where report.json, values.csv, a row's
value at a locked corner, a two-load or icmr figure, a waveform or a plot is missing or cannot be
read, and where an input range's low end is not below its high end or the corners' ranges have no
common part. `plots::draw` also reads the unity-gain frequency of every Bode file at 0 dB and stops
where it lies more than 2 % from the ol bench's gbw_mhz of the same run (0.017 to 0.025 % apart at
the three corners of the run in tests/cases/plots). CI writes the datasheet into build/datasheet
after signoff and fails where it stops. The committed copy in doc/ is renewed with `make datasheet`
after a signoff run and is not compared in CI, because its run line changes.


## 11. VGA

kiln_vga is a non-inverting amplifier with gains 1, 2, 4 and 8 around kiln_opamp. A ladder of eight
equal res_xhigh_po units runs from VREF to OUT, and four transmission gates, each an nfet and a
pfet with its own inverter, join the tap of the selected code to the op-amp's inverting input. The
taps lie at OUT and at four, two and one units above VREF. The ports are given in the following
table.

| Port      | Direction | Description                                          |
|-----------|-----------|------------------------------------------------------|
| VDD, VSS  | supply    | 1.8 V and ground                                     |
| IN        | input     | signal, to INP of the op-amp                         |
| VREF      | input     | reference of the ladder, 0.9 V                       |
| OUT       | output    | op-amp output                                        |
| IBIAS     | input     | 10 uA reference of the op-amp                        |
| SEL0-SEL3 | input     | one-hot gate selects, 1.8 V logic                    |

### 11.1 Sizing

`kilnsize vga` (`make vga`) sizes the ladder unit from the passives table at tt so that the ladder
holds at least 40 kOhm: a res_xhigh_po_2p85 unit of 6.935 um, 5000.3 Ohm at tt, on the 5 nm grid
and above the kit's shortest body. It prints the worst ratio mismatch of the taps from the kit's
coefficient (sw_mm_sky130_fd_pr__res_xhigh_po), 0.98 % one sigma at gain 8. Each gate is sized
from its on-resistance over the op-amp's input range at tt, ss_hot, ff_cold and the crossing
ss_cold, so that the pole of the tap's Thevenin resistance R_T n(8 - n)/64 and the gate against
the capacitance of INN and the off gates lies at least five times above the code's crossover
GBW/G. The smallest width of 1, 2, 4, 8, 16 and 24 um that meets the rule at every corner is taken.
ss_cold sets every width. The gates are given in the following table, from `kilnsize vga` in the
CI run of 6fb7b4d.

| Code | Gain | Tap | Gate (nfet and pfet) | R_on, ss_cold | Pole over GBW/G, least (corner) |
|------|------|-----|----------------------|---------------|---------------------------------|
| 0    | 1    | n8  | 24 um / 0.15 um      | 8.49 kOhm     | 6.48 (ss_cold)                  |
| 1    | 2    | n4  | 24 um / 0.15 um      | 8.49 kOhm     | 5.51 (ss_cold)                  |
| 2    | 4    | n2  | 8 um / 0.15 um       | 25.5 kOhm     | 6.63 (ss_cold)                  |
| 3    | 8    | n1  | 4 um / 0.15 um       | 51.0 kOhm     | 8.14 (ss_cold)                  |

`kilnsize vga-netlist` writes build/vga/kiln_vga.spice from the VGA's sizes alone, with the
op-amp as the subcircuit kiln_opamp, and views/kiln_vga.spice is the committed copy
(tests/vga.test compares them).

### 11.2 Benches on the schematic

`kilnsize check -vga` (`make vga-check`, in CI) runs the VGA's benches on the schematic netlists at
tt, ss_hot and ff_cold, each deck running the four codes with its select sources altered between
runs, and the loop deck also at ss_cold. The load is 10 pF, and the signals lie about VREF inside
the op-amp's input range. The benches are given in the following table.

| Bench               | Set-up                                                        | Figures                         |
|---------------------|---------------------------------------------------------------|---------------------------------|
| benches/vga_gain.sp | AC at 1 kHz on IN                                             | err_code0_pct to err_code3_pct  |
| benches/vga_bw.sp   | closed-loop -3 dB frequency over GBW/G, GBW from a kiln_opamp in the ol set-up of the same deck | ratio_code0 to ratio_code3 |
| benches/vga_step.sp | a 10 mV step on IN about VREF                                 | overshoot_code0 to overshoot_code3 |
| loop deck (written by the check) | loop gain of each code, broken at the op-amp's INN | pm_code0 to pm_code3        |

The gain bench fails its run where a code's gain lies more than 10 % from G, because that is a
wiring fault (tests/vgacheck.test joins the gate of code 2 to the tap of code 1 in a copy of the
netlist, and the bench stops with a gain of 2.00 at code 2). The check exits 3 where a loop phase
margin lies below 60 deg (the project's row kilnsize:vga:gate_phase) or a step overshoot above
10 %. Gain error (1 %) and bandwidth (0.7 to 1.5) are stretch rows of the specification, printed
as met or missed. The VGA's benches start from files of their own, build/vga/nodesets/CORNER.sp,
with the op-amp's predicted nets under xdut.xamp, because without a start two runs at tt settled
with inn at -0.84 V.

The loop deck breaks the loop at the op-amp's INN with a voltage and a current injection and
combines them as T = (Tv Ti - 1)/(Tv + Ti + 2), so that the op-amp's input capacitance stays on the
gates' side of the break. An inductor and capacitor break took that capacitance away and read 0.4
to 3.2 deg high, and with every gate at 1 um it read 91 deg where double injection reads 45.7 deg
(two runs on the schematic at ss_cold with IN at 1.0 V, outside CI). Each code also runs with IN
at the level where its gate's on-resistance peaks (the sizing's worst point, held inside the input
range and with OUT within 0.2 to 1.6 V). The loop phase margins of `make vga-check` in the CI run of
6fb7b4d (section 8) are given in the following table (deg, codes 0 to 3).

| Corner  | IN at VREF                  | IN at the weak level        |
|---------|-----------------------------|-----------------------------|
| tt      | 82.3, 82.6, 86.8, 88.6      | 82.1, 82.4, 86.5, 88.3      |
| ss_hot  | 84.6, 84.3, 87.6, 89.0      | 84.6, 84.2, 87.4, 88.9      |
| ff_cold | 78.8, 80.4, 85.7, 88.0      | 78.0, 79.8, 85.0, 87.6      |
| ss_cold | 91.5, 87.1, 89.0, 89.5      | 86.4, 84.6, 85.4, 86.5      |

tests/vgacheck.test narrows every gate to 1 um in a copy of the sizes
(tests/cases/vgacheck/narrow_gates.patch), and the loop at ss_cold then reads 46.6 deg at code 0
at 1.005 V, which fails the row. The step overshoot is at most 0.025 % on the schematic (ff_cold,
code 1), which is the slow tail of the response and not ringing.

### 11.3 Second readings

`kilnsize check -vga` prints three second readings and fails where one lies outside its tolerance.
They are given in the following table, from `make vga-check` in the CI run of 6fb7b4d.

| Reading                                                      | tt         | ss_hot     | ff_cold    | ss_cold   | Tolerance |
|--------------------------------------------------------------|------------|------------|------------|-----------|-----------|
| code 3 gain error against 8 A/(8 + A - A_cm), A and A_cm of ladder-loaded op-amps in the same deck | 0.0335 against 0.0342 % | -0.0218 against -0.0210 % | 0.0376 against 0.0382 % | | 0.1 point |
| code 0 -3 dB frequency against the op-amp's own unity frequency | 9.83 against 8.19 MHz | 6.93 against 6.00 MHz | 13.76 against 10.65 MHz | | 50 % |
| code 0 loop phase against the op-amp's ol set-up loaded by the ladder | 82.3 against 83.6 deg | 84.6 against 85.7 deg | 78.8 against 80.2 deg | 91.5 against 93.6 deg | 3 deg |

The gain reading takes A from an op-amp loaded by the ladder, because the 10 kOhm load of the ol
set-up lowers A at 1 kHz from 74.8 to 67.8 dB at tt, and subtracts the common-mode gain A_cm,
because the op-amp's CMRR near 56 dB adds about 0.16 % to the gain, as much as the finite A takes
away. The bandwidth ratio mixes loads, since GBW comes from the op-amp with 10 kOhm while the
VGA's op-amp sees the 40 kOhm ladder.


### 11.4 Layout

`layout/kiln_vga.tcl` (`make vga-layout`, after `make layout` and `make vga`) draws kiln_vga in Magic
from build/vga/sizes.tcl with the op-amp's unit, row and floor-plan procedures. The signed-off
kiln_opamp is placed as a subcell read from build/opamp/mag, and it takes the first row. Its edge pins
are run out on metal1 to stubs beside it, and its rails are tied by stubs to tracks above and below
it. The ladder and the gates stand in the rows below.

The ladder is one array of ten bodies drawn by the kit's res_xhigh_po generator in one p+ ring on
VSS. The end bodies are dummies strapped to the ring on metal1, and the eight units stand between them
in the order R7 R5 R3 R1 R2 R4 R6 R8, so that R1 and R2, and R1 to R4, are centred on the array and R1
lies half a unit pitch off its centre. Odd units run up from their lower node and even units down, so
that each node is reached from one side of the array. Every finger of a gate and each inverter device
is a unit in its own ring, as the op-amp's transistors are. The inverters are too short for the bulk
tie under the gate jumper, so their rings are tied to the source bar on metal1 instead.

The pins are given in the following table.

| Port                          | Edge                 | Layer                                  |
|-------------------------------|----------------------|----------------------------------------|
| VDD                           | top, whole width     | metal2 rail, 1.5 um                    |
| VSS                           | bottom, whole width  | metal2 rail, 1.5 um, tied to the ring  |
| IN, VREF, IBIAS, SEL0-SEL3    | left                 | metal1 track end                       |
| OUT                           | right                | metal1 track end                       |

The outline is 148.5 um by 146.8 um, 21798 um2 by signoff's figure, 1.67 times the op-amp's area.
`layout/check_layout.py --vga` checks the op-amp subcell, the ladder's ring and dummies, the rings of
the gates and the pins, and tests/layout_check.test runs it on the built layout and on faulty copies.

signoff/vga.toml judges kiln_vga and kiln_opamp, each from its own layout and schematic with wire
resistance extracted. The gain, bw and step benches of section 11.2 run on the extracted kiln_vga,
and the project's rows step_overshoot_0 to step_overshoot_3 bound the step overshoot of each code to
10 %. The step deck starts codes 1 to 3 by gmin stepping, because at ff_cold Newton for code 1
overflowed in a ladder unit's model and signoff fails a run whose log holds that error. The figures
of a full run (`signoff run signoff/vga.toml -j 2` on two cores, 369 to 386 s) are given in the following
table, codes 0 to 3.

| Figure                   | tt                          | ss_hot                      | ff_cold                     | Limit             |
|--------------------------|-----------------------------|-----------------------------|-----------------------------|-------------------|
| gain error (%)           | 0.336, 0.342, 0.301, 0.105  | 0.311, 0.307, 0.253, 0.041  | 0.365, 0.376, 0.335, 0.120  | 1, stretch        |
| bandwidth over GBW/G     | 1.314, 1.327, 1.137, 1.078  | 1.241, 1.266, 1.122, 1.077  | 1.421, 1.417, 1.174, 1.097  | 0.7 to 1.5, stretch |
| step overshoot (%)       | 0.003, 0.019, 0.017, 0.003  | 0.003, 0.012, 0.010, 0.001  | 0.026, 0.018, 0.022, 0.004  | 10                |

The gain error of the extracted cell is two to three times the schematic's at codes 0 to 2. The
extracted op-amp alone does not cause it, because the schematic VGA around the extracted kiln_opamp
reads 0.135, 0.121, 0.091 and 0.033 % at tt. Most of it comes from the wiring of OUT. The ladder's
current leaves the op-amp's OUT stub on a metal1 track the op-amp's width long, and the error at
code 0 puts about 130 Ohm of wire between the port and the tap of code 0. A copy of the generator that mirrored the op-amp, with OUT next to
the trunks, read 0.202, 0.208, 0.166 and 0.031 % at tt, but the step deck then found no operating
point at ff_cold (code 2), so the op-amp is drawn unmirrored. The planted fault vga_gate2_tap1 draws
the gate of code 2 on n4, and lvs catches it.

CI runs `make signoff-vga` after the op-amp's sign-off and the datasheet and fails when it fails. A
[[rebuilt]] entry compares views/kiln_vga.spice with the netlist just written. The four cosim rows
of the specification have no bench until the decoder and its co-simulation are built, so they stand
in `signoff/pending` and the verdict is SIGNOFF OPEN. The run took 420 s on two cores in the CI run
of section 8.
