.. =============================================================================
.. characterisation.rst    sweep, bench and window commands of bhaws
.. =============================================================================

===============================================
Characterisation: sweep, bench and window
===============================================

1. Purpose
==========

``bhaws sweep``, ``bhaws bench``, ``bhaws window`` and ``bhaws crossings`` characterise a block while it is designed. ``sweep`` scales one parameter of the design and prints the figures and their sensitivity at the design point; ``bench`` runs the block's benches over corners and mismatch and sums up the figures; ``window`` measures the driver offsets that the block bears at each corner and supply; ``crossings`` runs the block and its comparator at the crossings of the operating range. None gives a verdict: the limits are held by ``signoff``, whose lines ``bench`` prints as they come and whose row verdicts ``window`` reads.

2. Commands
===========

The commands below are run from the project's root, after ``make``.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Command
     - Reads
     - Writes
   * - ``bhaws sweep NAME -param P -span A:B -steps N ?-corner C? ?-j N?``
     - ``design/NAME/NAME_params.tcl``, ``specs/NAME.tcl``, the resistor table of the corner
     - a printed table and sensitivities; ``runs/sweep/NAME-P/``, with ``table.tsv``
   * - ``bhaws sweep NAME -report FILE``
     - every study's ``table.tsv``
     - the datasheet FILE
   * - ``make sweeps``
     - the design
     - every study of Section 3.2, then ``doc/ifamp_sensitivity.rst``
   * - ``bhaws bench NAME -corners {..} -mc N -seed S ?-schematic? ?-j N?``
     - ``signoff/NAME.toml`` and its benches
     - signoff's lines and a summary; ``runs/bench/NAME/``, with ``summary.tsv``
   * - ``bhaws window NAME ?-corners {..}? ?-supplies {..}? ?-span A:B? ?-schematic? ?-j N? ?-runs FOLDER?``
     - ``signoff/NAME.toml``, its benches and the layout
     - a line per run and the table of windows; ``runs/window/NAME/``, a folder per corner, supply and offset
   * - ``make window``
     - the design
     - ``bhaws window ifamp`` over every corner and the three supplies
   * - ``bhaws crossings NAME ?-crossings {..}? ?-supplies {..}? ?-schematic? ?-j N? ?-runs FOLDER? ?-doc FILE?``
     - ``signoff/NAME_crossings.toml``, the comparator's, their benches and the layout
     - a line per run, the table of points and the worst point of each row; ``runs/crossings/NAME/``, a folder per run; ``doc/NAME_crossings.rst``
   * - ``make crossings``
     - the design
     - ``bhaws crossings ifamp`` over the six crossings and the three supplies

3. Sweep
========

3.1 Steps
---------

``-span A:B`` is a factor on the design's own value, with 0 < A < 1 < B. The factors run from A to 1 and from 1 to B, each side geometric, so that the middle of an odd step count is the design point exactly. Each step writes a scaled parameter file into ``runs/sweep/NAME-P.partial/step_K/``, the schematic and symbol from it by the project's writer, and its netlist by xschem. It then runs the ac, noise and op benches on that netlist through ``signoff sim signoff/NAME.toml ac noise op --schematic --corner C --samples 0 -j 1``, with the netlist set by ``-D netlist=...``; the bench decks are the project's own, unchanged. Steps run in parallel, one thread each, as many at a time as ``-j`` or the core count gives, and a line is printed as each ends.

The figures of a step are the rows gain, f3db, peaking, s11, nf and idd at the corner, read from signoff's ``values.csv``. signoff exits with 1 when a row is missed, which a sweep expects; a step fails only when signoff exits otherwise, when the netlist cannot be written, or when one of the six figures is missing, and its line then gives signoff's reason. When every step has run, the table is written to ``table.tsv``, with the command and the commit of the tree, and the folder replaces ``runs/sweep/NAME-P``; a tree that git does not take as a checkout, with no ``.git`` or owned by another user, is swept all the same and its commit is named ``none``; when any step fails, the other steps still print, the command exits non-zero, and the last table of the same sweep is left in place.

3.2 Parameters
--------------

The parameters are listed below. Widths are whole fingers and resistor segments are drawn on the 0.05 µm grid within 1 to 100 µm, at the design's segment count where that can be drawn and else at the nearest count that can; the value printed is what was simulated, and the sensitivity uses the factor as drawn.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Parameter
     - Value
     - Scaled as
   * - ``Rfb``, ``RD``, ``Rx``
     - resistance at the corner, Ω
     - the segment length of the array
   * - ``VCAS``
     - VDD times the divider ratio, V
     - the ratio of RCAS_BOTTOM to the divider's total, which is kept; a ratio of 1 or more is a failed step
   * - ``Iload``
     - Rref, Ω
     - the load current, by Rref scaled by one over the factor; the current goes as 1/Rref
   * - ``M1``, ``M2``, ``MP``
     - total width, µm
     - the finger count; MP's current follows its width through the mirror
   * - ``Rs``
     - source resistance, Ω
     - the bench parameter ``rsource``, the thesis's Rin; S11 stays taken against 50 Ω
   * - ``Cpad``
     - pad load, pF
     - the bench parameter ``cpad``; the thesis's Rout is a 50 Ω port, which this block does not drive

3.3 Sensitivity
---------------

The sensitivity at the design point is a central difference between the two steps beside the middle step, or the two that straddle it for an even count. It is d ln y / d ln p for the edge and the supply current, and dB per doubling of the parameter, Δy / log2(p₂/p₁), for the gain, peaking, S11 and NF. The directions that the inductorless thesis states (Section 6.3, Table 14) are compared by sign: higher Rd and higher Rfb give higher gain, higher Rfb gives better flatness (read as less peaking), and lower Rin gives higher gain and a wider frequency response. A sensitivity is marked agrees, differs, no change (zero between the two steps) or not stated. A difference is a finding, not an error, since the thesis's amplifier is a different multi-stage circuit at a higher supply.

3.4 Checks
----------

``tests/sweep.test`` holds the tests listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Part
     - Tests
   * - steps
     - an odd count has 1.0 exactly in the middle; each side geometric; an even count straddles 1; garbled spans (``0.5-2``, ``2:0.5``, ``0:2``, a word, three fields, a span above 1) and step counts (1, 2.5, a word) fail
   * - arithmetic
     - y = 3·p^0.7 gives 0.7 exactly, and 4.2144 dB per doubling in dB; a falling and a rising figure give opposite signs; the two steps in either order give the same value; equal parameters and a negative figure under a logarithm fail
   * - step values
     - the six figures from a values file, with samples and conditions left out and with a bench parameter; a missing figure, a value that is not a number, a short line, a wrong header and a missing file fail
   * - scaling
     - M1 at 1.19 is 319 fingers, 1595 µm; Rfb at 2 is drawn at 21.45 µm against 21.457 µm by hand from the table; Rref halves for twice the current; the divider's level; a ratio above the supply fails; bench parameters
   * - bad input
     - an unknown design, an unknown parameter (the known ones listed), a garbled span, a non-integer count, the corner ``nocorner``, an unknown option
   * - runs
     - the sweep of Rfb over 0.5 to 2 in 9 steps; its middle step against ``signoff sim`` on the design's own netlist, within 1e-6; failed steps (VCAS above the supply) with the last table left in place; a bench run that fails, through a stand-in ``signoff`` that exits with 2; a garbled ``table.tsv``

The gain sensitivity to Rfb was compared once with a second simulation: two ac runs of the design's netlist with the segment length of Rfb set, from the resistor table, for 1% less and 1% more resistance. The test holds the sweep's figure within 20% of the local one; in the test run at the commit that added it, the sweep gave 3.667 dB per doubling and the two runs 3.678.

4. Bench
========

4.1 Runs
--------

``bhaws bench`` reads the ``[[bench]]`` names of ``signoff/NAME.toml`` and runs them all in one call, ``signoff sim signoff/NAME.toml ac noise op --corner C1,C2,.. --samples N --seed S -j J --out runs/bench/NAME/signoff``, on the extracted netlist unless ``-schematic`` is given; ``-j`` defaults to the core count, and ``-mc 0`` runs the nominal case only. The corners go in one call because a repeated ``--corner`` keeps only the last, and each call empties its output folder, which is why the summary lies outside it. signoff prints its lines only when all its runs have ended, so the command watches signoff's run folders, ``spec/BENCH/PLACE`` under the output folder, and prints a line ``run K of N done: PLACE, BENCH`` as each run ends: a run has ended when its ``run.log`` holds output and no process works in its folder. A ``run.log`` that an earlier call left counts only once this call has written it again, so that only this call's runs are counted, and K never exceeds N. N is counted from the configuration: for each bench, the distinct places of the rows that read it, a place being a corner with one combination of a row's conditions ``at``, or one mismatch sample. signoff's own lines follow the last run. Mismatch samples run at each corner named, for every row that has samples in the configuration: the gain, edge, S11, NF and supply current.

signoff sim exits with 1 when a row is missed, which characterisation expects, and the summary still follows. The command fails, with a one-line error and a non-zero exit, when signoff exits with any other status, when a run gives no value (signoff's line "not measured"), and when ``values.csv`` is missing or garbled.

4.2 Summary
-----------

The summary is read from signoff's ``spec/values.csv`` and written also to ``runs/bench/NAME/summary.tsv``, beside the file first and renamed over it once it reads back whole, so that a run that is interrupted or fails leaves the last summary as it was. It has one line for each row and place, where a place is a corner with the row's own conditions (driver offset and supply for the window rows) and without the sample number. Its columns are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Meaning
   * - ``row``, ``where``, ``unit``
     - the row of the configuration, its place and unit
   * - ``nominal``
     - the value without mismatch, or ``-`` for a row that has samples only
   * - ``least``, ``greatest``, ``mean``
     - over the samples
   * - ``sd``
     - sample standard deviation over the samples (n − 1), ``-`` below two samples
   * - ``samples``
     - the count of samples

4.3 Checks
----------

``tests/bench.test`` checks the least and greatest with the extreme value first and last, the mean and standard deviation of a known set against a hand calculation, the nominal value kept apart from the samples, and a missing column and garbled lines of ``values.csv``, which fail. It checks the bad inputs (an unknown design, the corner ``nocorner``, a negative or fractional ``-mc``, a seed that is not an integer, an unknown option, an option without its value) and, through stand-in ``signoff`` scripts under ``tests/cases/``, a run that exits with 4, a run that misses a row and still gives its summary, a run that gives no value, and 21 runs that end one by one, each with its line before signoff's. It checks that a run interrupted by SIGINT after signoff has emptied its folder, a run that leaves no values, and a summary that cannot be written each leave the last summary as it was, and that a run after one with two samples counts its own 21 runs and no folder of the earlier one. The run count is held at 21 for tt without samples, 93 for every corner with the configuration's samples, and 54 for tt and ss_hot with two samples, which is the count of run folders that ``signoff sim`` made for those options on the schematic. One real run on the schematic at tt holds the summary's supply current equal to the value that signoff printed.

5. Window
=========

5.1 Search
----------

IN of ``ifamp`` is DC-coupled, so a driver whose level is off the quiescent input moves M1's current and OUT. ``bhaws window`` finds, at each corner of the configuration and at each supply of ``-supplies`` (1.71, 1.8 and 1.89 V unless given), the driver offsets on each side beyond which a row of the configuration is missed. One point is one call ``signoff sim signoff/NAME.toml B... --corner C --at vdd=V --at offset=X --samples 0 -j 1``, with every bench of the configuration, on the extracted netlist unless ``-schematic`` is given. A point passes when every row that signoff judges there is met; those are all rows without mismatch samples, each at the point's own supply and offset.

The search starts at zero offset. Where a row is missed there, the corner and supply have no window, and the table names that row. Otherwise each side is searched on its own: the span's end is run first, and where every row is met there, the side's edge is printed as beyond the span's end. Else the offset is halved between the last point that passed and the first that failed, on whole millivolts, until they are 1 mV apart; the edge is the last offset at which every row was met, and the rows missed 1 mV further out bound that side, each with its value there. A span of ±200 mV takes eight or nine runs a side after the zero point. Bisection takes each row to fail once and for all as the offset moves outward; a row that is met again further out is not seen.

Points run in parallel, one thread each, as many at a time as ``-j`` or the core count gives; the two sides of a corner and supply start together once their zero point has run, and a line is printed as each run ends.

5.2 Failures
------------

signoff sim exits with 1 when a row is missed, which the search expects. A run fails when signoff exits otherwise, when a row was not measured, when a line that starts with ``row`` cannot be read, or when no row was judged. The command then exits non-zero with a one-line error that names the first failed run and the count of windows not found; the other corners still run. A corner that is not in the configuration, a supply that is not a positive number, and a span that does not hold zero inside it or whose ends are not whole millivolts fail before any run.

5.3 Checks
----------

``tests/window.test`` holds the tests listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Tests
   * - span
     - a span about zero in millivolts; spans above zero, below zero and ending at zero, a garbled span and an end between millivolts fail
   * - rows
     - met and missed rows on either netlist, a row without unit; a row not measured, a garbled row line, a value that is not a number, no row and a row judged twice fail
   * - one side
     - a linear S11 that is −10 dB at −40 mV gives the edge −40 mV, bounded at −41 mV, in nine runs with the zero point; an edge 1 mV inside the span's end; a figure at its limit at the span's end, and one just past it, are beyond the span; the row that fails first bounds the side, with two rows in either order on either side; two rows that fail together both bound it; a failed run stops the search
   * - window
     - both sides with their own rows; a row missed at zero leaves no window; the table prints beyond and none
   * - command
     - through a stand-in ``signoff`` under ``tests/cases/``: a window from signoff's lines, four corners and supplies sharing two workers, a run that exits with 2, a row not measured and a garbled line, each of which fails the command; the corner ``nocorner``, a span without zero, an unknown design and a garbled supply fail; the shell entry prints one line and exits with 1

6. Crossings
============

6.1 Runs
--------

The crossings of *bhaws architecture*, Section 3.6, are the corners of ``signoff/crossings.toml``: slow and cold, fast and hot, the two crossings of passives against transistors, and the two skewed processes. No sign-off run includes that file. ``signoff/ifamp_crossings.toml`` and ``signoff/preamp_latch_crossings.toml`` include it beside the block's own configuration, so that ``signoff sim`` takes ``--corner`` at a crossing, and the locked rows stay at the locked corners.

``bhaws crossings ifamp`` first runs the op bench at tt and 1.8 V after extraction; its ``in_v`` is the fixed driver's level. At each crossing and supply it then runs the op, ac and noise benches of ``ifamp`` after extraction twice, with ``--at driver_level=LEVEL`` (fixed) and with ``--at driver_track=1`` (the driver follows VQ of ``ifamp_ref`` through the low-pass of ``specs/ifamp.tcl``), and the function bench of the comparator on its schematic once, each with ``--at vdd=V``, ``--at offset=0`` for ``ifamp`` and ``--samples 0 -j 1``. Last, it runs the noise bench with the tracking driver and ``lowpass_ohm`` at 1 mΩ where NF with the tracking driver was highest, and prints that NF beside the one with the low-pass. Runs share the cores as ``window``'s do.

6.2 Figures
-----------

Each point's rows are those that signoff sim judges there, less the driver window's rows, which repeat the nominal ones at zero offset, and the crossing rows of ``signoff/ifamp.toml``, which hold one point of the study at a fixed temperature. A row's margin is its value less a lower limit or an upper limit less its value, the smaller of the two where it has both. The table gives each point's figures and margins and the rows missed there; after it, the worst point of each row, ties going to the first point in sorted order. The command writes ``doc/NAME_crossings.rst`` only when every run succeeded. A run that ends with a status other than 0 or 1, a row not measured, a row that a block judged at another point and not at this one, a figure that is not a number, a margin whose sign disagrees with signoff's verdict, a line that cannot be read, or an unknown crossing is a one-line error and a non-zero exit.

6.3 Checks
----------

``tests/crossings.test`` holds the margin of a figure just inside and just outside a lower and an upper limit and of a row with both; the worst pick with unequal misses in both orders; signoff's lines of each limit form, captured from real runs, and a garbled line, a row not measured and a value that is not a number, which fail; the crossing ``nocorner`` through the shell entry; a run that fails and a missing figure through a stand-in ``signoff``; and the study's runner at the fast and hot crossing at 1.89 V on the schematic against ``signoff sim`` run by the test at the same point, every figure the same.

7. Measurement repairs
======================

Two weaknesses of the ac measurement that sweeps meet were mended in ``lib/bhaws/measure/ac.sp``, each with reference cases in ``tests/measure.test``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Weakness
     - Repair and reference
   * - An input matched exactly to 50 Ω has no reflection, and the logarithm of zero voided the run.
     - The reflection's magnitude is floored at 1e-5 before it is taken in dB, so S11 reads −100 dB at least; ``s11_matched`` reads the floor, and its other figures match their closed form.
   * - An edge above 5 GHz lay beyond the sweep and voided every figure of the run.
     - The sweep runs to 50 GHz at 100 points a decade; peaking is still taken from 10 MHz to 5 GHz, with 5 GHz interpolated. ``rc_edge_5500mhz`` and ``rc_edge_8ghz`` find their edges within 1%.

The longer sweep moves every frequency point slightly, since ngspice ends the sweep on its stop frequency: the reference cases' figures move in their fourth or fifth digit, within every test's tolerance. The source resistor's value is kept across the quiescent search in ``lib/bhaws/measure/quiescent.sp``, and the bench circuit takes the source resistance and the pad as parameters ``rsource`` and ``cpad``, so that a sweep can set them.
