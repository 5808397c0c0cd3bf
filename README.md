<!-- ===========================================================================
     README.md    bhaws, the project's front page
     =========================================================================== -->

# bhaws

## 1. What it is

bhaws (Bandwidth, Headroom And Width Sizer) is a Tcl tool that sizes wideband front ends on SKY130 from gm/ID tables and hand equations, writes xschem schematics and ngspice benches, and proves its blocks in sign-off. It is used from tclsh, from the xschem console and from Magic. The first block is `ifamp`, an inductorless DC-coupled resistive-feedback cascode amplifier. The comparator behind it, `preamp_latch`, is sized and held on its schematic; it is laid out in the next release. Its reference at INN is REF of `ifamp_ref`, a replica of `ifamp` scaled down by 4, and the benches of `ifamp` load OUT with the comparator's input stage, the subcell `preamp` of its schematic.

## 2. Commands

The project is built and checked with the commands below, run from its root.

| Command | What it does |
|---|---|
| `make` | builds the device tables of `nfet_01v8` and `pfet_01v8` and the resistor tables of `res_high_po` at tt, ss_hot and ff_cold under `lut/`; sizes `ifamp` and its replica `ifamp_ref` from `specs/ifamp.tcl` into `build/size/ifamp/` and the comparator from `specs/preamp_latch.tcl` into `build/size/preamp_latch/`; writes the three schematics from their parameter files under `design/`, netlists them with xschem, and draws the layout of `ifamp` and its LEF with Magic, all under `build/` |
| `make check` | runs the test suite (`tclsh tests/all.tcl`, whose last line is `N passed, N failed`), then `make compare`, then `bhaws model ifamp -check`, then `make guard-ring`, then `bhaws static preamp_latch`, then `signoff run signoff/ifamp.toml` and `signoff run signoff/preamp_latch.toml`, then `make compare-extracted`, then `make datasheet-check` |
| `make compare` | sizes the second design `ifamp_light` from `tests/cases/ifamp_light.tcl` into `build/ifamp_light/` and netlists it, then runs `bhaws compare` on `ifamp` and on `ifamp_light`: the hand equations against ngspice on each schematic at every corner, with the estimates of wiring and gate resistance, which a schematic lacks, set to zero |
| `make compare-extracted` | runs `bhaws compare ifamp -extracted`: the hand equations with their estimates against ngspice on the netlist that the last sign-off run extracted, and each wiring estimate against the extraction |
| `make guard-ring` | runs `layout/guard_ring.py` on the built layout: M1, M2 and every other n-channel device must lie in one closed substrate ring tied to VSS; `doc/layout.rst` describes the check |
| `make datasheet` | runs the model check, then writes `doc/ifamp.rst` and its plots from the last sign-off run in `build/signoff/ifamp/`, which it does not start; `make check` ends with `make datasheet-check`, which holds every figure that the datasheet quotes to that run |
| `make sweeps` | runs the one-parameter studies of `ifamp` with `bhaws sweep` and writes `doc/ifamp_sensitivity.rst` from their tables |
| `make window` | runs `bhaws window ifamp`, which measures the driver window after extraction at every corner and at 1.71, 1.8 and 1.89 V; it judges nothing |
| `make crossings` | runs `bhaws crossings ifamp`, which runs the op, ac and noise benches of `ifamp` after extraction and the comparator's function bench at the six crossings of `signoff/crossings.toml` and at 1.71, 1.8 and 1.89 V, with a fixed and a tracking driver, and writes `doc/ifamp_crossings.rst`; it judges nothing |
| `make benchmark` | runs the table call below with this tool and with the per-length build of ede581a, taken from git into a run folder, once on all cores and once pinned to two; prints each one's wall and CPU seconds and ngspice processes and the two speed targets of the table build; then runs one sweep and prints its wall time and ngspice runs |

`make views` copies the sizers' parameter files and benches, the written schematics and symbols into `design/ifamp/`, `design/ifamp_ref/` and `design/preamp_latch/` and the LEF into `lef/`, where they are committed, and draws the layout's picture `doc/ifamp_layout.png` with `layout/render.py`; `signoff` fails its `rebuilt` check when a committed copy differs from the built one. From Tcl, the package loads with `lappend auto_path lib; package require bhaws`, which makes `bhaws` a command of the global namespace; from the shell, `bin/bhaws` takes the same commands, braced lists included. Every command finds the project by walking up from the working folder to the first folder that holds `signoff/` and `specs/`, or takes `-project DIR` before its name, and runs in that folder: relative paths in its words are taken from the project's root. `bhaws` alone prints the usage with its commands, and `-help` after a command gives that command's usage. An option given twice, an empty `-corners` and a list that cannot be read are errors that name the option. Spec and parameter files are read in a safe interpreter, so that `exit`, `exec`, `file`, `open` or `source` in one is a one-line error with its file and line, and the host keeps running. The device tables that `make` builds are in `lut/`. `bhaws size` writes into `design/NAME/` through `make views`, and into the folder of `-o` when it is given.

The package is loaded and called in each host as below, here from outside the project.

| Host | Command line |
|---|---|
| tclsh | `echo 'lappend auto_path /path/to/bhaws/lib; package require bhaws; puts [bhaws -project /path/to/bhaws lut lookup -device nfet_01v8 -corner tt -L 0.15 -vds 0.9 -vsb 0 -gmid 12 id_w]' \| tclsh` |
| xschem | `xschem --no_x -r -q --script session.tcl`, with the same three commands in `session.tcl` |
| Magic | `magic -dnull -noconsole session.tcl`, with the same three commands in `session.tcl` |

The device and resistor tables are built and read as below; `doc/lut.rst` describes the sweep, the columns and the file format. One ngspice process sweeps every length of a device at a corner. A build adds its lengths to the table it finds and keeps the table's other lengths, and replaces a table only with a whole one that reads back, so a failed or interrupted build leaves the old tables as they were. A lookup takes only a length of its table, and names the table's lengths when given another. One build at a time works on a table: a second build of the same table refuses at once while the first runs. A length below the kit's shortest is refused before ngspice starts.

    bhaws lut build -device sky130_fd_pr__nfet_01v8 -L {0.15 0.3 0.5} -corners {tt ss ff}
    bhaws lut resistors -corners {tt ss_hot ff_cold}
    bhaws lut lookup -device nfet_01v8 -corner tt -L 0.15 -vds 0.6 -vsb 0 -gmid 12 id_w cgg

The amplifier is sized and its hand equations are checked against ngspice as below; `doc/size.rst` gives the spec file, the equations and the results. The sizer writes nothing when a target is missed, and names each missed row. It also writes the replica `ifamp_ref` at the largest ratio of the spec whose offset and noise meet their budgets, with every finger count of `ifamp` a multiple of it, and reports the three figures at each ratio (`doc/size.rst`, Section 11).

    bhaws size fbcascode -spec specs/ifamp.tcl -gmid 18
    bhaws compare ifamp
    bhaws compare ifamp -extracted

`bhaws compare` fails when a figure on the schematic is more than 25% from ngspice, and when a figure more than 5% off on the schematic, or 10% off after extraction, has no row `bhaws:compare_NAME_FIGURE` (after extraction `bhaws:compare_NAME_extracted_FIGURE`) in `signoff/pending`, or such a row lists a figure that no corner misses.

The Verilog-A model `model/ifamp.va` is fitted to the schematic at tt and written by the first command below, and compared with the transistors through the same benches by the second; `make` compiles it with openvaf into `build/model/ifamp.osdi`. `doc/model.rst` describes the model, its fit and its check; `doc/ifamp.rst` is the datasheet of the block, written by `bhaws datasheet ifamp`.

    bhaws model ifamp
    bhaws model ifamp -check

The comparator is sized from the amplifier ahead of it as below: the sizer runs the noise bench of `ifamp` on its schematic at tt, reads its output level and output noise density, and sets the preamplifier's noise budget from them. Its offset bench searches the comparator's own offset between its pins and then the system's offset at the source of `ifamp`, with INP on OUT of `ifamp` and INN on REF of the replica. `bhaws static` holds the comparator's transient noise source against `.noise` with the clock held low, and `bhaws noise fit` is the post script that fits the noise bench's counted decisions to a Gaussian. `doc/preamp_latch.rst` describes the sizer, the benches and their results.

    bhaws size preamp_latch -from ifamp -noise-source .noise
    bhaws static preamp_latch
    bhaws noise fit -log FILE

The block is characterised while it is designed as below; `doc/characterisation.rst` describes the four commands. None gives a verdict: the limits are held by `signoff`. `bhaws bench` prints a line as each of signoff's runs ends and then signoff's own lines, and `bhaws window` reads signoff's row verdicts at each driver offset that its bisection tries.

    bhaws sweep ifamp -param Rfb -span 0.5:2 -steps 9
    bhaws bench ifamp -corners {tt ss_hot ff_cold} -mc 30 -seed 11
    bhaws window ifamp -span -0.2:0.2
    bhaws crossings ifamp

## 3. Required tools

The tools below must be on the PATH. `.ci/run` installs the Debian packages and expects the rest as installed on the build machine.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF and the specification rows over corners and mismatch |
| tclsh 8.6 with tcllib | the tool and its tests |
| ngspice | benches and tests; ngspice 45 seeds `trnoise` from the process id, and neither `set rndseed`, `setseed` nor `.options seed` repeats it, so the comparator's noise benches use the nearest source that can be seeded, a `trrandom` Gaussian averaged over one step, which has `trnoise`'s density (the plan, Section 4.4) |
| xschem | netlist of the schematic |
| Magic, with the sky130A kit under `PDK_ROOT` | layout and LEF |
| openvaf | compiles the Verilog-A model |
| gnuplot (Debian `gnuplot-nox`, installed by `.ci/run`) | the datasheet's plots |
| netgen, KLayout | used by `signoff` for LVS and DRC |
| Python 3 with the `klayout` module, as `PYTHON_EXE` or `python3` | the guard ring check, its tests and the layout's picture |

Only a run of `signoff run signoff/NAME.toml` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, each with its reason; such a block is not signed off.

The first check of every sign-off run, `lock`, holds the limits files and `signoff/pending` to the locked copies that the team keeps in `../shared/lock/`, beside the project: a limit may not change, and the pending list may only lose or narrow rows. In a clone without that folder beside it the check is not applicable, and the run goes on; the datasheet does not quote it, so `make check` passes there too. In a fresh clone of commit 9de71dd without that folder beside it, with an empty HOME and pinned to three cores (`taskset -c 0-2`), `make check` built the tables, sizes, netlists and layout from nothing and passed in 51 min (3048 s).

## 4. Layout of the repository

The folders are listed below.

| Path | Contents |
|---|---|
| `bin/bhaws` | shell entry |
| `lib/bhaws/` | the package; `measure/` holds the ngspice measurement code that every bench includes |
| `specs/` | spec files of `ifamp` and `preamp_latch`: conditions, margins over the limits, design choices |
| `lut/` | device and resistor tables, one file per device and corner, built by `make` and never committed |
| `design/ifamp/`, `design/ifamp_ref/`, `design/preamp_latch/` | parameter files and benches written by the sizers, schematics and symbols written from the parameter files |
| `layout/` | Magic script of the layout, the guard ring check and the picture's script, both KLayout Python |
| `lef/` | LEF abstract written by the layout script, committed and compared with the built one by `signoff` |
| `model/` | Verilog-A model written by `bhaws model ifamp` |
| `signoff/` | sign-off configuration, copies of the locked limits, open items |
| `doc/` | datasheets and the design review table |
| `tests/` | tcltest suite, run by `tclsh tests/all.tcl` (`-file PATTERN` picks files); `cases/` holds its own inputs, `faults/` the planted faults that `signoff` applies to a copy, listed for the tests in `doc/tests.rst`; `lut_benchmark.tcl` is the table benchmark |
| `build/`, `runs/` | built files and run folders, never committed |
