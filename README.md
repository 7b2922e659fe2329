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
replica MPR carries I_Q/k and the output stage holds its quiescent current at every corner.

The ports of the cell are given in the following table.

| Port  | Direction | Description                                           |
|-------|-----------|-------------------------------------------------------|
| VDD   | supply    | 1.8 V                                                 |
| VSS   | ground    | 0 V and the substrate tie                             |
| INP   | input     | non-inverting input                                   |
| INN   | input     | inverting input                                       |
| OUT   | output    | rail-to-rail output                                   |
| IBIAS | input     | 10 uA reference current sunk by the cell, fed from VDD |

## 2. Set-up

Two commands do all the set-up on a machine of the project's kind (ngspice, Magic, Netgen,
KLayout and the sky130A PDK under `PDK_ROOT`):

    make          # tables, sizes, netlist and layout of the reference specification
    make test     # the above, the self-check, the family, the tcltest suites and signoff run

`make test` needs the `signoff` command, which the project uses as its sign-off and does not
supply. Only a run whose last line reads SIGNOFF PASS is signed off. While rows of
`signoff/pending` are open the verdict is SIGNOFF OPEN, and the pending list is printed after it.

## 3. Commands

| Command                               | Result                                                       |
|---------------------------------------|--------------------------------------------------------------|
| `kilnsize tables -corner NAME`        | build/tables/NAME.csv and NAME.passives.csv, one ngspice run  |
| `kilnsize size`                       | build/opamp/sizes.tcl, predict.csv, predict.txt, views/kiln_opamp.sizes.tcl |
| `kilnsize netlist`                    | build/opamp/kiln_opamp.spice from sizes.tcl alone            |
| `kilnsize check`                      | short benches on the schematic at every corner, predicted against simulated |
| `kilnsize twoload A1 RL1 A2 RL2`      | R_out and A_OL from the gains in dB at two loads             |
| `kilnsize sigma`                      | phase margin for sigma = 0.5, 1, 2, 3 and 5                  |

The commands run as `tclsh bin/kilnsize ...` from the project's root. A specification that
cannot be met stops `kilnsize size` with a message that names the row, and no file is written.

## 4. Specification family

Because the tool is the product, CI sizes a family of specifications besides the reference. Each
member is a file in `tests/cases/specs/` with the keys of `specs/reference.tcl`, and names its own
limits file beside it (NAME.limits.toml). That file holds the locked corners and rows with the
member's GBW and phase-margin minimum, and its about text of dc_gain names the member's load. The
extra key `expect` states whether the tool is meant to size the member (sized) or to stop on it
(infeasible). The readers of the tool ignore it.

The members are listed in the following table.

| Member     | R_L     | C_L    | GBW min | PM min | Expect     |
|------------|---------|--------|---------|--------|------------|
| rl_5k      | 5 kOhm  | 10 pF  | 5 MHz   | 60 deg | sized      |
| rl_2k      | 2 kOhm  | 10 pF  | 5 MHz   | 60 deg | sized      |
| light_fast | 50 kOhm | 2 pF   | 12 MHz  | 60 deg | sized      |
| heavy_slow | 20 kOhm | 30 pF  | 2 MHz   | 75 deg | sized      |
| cl_30p     | 10 kOhm | 30 pF  | 5 MHz   | 65 deg | sized      |
| mid_8m     | 20 kOhm | 5 pF   | 8 MHz   | 70 deg | sized      |
| cl_500p    | 10 kOhm | 500 pF | 12 MHz  | 75 deg | infeasible |

No two-stage amplifier of this kind can meet cl_500p inside the supply row. At 75 deg the second
pole must lie near 3.7 times the GBW (about 45 MHz), which asks for about 140 mS in the output
stage. That is about 5 mA even at the weak-inversion limit of g_m/I_D (near 30 /V), against
400 uA.

`make family` runs one make job for each member. The job sizes the member with the reference's
tables, writes its netlist and, if it was sized, self-checks it with the ol and range benches at the
three locked corners, with the member's R_L and C_L in the benches. Every step leaves its log and
its exit code (NAME.status) in build/family/NAME/. `bin/family` then reads the folders and writes
build/family/summary.csv, with one line for each member and locked corner: the load, the predicted
and simulated gain_db, gbw_mhz, pm_deg, low_vs_mid_db and high_vs_mid_db, the GBW and phase-margin
prediction errors in percent, and the outcome.

The outcomes are given in the following table.

| Outcome        | Condition                                                                      |
|----------------|--------------------------------------------------------------------------------|
| met            | sized, both predictions within 20 % of simulation at every locked corner, no failing row in check.txt, and the simulated figures meet the member's dc_gain, gbw, phase_margin, range_low and range_high rows |
| miss           | a member meant to be sized that stops as infeasible, or misses any of the above |
| infeasible ROW | a member meant to be infeasible that stops at ROW                              |

A miss is not a CI failure. It stands in `signoff/pending` as `kilnsize:family:NAME` with what the
run saw. `bin/family` exits 1, and so fails CI, where the run and the pending list disagree (a
miss without its row, or a family row whose member met, stopped as meant or does not exist). It
also exits 1 on a member file that is missing or cannot be read, a missing log, status file or
check.txt, a check.txt without every row, a sizing that stops on anything but the infeasible
message, a failed netlist, an intended-infeasible member that was sized, or no member at all.

`make redraw` remakes build/opamp/kiln_opamp.spice and the layout from the sizes.tcl that is in
build/opamp, whatever its age, and never sizes. The planted faults damage that file and redraw.

## 5. Repository

| Folder    | Contents                                                         |
|-----------|------------------------------------------------------------------|
| bin/      | kilnsize entry script, family summary                            |
| lib/      | Tcl package: spec, tables, prediction, sizing, netlist, check    |
| specs/    | load-and-feedback specifications                                 |
| layout/   | Magic Tcl generator and the KLayout layout check                 |
| benches/  | ngspice benches and scripts of signoff and of `kilnsize check`   |
| signoff/  | opamp.toml, the locked limits tables, pending                    |
| views/    | committed sizes and schematic, each with its generator named     |
| doc/      | design review as built                                           |
| tests/    | tcltest suites, cases/ (own inputs), cases/specs/ (family), faults/ (planted faults) |

The locked tables are copied with `rsync -rl --exclude pending ../shared/lock/ .` and are never
edited here.

## 6. CI time

.ci/run installs what is missing and calls `make test`. The steps were timed in one run of
.ci/run on a clean clone with an empty HOME, on the 8-core development machine. The times are
given in the following table.

| Step                                      | Time  |
|-------------------------------------------|-------|
| installs (tools present, nothing to get)  | 0 s   |
| gm/ID tables, 3 corners in parallel       | 13 s  |
| sizing                                    | 35 s  |
| netlist                                   | 0 s   |
| self-check, 15 ngspice runs               | 13 s  |
| layout                                    | 2 s   |
| tcltest suites                            | 77 s  |
| signoff run opamp                         | 56 s  |
| total                                     | 3 min 16 s |

The family step came later and is not in that run. It was timed alone with `make family` from
scratch (build/tables present) while other flows shared the machine, at a load average of 6 to 8.
The times are given in the following table.

| Run                                        | Wall  | CPU   |
|--------------------------------------------|-------|-------|
| `taskset -c 0-3 make family JOBS=4`        | 125 s | 360 s |
| `taskset -c 4-5 make family JOBS=2`        | 198 s | 326 s |

Sizing a member takes about 36 CPU-seconds whatever its outcome, and the self-check of a sized
member about 36 more, so the time grows with the number of members that the tool sizes. With
six of the seven members sized, the family would need about 470 CPU-seconds, or about 4 minutes on
two cores.

Wire resistance (parasitics = "rc") was turned on after this timing. One `signoff run
signoff/opamp.toml -j 4` with it, faults included, took 18 min 11 s on the same machine. The
icmr bench alone ran 14 min at ff_cold and 7 min at ss_hot, against about 2 min for the whole
run without wire resistance.

## 7. Figures

The following figures come from that run, on the extracted netlist with wire resistance. The
worst corner is named, and signoff's own table is written to build/signoff/opamp/spec/table.md.

| Row              | Limit        | Worst     | Corner  |
|------------------|--------------|-----------|---------|
| dc_gain          | 60 dB min    | 63.5 dB   | ss_hot  |
| gbw              | 5 MHz min    | 5.81 MHz  | ss_hot  |
| phase_margin     | 60 deg min   | 69.4 deg  | ff_cold |
| supply_current   | 400 uA max   | 146 uA    | ss_hot  |
| range_low        | -6 dB min    | -0.70 dB  | ss_hot  |
| range_high       | -6 dB min    | -2.07 dB  | ss_hot  |
| offset_sigma     | 2 mV max     | 0.84 mV   | ss_hot  |
| gbw_prediction   | 20 % max     | 17.1 %    | ff_cold |
| pm_prediction    | 20 % max     | 5.9 %     | ff_cold |
| icmr_high_inside | 0 mV min     | 120.9 mV  | ff_cold |
| icmr_low_inside  | 0 mV min     | 335.5 mV  | ff_cold |
| servo_settles    | 100 uV max   | 2.6 uV    | ff_cold |
| iq_prediction    | 20 % max     | 12.8 %    | ff_cold |

The two-load rows are open until the twoload bench is built, and the fault mfyr_four_length is
not caught (section 6.2), so the verdict is SIGNOFF OPEN. The stretch row for area is missed at
18625 um2 against 15000 um2, and phase_margin_70 at 69.4 deg against 70 deg. Every open item
stands in `signoff/pending`.

### 6.1 Output-stage quiescent current

The iq bench sums the drain currents of every MP and every MN finger of the extracted cell in an
unloaded follower at 0.9 V, and the two sums must agree within 2 %. The following table gives the
MP sum against the prediction of `kilnsize size` and the schematic figure of `kilnsize check`.
The "c" column comes from a signoff run of the same sizes before wire resistance was turned on.

| Corner  | Predicted | Schematic | Extracted, "c" | Extracted, "rc" | Error, "rc" |
|---------|-----------|-----------|----------------|-----------------|-------------|
| tt      | 60.83 uA  | 58.41 uA  | 57.20 uA       | 54.22 uA        | 10.9 %      |
| ss_hot  | 61.22 uA  | 60.36 uA  | 58.99 uA       | 56.36 uA        | 7.9 %       |
| ff_cold | 60.96 uA  | 57.64 uA  | 56.62 uA       | 53.15 uA        | 12.8 %      |

### 6.2 Planted faults

Each fault scales one value of the built sizes.tcl with tests/faults/damage.tcl and redraws the
views with `make redraw`. The outcomes on the rc netlist are given in the following table.

| Fault              | Damage                 | Must fail          | Worst iq_err_pct    | Outcome         |
|--------------------|------------------------|--------------------|---------------------|-----------------|
| mnr_quarter_width  | MNR width times 0.25   | spec:iq_prediction | 89.1 % at ss_hot    | caught          |
| mfyr_four_length   | MFYR length times 4    | spec:iq_prediction | 18.6 % at ss_hot    | passes, pending |
