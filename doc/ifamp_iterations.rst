.. =============================================================================
.. ifamp_iterations.rst    design iterations of ifamp after extraction
.. =============================================================================

=================================
Design iterations of ``ifamp``
=================================

1. Purpose
==========

This record lists each design of ``ifamp`` that was sized, laid out and extracted, with the worst figure of every row of the specification after extraction, and the runs that gave them. It also lists the sizings that the sizer refused, since they bound the choice.

2. Method
=========

Each iteration is sized by ``bhaws size fbcascode -spec specs/ifamp.tcl -gmid G`` and its parameter file and benches are copied into ``design/ifamp``, as ``make views`` does. ``make`` then writes the schematic and draws the layout, and ``signoff run signoff/ifamp.toml`` extracts it and runs the rows at tt, ss_hot and ff_cold. An iteration other than the committed design is run in its own copy of the project, with ``--only drc,lvs,pex,spec``. The sizer writes nothing when a hand prediction misses a target, so such a sizing is never laid out; its misses are listed instead.

The aims of the specification's closure lie between the sizer's targets and the limits: gain at least 20 dB, edge at least 1 GHz, S11 at most −12 dB, NF at most 4.5 dB and supply current at most 5.5 mA, each at its worst corner after extraction.

3. Iterations
=============

3.1 gm/ID of M1
---------------

The specification's choices were held fixed and only the gm/ID of M1 was changed, which sets its width at 4.3 mA. The sizings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - gm/ID
     - Outcome
     - Figures
   * - 12
     - refused by the sizer
     - predicted S11 −12.23 dB at tt and −9.41 dB at ss_hot, NF 5.49 dB at ss_hot, against targets of −12.5 dB and 4.7 dB
   * - 14
     - refused by the sizer
     - predicted S11 −11.58 dB and NF 4.78 dB at ss_hot
   * - 16
     - the committed design; M1 187 fingers
     - Section 4
   * - 18
     - laid out and extracted; M1 304 fingers
     - Section 3.2
   * - 20
     - refused by the sizer
     - predicted S11 −11.28 dB at tt, −9.68 dB at ss_hot and −11.20 dB at ff_cold

The refusals were given by the sizer at commit de9163b. S11 bounds gm/ID on both sides: below 16 the gm of M1 is too small for the match and the noise factor at ss_hot; above 18 the gate capacitance of the wider M1 spoils the match near 500 MHz.

3.2 gm/ID 16 against gm/ID 18
-----------------------------

Both designs pass every row after extraction. The worst figures are compared below; those of gm/ID 16 come from the sign-off run at commit 78ae5a7, and those of gm/ID 18 from ``signoff run signoff/ifamp.toml --only drc,lvs,pex,spec`` on a copy of commit de9163b sized with ``-gmid 18``, which passed drc, lvs and pex too.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - gm/ID 16
     - gm/ID 18
     - Aim
     - Limit
   * - gain (ff_cold)
     - 20.68 dB
     - 20.73 dB
     - ≥ 20
     - ≥ 18
   * - f3db (ss_hot)
     - 1276.5 MHz
     - 1113.7 MHz
     - ≥ 1000
     - ≥ 500
   * - s11 (ss_hot)
     - −12.02 dB
     - −12.47 dB
     - ≤ −12
     - ≤ −10
   * - nf (ss_hot)
     - 4.43 dB
     - 3.93 dB
     - ≤ 4.5
     - ≤ 5
   * - idd (ff_cold)
     - 5.16 mA
     - 5.13 mA
     - ≤ 5.5
     - ≤ 6
   * - window_gain (ff_cold, 1.71 V, −50 mV)
     - 18.52 dB
     - 18.14 dB
     -
     - ≥ 18
   * - ifamp.area_um2
     - 10634
     - 15289
     -
     -
   * - ifamp.wiring_fF
     - 759.7
     - 935.6
     -
     -

gm/ID 18 gains 0.45 dB of S11 and 0.50 dB of NF, and gives up 163 MHz of edge, 0.38 dB of the window's gain margin and 44% more area. gm/ID 16 stays the committed design: it meets every aim, and its gain at the window's low end keeps three times the margin. Extraction took 2.0 dB of S11 and 0.23 dB of NF at ss_hot from the prediction at gm/ID 16 (−14.02 dB and 4.20 dB), and 2.35 dB and 0.22 dB at gm/ID 18.

4. Committed design
===================

The worst figure of every row after extraction is listed below, from ``signoff run signoff/ifamp.toml`` at commit 78ae5a7; the margin is the distance from the limit. The same figures were given by ``bash .ci/run`` on a clean clone of commit 615b718.

.. list-table::
   :header-rows: 1
   :widths: 22 20 38 20

   * - Row
     - Worst figure
     - Where
     - Margin
   * - gain
     - 20.68 dB
     - ff_cold
     - 2.68 dB
   * - gain_mismatch
     - 21.30 dB
     - tt, sample 1 of 10
     - 3.30 dB
   * - f3db
     - 1276.5 MHz
     - ss_hot
     - 776.5 MHz
   * - peaking
     - 0 dB
     - every corner
     - 1 dB
   * - s11
     - −12.02 dB
     - ss_hot
     - 2.02 dB
   * - nf
     - 4.43 dB
     - ss_hot
     - 0.57 dB
   * - idd
     - 5.16 mA
     - ff_cold
     - 0.84 mA
   * - window_gain
     - 18.52 dB
     - ff_cold, 1.71 V, driver −50 mV
     - 0.52 dB
   * - window_cascode
     - 0.370 V
     - ss_hot, 1.89 V, driver +50 mV
     - 0.070 V
   * - window_load
     - 0.439 V
     - ff_cold, 1.71 V, driver −50 mV
     - 0.089 V

5. Rfb doubled
==============

The fault ``rfb_doubled`` writes the parameter file with half of Rfb's two parallel segments after the sizer's check, so that Rfb is twice its sized value, and makes the schematic and layout again. In a copy of commit de9163b with the patch applied, ``signoff run signoff/ifamp.toml --only spec`` gave S11 −5.47 dB at ss_hot, against the −10 dB limit, while the gain rose to 23.54 dB at ff_cold; the window rows failed too, window_gain at 15.07 dB and window_load at 0.184 V. In the sign-off run at commit 6dc45cd the fault entry was caught by spec row S11 with the same figure.
