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
    make test     # the above, the self-check, the tcltest suites and signoff run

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

## 4. Repository

| Folder    | Contents                                                         |
|-----------|------------------------------------------------------------------|
| bin/      | kilnsize entry script                                            |
| lib/      | Tcl package: spec, tables, prediction, sizing, netlist, check    |
| specs/    | load-and-feedback specifications                                 |
| layout/   | Magic Tcl generator and the KLayout layout check                 |
| benches/  | ngspice benches of signoff and of `kilnsize check`               |
| signoff/  | opamp.toml, the locked limits tables, pending                    |
| views/    | committed sizes and schematic, each with its generator named     |
| doc/      | design review as built                                           |
| tests/    | tcltest suites, cases/ (own inputs)                              |

The locked tables are copied with `rsync -rl --exclude pending ../shared/lock/ .` and are never
edited here.

## 5. CI time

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

## 6. Figures

The following figures come from `signoff run signoff/opamp.toml` in the same CI run, on the
extracted netlist. The worst corner is named, and signoff's own table is written to
build/signoff/opamp/spec/table.md.

| Row              | Limit        | Worst     | Corner  |
|------------------|--------------|-----------|---------|
| dc_gain          | 60 dB min    | 64.1 dB   | ss_hot  |
| gbw              | 5 MHz min    | 5.94 MHz  | ss_hot  |
| phase_margin     | 60 deg min   | 70.1 deg  | ff_cold |
| supply_current   | 400 uA max   | 149 uA    | ss_hot  |
| range_low        | -6 dB min    | -0.63 dB  | ff_cold |
| range_high       | -6 dB min    | -1.81 dB  | ss_hot  |
| offset_sigma     | 2 mV max     | 0.84 mV   | ss_hot  |
| gbw_prediction   | 20 % max     | 13.8 %    | ff_cold |
| pm_prediction    | 20 % max     | 4.9 %     | ff_cold |

The two-load rows are open until the twoload bench is built, so the verdict is SIGNOFF OPEN. The
stretch row for area is missed at 18625 um2 against 15000 um2. Every open item stands in
`signoff/pending`.
