.. =============================================================================
.. tests.rst    the test suite and the faults that keep it honest
.. =============================================================================

=================================
Tests and planted faults
=================================

1. Purpose
==========

The test suite under ``tests/`` checks the tool's measurements, writers and readers against hand calculations and second simulations. A test that only compares a writer with itself lets a wrong figure through, so each figure that ``signoff`` does not simulate again is held against a witness of its own. A planted fault in ``signoff/ifamp.toml`` keeps each such test honest: ``signoff`` applies its patch to a copy of the project and runs the test there, which must pass without the patch and fail with it.

2. Running
==========

``tclsh tests/all.tcl`` runs every ``tests/*.test`` file in a tclsh of its own and ends with the line ``N passed, N failed``; it exits 1 when a test failed or a file stopped early. ``-file PATTERN`` picks the files by a glob pattern, and every other option, such as ``-match``, goes to tcltest in each file. The planted faults run their tests this way, for example ``tclsh tests/all.tcl -file lut.test -match lut-1.fresh.*``. ``tests/driver.test`` holds the option: one file picked with one test matched, a pattern that matches no file and an option without its value, both of which fail.

3. Faults of the tests
======================

Each fault below is a patch under ``tests/faults/`` whose first lines say that it is a deliberate test bug. Each was once a change that its test file let through, and is now caught by the test named. The test's witness is listed with it.

.. list-table::
   :header-rows: 1
   :widths: 22 30 20 28

   * - Fault
     - Change
     - Test
     - Witness
   * - ``datasheet_plot_columns_swapped``
     - the gain and S11 plots swap their data columns
     - datasheet-5.4
     - the plot run's printed gain at 10 MHz, worst S11 from 1 to 500 MHz and NF at 100 MHz, against the curves' own columns
   * - ``datasheet_corner_min_last``
     - Min of the corners table takes the last corner's value
     - datasheet-1.6b
     - Min, Typ and Max typed by hand, with the least and the greatest first, last and in the middle
   * - ``compare_gm_swapped``
     - compare reads gm1 from M2 and gm2 from M1
     - transistors-1.1 and 1.2 of compare.test
     - the model's gm of M1 and of M2 each alone, as the netlist draws it, with its nets held at the bench's levels, within 1%
   * - ``op_out_v_from_in``
     - the op bench sets ``out_v`` from v(in)
     - measure-idd_resistor-output
     - a network whose OUT is 1.5 times its IN, within 1 mV
   * - ``lut_ft_doubled``
     - the table writer doubles fT
     - lut-1.fresh
     - a table built by the code under test, held to a run of the device alone: fT against gm/(2π·Cgg) of the run and of the table's own row, within 1%
   * - ``lut_gm_gds_inverted``
     - the table writer writes gds/gm as gm/gds
     - lut-1.fresh
     - the same table and run: gds within 1%

The last two are caught without ``make``: ``tests/lut.test`` builds its own small table of each device at tt, three points about its check point, with the code under test.
