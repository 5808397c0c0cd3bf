.. =============================================================================
.. lut.rst    device tables of bhaws lut build
.. =============================================================================

=================================
Device tables
=================================

1. Purpose
==========

The device tables give the small-signal figures of ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` per µm of width, over length, VDS, VSB and VGS, at the corners the designs are signed off at. The sizer and ``bhaws compare`` look their devices up in them, each device at its own VDS and VSB.

2. Commands
===========

``bhaws lut build`` writes one table per device and corner, as ``lut/DEVICE/CORNER.tsv``, and adds its lengths to a table that already exists there (Section 6). It takes the options below; every one has a default, and ``make`` builds the tables of both devices at tt, ss_hot and ff_cold with the defaults.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Option
     - Meaning
     - Default
   * - ``-device``
     - devices, with or without the ``sky130_fd_pr__`` prefix
     - both devices
   * - ``-L``
     - lengths in µm, swept and added to the lengths a table holds
     - 0.15, 0.25, 0.5 and 1.0
   * - ``-corners``
     - corner names: a corner of a limits file, or a process of the kit at 27 °C
     - the corners of ``signoff/*.limits.toml``
   * - ``-vds``, ``-vsb``, ``-vgs``
     - grids in V, as magnitudes
     - Section 3
   * - ``-kit``
     - kit folder under ``PDK_ROOT``
     - ``sky130A``
   * - ``-limits``
     - limits files that name corners
     - ``signoff/*.limits.toml``
   * - ``-o``, ``-runs``
     - folder of the tables and of the ngspice runs
     - ``lut`` and ``runs/lut``
   * - ``-j``
     - ngspice processes at a time
     - the number of cores

A corner of a limits file carries its process and temperature, so ss_hot is the ss models at 85 °C. A process named alone, such as ``ss``, is simulated at 27 °C.

``bhaws lut lookup`` prints columns at one length, VDS and VSB, and at one gm/ID or VGS, for example ``bhaws lut lookup -device nfet_01v8 -corner tt -L 0.15 -vds 0.6 -vsb 0 -gmid 12 id_w cgg``. From Tcl, ``::bhaws::lut::table DEVICE CORNER`` reads a table once and ``::bhaws::lut::lookup TABLE COLUMN -l L -vds V -vsb V -gmid G`` (or ``-vgs V``) returns one value.

3. Sweep
========

Each device and corner is one ngspice process, which loads ``libs.tech/combined/sky130.lib.spice`` once and sweeps every VDS, VSB and VGS from its control block by ``alter`` of the bias sources. Every length of the build is in that one circuit, so each bias point is one AC run and one noise run for all lengths together. Runs go in parallel, one folder and one thread each, with the kit's HSPICE compatibility (``set ngbehavior=hsa``) in the folder's ``.spiceinit``, as ``signoff`` runs them. A progress line is printed as each run ends, naming its device, corner and lengths.

The length is written in the instance line as a number, as a netlist writes it, and not taken from a parameter. At the ss and ff corners the kit picks a length bin's corner parameters by the rounding of the length, and with HSPICE compatibility a length from a parameter falls into the bin below the one that the same length written as a number selects. At ff and −40 °C, ``nfet_01v8`` at L 0.25 µm, VGS 0.7 V, VDS 0.6 V and VSB 0.3 V carries 1.256 µA with the length from a parameter and 1.011 µA with the length written; at tt the two agree.

The circuit holds three copies of the device per length, all on one bias. Each copy is driven at one terminal by an AC source and sensed at the others by zero-volt sources, as listed below. One AC run at 1 MHz gives the terminal conductances and the capacitances of every copy. The drain currents of the copies driven at the gate are sensed by unit transresistances in series, and one noise run at 1 MHz and 100 MHz with a summary at each frequency gives each copy's own part of the noise at that output.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Copy
     - Figures
   * - driven at the gate
     - gm, Cgg, Cdg, drain current noise, and the model's ID, VTH and VDSAT
   * - driven at the drain
     - gds, Cgd, Cdd
   * - driven at the source
     - gm + gds + gmb, Cgs

Conductances are those at the terminals, so they include the source and drain resistances of the model. Each bias point prints the branch currents of its sense sources, real and imaginary parts, and one line with each length's ID, VTH, VDSAT and noise, into ``values.txt`` in the run folder, apart from the analyses' messages in the log; the build computes the columns from them. The finger is 5 µm wide with nf 1, and AD, AS, PD and PS are those of a finger inside a multi-finger device whose drain and source are each shared with a neighbour: AD and AS 0.725 µm², PD and PS 5.29 µm, from the 0.29 µm diffusion length of the kit's schematic symbols.

The default grids are given below. VDS reaches the cascode's own VDS of about 0.65 V between grid points 0.1 V apart, and the nfet VSB grid holds the cascode's VSB of about 0.45 V.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Grid
     - Values
   * - VGS
     - 0.1 V to 1.8 V in steps of 25 mV
   * - VDS
     - 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5 and 1.8 V
   * - VSB, nfet
     - 0, 0.15, 0.3, 0.45, 0.6 and 0.8 V
   * - VSB, pfet
     - 0, 0.2 and 0.4 V

For a pfet, VGS, VDS and VSB are the magnitudes −VGS, −VDS and VBS, and ID, VTH and VDSAT are stored as magnitudes.

4. Columns
==========

Each row holds the columns below. Capacitances are defined as Cij = −∂Qi/∂Vj between two terminals and Cii = ∂Qi/∂Vi on one terminal, so all read positive.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Column
     - Unit
     - Definition
   * - ``l``, ``vds``, ``vsb``, ``vgs``
     - µm, V
     - grid point
   * - ``id_w``
     - µA/µm
     - ID/W
   * - ``gm_id``
     - 1/V
     - gm/ID
   * - ``gm_gds``
     - 1
     - gm/gds
   * - ``gmb_gm``
     - 1
     - gmb/gm
   * - ``ft``
     - GHz
     - gm/(2π·Cgg)
   * - ``cgg``, ``cgs``, ``cgd``, ``cdg``, ``cdd``
     - fF/µm
     - capacitances per µm of width, from the AC run
   * - ``vth``, ``vdsat``
     - V
     - the model's threshold and saturation voltages
   * - ``gamma``
     - 1
     - channel noise factor γ
   * - ``flicker``
     - A²/µm
     - flicker coefficient per µm of width

The drain current noise density is S(f) = 4kT·γ·gm + flicker·W/f. γ and the flicker coefficient are solved from the simulated densities at 1 MHz and at 100 MHz, so the two columns give both densities back exactly. T is the corner's temperature.

5. File format
==============

A table is tab-separated text. Its header lines start with ``#`` and name the kit and model library section, the device, the corner with its process and temperature, the finger geometry, the sign convention, the analyses, the noise model, the command that made it, the four grids and the number of points. One line then names each column with its unit in brackets, such as ``id_w[uA/um]``, and one row follows per grid point: length outermost, then VDS, VSB and VGS.

Reading a table fails on a missing header line, a missing or misplaced column, a field that is not a finite number, a row off its grid point, and a file with fewer or more rows than its grids.

A table is never replaced by a part of one. As each run ends, its table is written beside its file as ``CORNER.tsv.partial`` and read back whole; only once every run of the build has ended and been read are the new tables renamed into place. A failed, garbled or interrupted build therefore leaves the tables it would have replaced as they were, byte for byte. An interrupted build can leave a ``.partial`` file beside its table, which the next build deletes before it starts.

One build at a time works on a table. A build holds the run folder of each device and corner by a file ``runs/lut/DEVICE/CORNER.lock`` that names its process, from before it clears the folder's old values until its table is in place. A second build that finds such a file while its process lives refuses at once with one line naming the process and the file, and changes nothing; a lock whose process has ended, as after an interrupt, is taken over. A length below the kit's shortest, the least ``lmin`` of the model bins of the device in the kit's continuous models (0.15 µm for both devices), is refused before ngspice starts.

6. Lengths merged
=================

A build adds its lengths to a device's table at a corner; it does not drop the lengths the table already holds. A length that the build sweeps replaces the table's rows of that length. A length that the table holds and the build does not sweep keeps its rows line for line when the table's header matches the build's in kit, library section, device, corner, finger, sign convention, analyses, noise model and the VDS, VSB and VGS grids. When the header differs in any of these, the table's lengths are swept again with the build's, so that a table never mixes two settings. A table that cannot be read has nothing to keep and is replaced. A progress line names the lengths kept or swept again and the key that differed, and the header's command line names the lengths kept.

7. Lookup
=========

A lookup takes only the lengths of its table. The kit's models are binned in length, so a value between two of the table's lengths would mix bins; a length off the grid is an error that names the table's lengths and the command that adds it, and nothing is interpolated across lengths. A lookup interpolates linearly in VDS and VSB between the bracketing grid lines, and along VGS on each line. By gm/ID, each line is searched from its largest gm/ID towards higher VGS, and the lowest VGS that reaches the gm/ID is taken, so a gm/ID is always read on the side of strong inversion. A value on a grid point is returned exactly. A VDS, VSB or VGS outside the grid, or a gm/ID above the largest or below the smallest on any line used, is an error that names the bound; nothing is extrapolated.

8. Checks
=========

``tests/lut.test`` reads one point of each device at each of tt, ss_hot and ff_cold from the tables that ``make`` built, and at tt from a small table of three points that it builds itself with the code under test, so that a change to the writer fails without a rebuild. It runs that device alone in a separate deck, its length written as a number: ID from an op run, gm, gds and gmb from central differences of 1 mV in op runs, the five capacitances from AC runs with the gate, the drain and the source driven in turn, and the drain noise integrated over a band of 2% about 1 MHz and about 100 MHz. Each figure must agree within 1%, and so must fT with gm/(2π·Cgg) of the separate run and of the table's own row. The point of the nfet is L 0.5 µm, VDS 0.6 V, VSB 0.3 V and VGS 0.7 V; that of the pfet is L 0.5 µm, VDS 0.7 V, VSB 0.2 V and VGS 1.2 V. gm/gds is above 10 at both, so a table with gm and gds swapped misses by more than ten times. At commit fc1fcfe the largest error of the 78 figures was 0.17%, on gds of the pfet at ss_hot. Tables swept with the length from a parameter missed this check by 5.3% and 6.9% on gds of the nfet at ss_hot and ff_cold and by 1.7% on ID of the pfet at ff_cold.

``tests/lut.test`` also holds the build's other promises. A wrapper of ngspice counts one process per device and corner. A length of 0.05 µm is refused before ngspice starts, naming the shortest; the shortest is the least lmin of the device's own bins with the bins in either order and a shorter bin of another model beside them, and a missing model file, a device without its subcircuit and a garbled lmin fail. An earlier table keeps its checksum through a build whose ngspice run fails, one whose figures are cut short, one that prints a broken point, one stopped by SIGINT and one whose second run fails after the first has written its table beside the old one, which leaves no partial file. A build adds its lengths to a table and keeps the others line for line. A second build refuses while a live process holds the lock, a refusal at the second corner releases the first, and a lock whose process has ended is taken over and released. The README's own table call, run after ``make`` in a copy of the project, leaves the sizer's parameter file as committed.

``tests/lut_benchmark.tcl`` (``make benchmark``) runs ``bhaws lut build -device sky130_fd_pr__nfet_01v8 -L {0.15 0.3 0.5} -corners {tt ss ff}`` with this tool and with the per-length build of commit ede581a, each in a tclsh of its own, on all cores and pinned to two. The builds take turns three times and their medians are compared, because single runs on this machine vary by a fifth. The targets are a wall time on two cores of at most 2/3 of the per-length build's, and on all cores of at most its wall time. The run at commit 1541faa on 8 cores gave the figures below; both targets were met, at 0.625 and 0.978.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 18 12 16

   * - Build
     - Cores
     - Wall (s)
     - Range (s)
     - CPU (s)
     - ngspice runs
   * - ede581a
     - 8
     - 29.3
     - 28.4 to 30.2
     - 129.2
     - 9
   * - 1541faa
     - 8
     - 28.6
     - 22.0 to 28.8
     - 67.3
     - 3
   * - ede581a
     - 2
     - 64.5
     - 61.8 to 68.3
     - 116.4
     - 9
   * - 1541faa
     - 2
     - 40.4
     - 37.8 to 44.3
     - 60.2
     - 3

The tables of the two builds agree within 3.1·10⁻⁵ of each value, gmb_gm left out; the largest difference is on gm_gds of the nfet at ss. Earlier runs of the same code missed the targets: one turn at commit c967f39 gave 0.698 and 1.235, and three turns at e45b973 gave 0.670 and 0.917, before the build's reading of its runs was made faster at 1541faa.

9. Resistor tables
==================

``bhaws lut resistors`` writes one table of ``sky130_fd_pr__res_high_po`` per corner, ``lut/sky130_fd_pr__res_high_po/CORNER.tsv``, from one ngspice run at the corner's process section with the resistor and capacitor files of its ``res`` and ``cap`` corner and at its temperature. It takes ``-corners``, ``-kit``, ``-limits``, ``-o``, ``-runs`` and ``-j`` as ``bhaws lut build`` does, and ``make`` builds the tables of tt, ss_hot and ff_cold. Each of the five widths of the kit's symbols (0.35, 0.69, 1.41, 2.85 and 5.73 µm) is simulated at lengths of 10 and 20 µm: an op run across the segment gives its resistance, and an AC run at 1 MHz with both ends driven against the substrate gives its capacitance. A row holds the straight lines through both, listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Column
     - Unit
     - Definition
   * - ``w``
     - µm
     - drawn width
   * - ``r_fixed``, ``r_length``
     - Ω, Ω/µm
     - R(l) = r_fixed + r_length·l of one segment
   * - ``c_fixed``, ``c_length``
     - fF, fF/µm
     - C(l) = c_fixed + c_length·l of one segment to the substrate, both ends together

A table is read as strictly as a device table: a missing header line, a misplaced column, a short row, a field that is not a number or a missing width fails. A build writes each table beside its file and reads it back, and renames the tables into place only once every one is whole, so a failed build leaves the old tables as they were. ``tests/resistor.test`` compares the row of 2.85 µm at tt and the resistance of 0.69 µm at ss_hot with the kit's ``res_high_po`` model worked by hand (head, body with its temperature coefficients, effective width, 0.106 fF/µm² to the substrate), each within 0.2%.

10. Limits of the tables
========================

The kit's models have no gate resistance (rgatemod 0), so the tables carry none; the sizer adds its term. The flicker exponent EF of ``nfet_01v8`` is 0.84 in all 48 of its model bins (``pfet_01v8`` has 1), so for the nfet the two-frequency split is exact at 1 MHz and 100 MHz and approximate between and beyond them. The drain noise is that of the whole model, body-resistor and diffusion-resistor noise included. The junctions are those of an inner finger, so the end fingers of a real array, whose outer diffusions are not shared, carry more drain and source junction than the tables count.
