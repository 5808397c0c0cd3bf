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

6. Driver window
================

6.1 Rows at the window's ends
-----------------------------

IN is DC-coupled, so a driver off the quiescent input level moves M1's gate by about 0.47 of its offset, the share that the 50 Ω source leaves across an input of about 45 Ω. M1's current then moves by about gm1 times that share: at gm/ID 16 and 4.3 mA, by hand, about ±1.6 mA at ±50 mV. With the driver low, gm1 and the loop gain fall and Zin rises, so S11 and NF worsen; with the driver high, the supply current rises. The rows ``window_s11``, ``window_nf`` and ``window_idd`` hold S11, NF and the supply current at both ends of the 50 mV window at 1.71, 1.8 and 1.89 V at every corner, as ``window_gain``, ``window_cascode`` and ``window_load`` hold the gain and the headroom.

The figures of the committed design at the places where the three rows miss are listed below, from ``signoff run signoff/ifamp.toml`` on a working copy of commit dc4a3a3 with the three rows added; every other row and check of that run passed.

.. list-table::
   :header-rows: 1
   :widths: 18 34 24 24

   * - Row
     - Place
     - Figure
     - Limit
   * - ``window_s11``
     - ss_hot, −50 mV, 1.71 V
     - −7.59 dB
     - ≤ −10 dB
   * - ``window_s11``
     - ss_hot, −50 mV, 1.8 V
     - −8.72 dB
     - ≤ −10 dB
   * - ``window_s11``
     - ss_hot, −50 mV, 1.89 V
     - −9.89 dB
     - ≤ −10 dB
   * - ``window_nf``
     - ss_hot, −50 mV, 1.71 V
     - 5.54 dB
     - ≤ 5 dB
   * - ``window_nf``
     - ss_hot, −50 mV, 1.8 V
     - 5.20 dB
     - ≤ 5 dB
   * - ``window_idd``
     - tt, +50 mV, 1.89 V
     - 6.39 mA
     - ≤ 6 mA
   * - ``window_idd``
     - ff_cold, +50 mV, 1.8 V
     - 6.28 mA
     - ≤ 6 mA
   * - ``window_idd``
     - ff_cold, +50 mV, 1.89 V
     - 7.00 mA
     - ≤ 6 mA

6.2 Measured window
-------------------

``bhaws window ifamp -j 4`` (*Characterisation: sweep, bench and window*, Section 5) measured the window of the committed design after extraction, on the same working copy, over a span of ±200 mV. Each edge below is the last driver offset, to 1 mV, at which every row holds; the rows named are those missed 1 mV further out, with their figure there.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 26 12 28

   * - Corner
     - Supply
     - Low edge
     - Bounded by
     - High edge
     - Bounded by
   * - tt
     - 1.71 V
     - −53 mV
     - S11 −9.957 dB at −54 mV
     - +84 mV
     - VDS of M2 0.2999 V at +85 mV
   * - tt
     - 1.8 V
     - −70 mV
     - S11 −9.951 dB at −71 mV
     - +60 mV
     - supply 6.014 mA at +61 mV
   * - tt
     - 1.89 V
     - −85 mV
     - S11 −9.960 dB at −86 mV
     - +32 mV
     - supply 6.018 mA at +33 mV
   * - ss_hot
     - 1.71 V
     - −11 mV
     - S11 −9.949 dB at −12 mV
     - +76 mV
     - VDS of M2 0.2994 V at +77 mV
   * - ss_hot
     - 1.8 V
     - −30 mV
     - S11 −9.996 dB at −31 mV
     - +68 mV
     - VDS of M2 0.2950 V at +69 mV
   * - ss_hot
     - 1.89 V
     - −48 mV
     - S11 −9.962 dB at −49 mV
     - +56 mV
     - supply 6.015 mA at +57 mV
   * - ff_cold
     - 1.71 V
     - −60 mV
     - gain 17.945 dB at −61 mV
     - +69 mV
     - supply 6.021 mA at +70 mV
   * - ff_cold
     - 1.8 V
     - −76 mV
     - gain 17.999 dB at −77 mV
     - +37 mV
     - supply 6.008 mA at +38 mV
   * - ff_cold
     - 1.89 V
     - −92 mV
     - gain 17.938 dB at −93 mV
     - +7 mV
     - supply 6.013 mA at +8 mV

Over the three corners and supplies, the window that the committed design holds is therefore −11 mV to +7 mV: S11 at ss_hot and 1.71 V bounds its low side and the supply current at ff_cold and 1.89 V its high side. The low side is bounded by S11 at tt and ss_hot and by the gain at ff_cold; the high side by the supply current, except at tt and 1.71 V, ss_hot and 1.71 V, and ss_hot and 1.8 V, where VDS of the cascode M2 falls below 0.3 V first. NF is never the first row to fail, although it misses 5 dB at −50 mV at ss_hot.

6.3 Check against the benches
-----------------------------

The search was checked once against the benches, at four found edges: the deck that signoff wrote for the edge point was run again by ngspice alone, with only the driver offset changed to 2 mV inside and 2 mV outside the edge, and the bounding figure read from its log. Each figure lies on either side of its limit, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - Edge
     - Figure
     - 2 mV inside
     - 2 mV outside
     - Limit
   * - ss_hot, 1.8 V, low side, −30 mV
     - S11 (ac)
     - −10.160 dB
     - −9.892 dB
     - ≤ −10 dB
   * - ff_cold, 1.8 V, high side, +37 mV
     - supply (op)
     - 5.963 mA
     - 6.053 mA
     - ≤ 6 mA
   * - ss_hot, 1.8 V, high side, +68 mV
     - VDS of M2 (op)
     - 0.3201 V
     - 0.2954 V
     - ≥ 0.3 V
   * - ff_cold, 1.71 V, low side, −60 mV
     - gain (ac)
     - 18.130 dB
     - 17.911 dB
     - ≥ 18 dB

6.4 Mend attempts
-----------------

Three mends of the circuit were tried, each by a change of the design choices in the spec file, sized by the sizer, laid out and extracted in a copy of commit dc4a3a3, and a fourth that combines them. Each was screened on the schematic at the 18 places of the window rows and at the quiescent input, with ``signoff sim signoff/ifamp.toml ac noise op --schematic``, and then run after extraction with the same command without ``--schematic``, at 1.71 and 1.89 V on both sides of the window and at the quiescent input at every corner. The extracted runs left out 1.8 V, where no schematic screen found a worst place, and the mismatch samples; no attempt met every row, so none was given a full sign-off run. Each attempt's record, with its change, the sizer's line and the rows that signoff printed, is in ``doc/window_attempts/``, and the three rows name those records as out of reach. The changes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Attempt
     - Change
     - Aim
   * - A1
     - ``m1`` VDS 0.30 → 0.25 V, ``mp`` gm/ID 6.0 → 4.0, ``out_level`` 1.0 → 0.90 V, divider 8 → 16 segments
     - a larger share of the load current in RD (2.83 mA against 2.53 mA), MP's 1.71 mA against 2.15 mA, so that the loop gain leans less on gm1
   * - A2
     - ``m1`` length 0.25 → 0.15 µm and current 4.3 → 3.8 mA, ``-gmid`` 18.5; M1 333 fingers against 187
     - more gm1 per current, so that the low end keeps its match and noise with less current at the high end
   * - A3
     - ``match`` resistance 45 → 40 Ω, which scales Rfb and Rx down
     - a lower input resistance at the quiescent input, so that Zin has room to rise before S11 misses
   * - A4
     - A1 to A3 together, found by a pattern search on the schematic screen: ``m1`` 0.15 µm, 3.91 mA, VDS 0.14 V; ``m2`` gm/ID 10.7; ``mp`` gm/ID 3.8; ``loop_gain`` 14.2; ``match`` 35 Ω; ``out_level`` 0.83 V; divider 16 segments; ``-gmid`` 18.8; the sizer's gain margin 2.0 → 1.5 dB, without which it refused the sizing
     - every window row met on the schematic

The sizer also refused M1 at gm/ID 12 and 14, at 4.3 mA and at more current: at gm/ID 12 and 4.3 mA it predicted S11 −9.41 dB and NF 5.49 dB at ss_hot, at 5.5 mA a supply of 6.61 mA at ff_cold; at gm/ID 14 and 4.3 mA S11 −11.58 dB and NF 4.775 dB at ss_hot, at 4.8 mA a supply of 5.87 mA at ff_cold against the sizer's 5.5 mA target. Match resistances of 36 to 39 Ω with a loop gain of 14 to 14.5 were refused for S11 at ff_cold.

The worst figures of the three rows after extraction are listed below against those of the committed design; each is at ss_hot and 1.71 V with the driver 50 mV low for S11 and NF, and at ff_cold and 1.89 V with the driver 50 mV high for the supply, unless named.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 18 32

   * - Design
     - ``window_s11``
     - ``window_nf``
     - ``window_idd``
     - Other rows after extraction
   * - committed
     - −7.59 dB
     - 5.54 dB
     - 7.00 mA
     - all met
   * - A1
     - −7.69 dB
     - 5.30 dB
     - 6.71 mA
     - S11 −8.61 dB at ss_hot, 1.71 V, driver 50 mV high, where M1's VDS is 0.127 V on the schematic; the comparator's sizer refuses the new output level
   * - A2
     - −6.62 dB
     - 5.38 dB
     - 6.48 mA
     - all met; quiescent NF 3.95 dB and S11 −12.04 dB at ss_hot
   * - A3
     - −8.67 dB
     - 5.65 dB
     - 6.93 mA
     - all met; quiescent S11 −13.54 dB and NF 4.55 dB at ss_hot
   * - A4
     - −9.36 dB
     - 5.06 dB
     - 5.67 mA
     - with the driver 50 mV high at ss_hot and 1.71 V, S11 −6.96 dB, NF 7.45 dB and gain 17.05 dB, since M1 is in triode there (VDS 0.06 to 0.08 V on the schematic); window gain 17.91 dB at ff_cold, 1.71 V, driver low; the comparator's sizer refuses it

No attempt meets the three rows, and each trades one of them for another: A2's wider M1 lowers NF and the supply at the window's ends but its gate capacitance costs S11 near 500 MHz; A3 gains 1.08 dB of S11 and loses 0.11 dB of NF; A4 holds the supply only by letting M1 leave saturation. The committed design is kept. On the baseline's schematic, M1 runs from 2.29 mA and 37 mS (ss_hot, 1.71 V, driver 50 mV low) to 7.11 mA and 115 mS (ff_cold, 1.89 V, driver 50 mV high); about half of that spread comes from the supply, since MP's current goes from 1.91 to 2.61 mA between 1.71 and 1.89 V with about 0.5 V across its reference resistor. The match and noise at the low end need gm1 there, and the supply at the high end grows with gm1 times the input's move, so in this topology the ±50 mV window over the three supplies is out of reach of the sizer's choices: the three rows stay listed with their best figures, and the window that the project states is the measured one of Section 6.2. A replica that sets the driver's level from the block's own undriven input (``bhaws:driver_replica``) would remove the offset at its source.

7. Replica ratio and the comparator's load
==========================================

The replica ``ifamp_ref`` is scaled down by 2 (*Sizer and prediction check of ifamp*, Section 11), so every finger count of ``ifamp`` is now even: M1 went from 187 to 188 fingers and the mirror's diode MPB from 5 to 6, with Rref sized again for the sixth finger. In the same change the benches put the comparator's input stage, the subcell ``preamp`` of its schematic with INN on the replica's REF, on OUT in place of the 30 fF capacitor, both on a supply of their own. The worst figure of every row after extraction is compared below: before, from ``signoff run signoff/ifamp.toml`` at commit 78ae5a7 (Section 4, with the 30 fF capacitor); after, from the same command at commit bc4d0ce, which ended in SIGNOFF OPEN with 15 of 18 rows met and the three window rows of Section 6 listed, faults 12 of 12.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 38

   * - Row
     - Before
     - After
     - Where, after
   * - gain
     - 20.68 dB
     - 20.69 dB
     - ff_cold
   * - gain_mismatch
     - 21.30 dB
     - 21.30 dB
     - tt, sample 8 of 10
   * - f3db
     - 1276.5 MHz
     - 1259.9 MHz
     - ss_hot
   * - peaking
     - 0 dB
     - 0 dB
     - every corner
   * - s11
     - −12.02 dB
     - −11.93 dB
     - ss_hot
   * - nf
     - 4.43 dB
     - 4.43 dB
     - ss_hot
   * - idd
     - 5.16 mA
     - 5.20 mA
     - ff_cold
   * - window_gain
     - 18.52 dB
     - 18.52 dB
     - ff_cold, 1.71 V, driver −50 mV
   * - window_cascode
     - 0.370 V
     - 0.369 V
     - ss_hot, 1.89 V, driver +50 mV
   * - window_load
     - 0.439 V
     - 0.439 V
     - ff_cold, 1.71 V, driver −50 mV
   * - window_s11, listed
     - −7.59 dB
     - −7.62 dB
     - ss_hot, 1.71 V, driver −50 mV
   * - window_nf, listed
     - 5.54 dB
     - 5.54 dB
     - ss_hot, 1.71 V, driver −50 mV
   * - window_idd, listed
     - 7.00 mA
     - 7.03 mA
     - ff_cold, 1.89 V, driver +50 mV

Every row that was met is still met; none had to be mended. The edge fell by 16.6 MHz and S11 at ss_hot lost 0.09 dB, the cost of the stage's capacitance above the 30 fF; the supply current rose by 0.04 mA with the sixth finger of the mirror's diode. The figures of Section 4 are those of the design before this change.


8. Crossings
============

8.1 Study
---------

``bhaws crossings ifamp`` runs the op, ac and noise benches of ``ifamp`` on the extracted netlist, and the function bench of the comparator on its schematic, at the six crossings of *bhaws architecture*, Section 3.6, each at 1.71, 1.8 and 1.89 V, with a fixed driver and with a driver that tracks VQ of ``ifamp_ref`` through its low-pass. *Crossings of ``ifamp``* holds the study's tables and names its run. Runs of the design before this section's mend, at commit 73da62f with the crossing corners and the driver at each crossing's own quiescent input, are the starting point: there the supply current reached 6.47 mA at the fast and hot crossing at 1.89 V (``signoff sim signoff/ifamp_crossings.toml op --corner fast_hot --at vdd=1.89 --at offset=0``), and 6.18 mA at the slow passives crossing (ss, 85 °C, resistors and capacitors low) at 1.89 V.

8.2 Cause of the supply's rise
------------------------------

The feedback holds OUT near (1 + Rfb/Rx) times M1's VGS, so M1 carries whatever the load gives: the current of RD, (VDD − VOUT)/RD, and that of the mirror MP, whose reference is (VDD − VSG)/Rref. At the fast and hot crossing both rise. The branch currents below come from an op run of the schematic alone, with IN undriven, on the design before the mend.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Branch
     - tt, 1.8 V
     - fast and hot, 1.89 V
     - Ratio
     - Terms
   * - MP
     - 2.15 mA
     - 3.04 mA
     - 1.41
     - supply 1.24, Rref 1.13
   * - RD and the VCAS divider
     - 2.55 mA
     - 3.31 mA
     - 1.30
     - supply, RD
   * - MPB
     - 0.21 mA
     - 0.29 mA
     - 1.40
     - as MP
   * - supply
     - 4.91 mA
     - 6.64 mA
     - 1.35
     -

The supply term of the mirror's reference is (1.89 − 1.246)/(1.8 − 1.279) = 1.24 with VSG read from the same runs, and the resistor and temperature term is that of a fixed voltage across ``res_high_po``, 1.13 (next table).

8.3 References worked out at the crossings
------------------------------------------

Before a new reference was built, each candidate's current was worked out at every crossing relative to tt, each in a deck of its own with ideal mirrors, so that the table gives the resistor, temperature and process terms alone: a fixed 0.5 V across two ``res_high_po`` segments of 2.85 by 9.7 µm; VGS of an ``nfet_01v8`` of 10 by 1 µm across a ``res_high_po`` of 0.69 by 40 µm, at the level where the device's current equals the resistor's; and a β-multiplier of two ``nfet_01v8`` at 1 µm, 1:4, in strong inversion (1 by 1 µm, 6 kΩ) and in weak inversion (100 by 1 µm, 18 kΩ). The present reference is (VDD − VSG)/Rref in the committed design, from the schematic's op at each supply, so its column holds the supply term too.

.. list-table::
   :header-rows: 1
   :widths: 20 16 12 12 14 13 13

   * - Crossing
     - (VDD − VSG)/R at 1.71, 1.8, 1.89 V
     - fixed V over R
     - VGS over R
     - β-multiplier, strong
     - β-multiplier, weak
   * - slow and cold
     - 0.66, 0.78, 0.90
     - 0.91
     - 0.97
     - 0.65
     - 0.74
   * - fast and hot
     - 1.11, 1.26, 1.42
     - 1.13
     - 1.07
     - 1.64
     - 1.31
   * - passives, slow
     - 1.05, 1.20, 1.35
     - 1.14
     - 1.18
     - 2.56
     - 1.35
   * - passives, fast
     - 0.70, 0.82, 0.95
     - 0.90
     - 0.89
     - 0.46
     - 0.72
   * - skewed sf
     - 0.80, 0.93, 1.07
     - 1.00
     - 0.96
     - 0.94
     - 1.00
   * - skewed fs
     - 0.93, 1.07, 1.21
     - 1.00
     - 1.04
     - 1.06
     - 1.00

The β-multiplier is worse than the present reference, as finding D4 says. A fixed voltage across ``res_high_po`` and VGS over R both remove the supply term and hold the current within 1.18 of tt, but neither fits the supply. VGS over R needs a PMOS mirror above the loop: an ``nfet_01v8`` of 10 by 1 µm takes 0.76 V at 40 µA at tt and 0.80 V at slow and cold, and a ``pfet_01v8`` diode of the same size 1.34 and 1.42 V, 0.92 and 1.07 V in weak inversion at 4 µA in 40 by 0.5 µm; with 0.1 V across the loop's cascode that is 1.78 to 2.3 V against 1.71 V. A fixed voltage needs a bandgap. No new reference was built, so the start-up ramp and its planted fault of *bhaws architecture*, Section 3.6, have nothing to hold yet. The other lever, a lower nominal load current, was taken.

8.4 Lower load current
----------------------

The supply at the fast and hot crossing scales with M1's current, which the spec sets, so the mend is a lower current at a gm/ID that keeps gm1. Each candidate was sized by ``bhaws size fbcascode -spec specs/ifamp.tcl -gmid G`` with ``m1`` at the current below, in a copy of the project at commit 73da62f with the benches of the study, and screened on its schematic with ``signoff sim signoff/ifamp_crossings.toml BENCH --schematic --corner C --at vdd=V --at offset=X`` at the places that bound it: the supply at the fast and hot and the slow passives crossings at 1.89 V, ``window_gain``'s worst place (ff_cold, 1.71 V, driver 50 mV low), and NF and S11 at ss_hot and the slow passives crossing. The supply after extraction runs about 2.5% below the schematic's, and ``window_gain`` about 0.2 dB below it.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - gm/ID, M1 current
     - supply, fast and hot, 1.89 V
     - supply, slow passives, 1.89 V
     - window gain, ff_cold, 1.71 V, −50 mV
     - NF, ss_hot, 1.8 V
     - NF, slow passives, 1.71 V
     - S11, ss_hot, 1.71 V
   * - 16, 4.3 mA (before)
     - 6.64 mA
     - 6.37 mA
     - 18.73 dB
     - 4.25 dB
     - 4.40 dB
     - −12.22 dB
   * - 16, 3.9 mA
     - 6.11 mA
     - 5.86 mA
     - 18.65 dB
     - 4.53 dB
     - 4.69 dB
     - −11.49 dB
   * - 17, 3.9 mA
     - 6.12 mA
     - 5.88 mA
     - 18.48 dB
     - 4.28 dB
     - 4.42 dB
     - −12.01 dB
   * - 18, 3.9 mA
     - 6.05 mA
     - 5.81 mA
     - 18.32 dB
     - 4.02 dB
     - 4.14 dB
     - −12.28 dB
   * - 18, 3.8 mA
     - 5.91 mA
     - 5.68 mA
     - 18.29 dB
     - 4.09 dB
     - 4.21 dB
     - −12.14 dB
   * - 19, 3.8 mA
     - 6.17 mA
     - 5.92 mA
     - 18.05 dB
     - 3.84 dB
     - 3.95 dB
     - −11.41 dB

The sizer refused gm/ID 20 at 3.7 mA for S11 at ss_hot, −11.09 dB predicted against its −12.5 dB target. A higher gm/ID keeps gm1 at less current and lowers NF, but gm1 then follows the current more closely, so the gain at the window's low end falls; gm/ID 19 also moved the quiescent input down, and its supply rose. gm/ID 18 at 3.8 mA was laid out and extracted in the same copy, and ``signoff sim`` without ``--schematic`` gave 5.74 mA at the fast and hot crossing at 1.89 V, 5.49 mA at the slow passives crossing at 1.89 V, 18.11 dB of ``window_gain`` and NF 4.24 dB at ss_hot. It is the committed design. At ratio 4 of its replica every finger count is a multiple of 4: M1 has 268 fingers, M2 64, MP 52 and MPB 4.

8.5 Committed design after the mend
-----------------------------------

The worst figure of every row after extraction is compared below: before, from ``signoff run signoff/ifamp.toml`` at commit bc4d0ce (Section 7); after, from the same command at commit befe541, which ended in SIGNOFF OPEN with 16 of 21 rows met, the three window rows and the two rows of the fixed driver listed, and faults 12 of 12.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 38

   * - Row
     - Before
     - After
     - Where, after
   * - gain
     - 20.69 dB
     - 20.76 dB
     - ff_cold
   * - gain_mismatch
     - 21.30 dB
     - 21.39 dB
     - tt, sample 1 of 10
   * - f3db
     - 1259.9 MHz
     - 1126.9 MHz
     - ss_hot
   * - peaking
     - 0 dB
     - 0.014 dB
     - ff_cold
   * - s11
     - −11.93 dB
     - −11.97 dB
     - ss_hot
   * - nf
     - 4.43 dB
     - 4.24 dB
     - ss_hot
   * - idd
     - 5.20 mA
     - 4.63 mA
     - ff_cold
   * - crossing_idd
     - 6.47 mA
     - 5.74 mA
     - fast and hot crossing, 1.89 V
   * - window_gain
     - 18.52 dB
     - 18.11 dB
     - ff_cold, 1.71 V, driver −50 mV
   * - window_cascode
     - 0.369 V
     - 0.361 V
     - ss_hot, 1.89 V, driver +50 mV
   * - window_load
     - 0.439 V
     - 0.437 V
     - ff_cold, 1.71 V, driver −50 mV
   * - window_s11, listed
     - −7.62 dB
     - −6.80 dB
     - ss_hot, 1.71 V, driver −50 mV
   * - window_nf, listed
     - 5.54 dB
     - 5.58 dB
     - ss_hot, 1.71 V, driver −50 mV
   * - window_idd, listed
     - 7.03 mA
     - 6.39 mA
     - ff_cold, 1.89 V, driver +50 mV
   * - crossing_fixed_s11, listed
     -
     - −8.07 dB
     - slow and cold crossing, 1.71 V, driver fixed at 0.7223 V
   * - crossing_fixed_idd, listed
     -
     - 6.32 mA
     - fast and hot crossing, 1.89 V, driver fixed at 0.7223 V

The figure before for ``crossing_idd`` is that of Section 8.1, on the extracted netlist of the design of Section 7. The mend met ``crossing_idd`` and lowered the supply by 0.57 mA at ff_cold and NF by 0.19 dB at ss_hot. It cost 133 MHz of edge, 0.41 dB of ``window_gain``'s margin, which keeps 0.11 dB, 0.82 dB of S11 at the window's low end, and 28% more area (13680 µm² against 10671 µm² in the sign-off run of commit 97726ef, the design of Section 7). The window of Section 6.2 was measured on the design before the mend and is not measured again here; ``signoff/pending`` lists that as ``bhaws:window_measured``.

8.6 Study of the committed design
---------------------------------

``bin/bhaws crossings ifamp -j 4`` ran at commit befe541 and wrote *Crossings of ``ifamp``*. The fixed driver sat at 0.72231 V, the quiescent input at tt and 1.8 V after extraction. With the tracking driver every row of ``ifamp`` and of the comparator was met at every crossing and supply. Its least margins were NF 4.45 dB at the slow passives crossing at 1.71 V and the supply 5.76 mA at the fast and hot crossing at 1.89 V. With the fixed driver three places missed, each listed as a row of its own (Section 8.5):

- S11 at the slow and cold crossing, −8.08 dB at 1.71 V and −9.08 dB at 1.8 V;
- the supply at the fast and hot crossing at 1.89 V, 6.32 mA.

Both are the driver window of Section 6 seen from a driver that does not follow the corners. Without the low-pass the tracking driver's NF at the slow passives crossing at 1.71 V rose from 4.45 dB to 5.36 dB.

The study's line for the fast and hot crossing at 1.89 V with the tracking driver was checked against ``signoff sim signoff/ifamp_crossings.toml op ac noise --corner fast_hot --at vdd=1.89 --at offset=0 --at driver_track=1 --samples 0 -j 1``, run by hand on the same tree. The hand run printed gain 20.903 dB, edge 1412.4 MHz, peaking 0 dB, S11 −20.942 dB, NF 3.8575 dB and supply 5.7605 mA, the study's figures to their printed digits.
