# lathe-body

lathe-body is a Tcl tool that sizes and draws a 0.6 V bulk-driven pseudo-differential OTA for the switched-capacitor integrators of a delta-sigma modulator, on SKY130 with nfet_01v8_lvt and pfet_01v8_lvt. From a configuration of targets it sweeps the devices into tables, solves the sizing of the OTA from them, and writes the transistor netlist and a Magic Tcl script that draws the whole block with the kit's device generators, and batch Magic turns that script into GDS and LEF. The design follows "A 0.4 V Bulk-Driven Amplifier for Low-Power Data Converter Applications" (Section 2.1 and Figure 1), and doc/design.rst describes it.

## Commands

| Command | What it does |
| --- | --- |
| `make` | runs the main job on configs/modulator_integrator.tcl: the device tables, the sizing and its report (build/integrator_ota/sizing.tcl and sizing.rst), the netlist, the layout script, and the block's GDS and LEF from Magic, in build/ |
| `make test` | runs every test (`tclsh tests/all.tcl`), which ends with `tests: N passed, N failed` |
| `make check-rings` | checks in the built layout that a closed substrate ring surrounds each input pair, and prints a line for each pair |

On a machine of this kind these commands need no other set-up. The steps can also be run one at a time, as `tclsh bin/lathe-body STEP configs/modulator_integrator.tcl` with STEP one of tables, size, netlist, layout, magic, window and run. `make -j 2 tables` builds the device tables of the five kit sections side by side.

## What the project needs

| Tool | Use |
| --- | --- |
| tclsh 8.6, make, patch | the tool, its steps and the fault runs |
| ngspice | every simulation |
| Magic, Netgen, KLayout | drawing, extraction, LVS and DRC |
| the sky130A kit in $PDK_ROOT | models, device generators and rule decks |
| `signoff` | the project's sign-off |

The sign-off is `signoff run signoff/integrator_ota.toml`, run on what `make` has just built. It reads signoff/integrator_ota.limits.toml, the project's copy of the locked specification, through signoff/integrator_ota.toml. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every figure that is not met and every part that is not built yet, with its reason.

.ci/run installs what it uses, builds everything from source, runs the guard-ring check, `make test` and the whole sign-off, and prints signoff/pending.

## Repository

| Path | Holds |
| --- | --- |
| bin/lathe-body | the command |
| lib/lathe/ | the Tcl package, one file for each step |
| configs/ | one configuration of targets for each block |
| benches/ | the ngspice benches, the window probes and three study scripts that CI does not run (time_ac.tcl, stage1_sigma.tcl, and predicted.tcl, which sets the sizing step's predictions beside a sign-off run) |
| cells/ | committed small views: the block's LEF, which the sign-off holds equal to the one just built |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | tcltest files, tests/cases/ for inputs the project writes, tests/fixtures/ for files taken from elsewhere, tests/faults/ for the planted bugs |
| doc/ | the design, the design review table and short reports |
