.. =============================================================================
.. size.rst    sizer and prediction check of the feedback cascode
.. =============================================================================

==========================================
Sizer and prediction check of ``ifamp``
==========================================

1. Purpose
==========

``bhaws size fbcascode`` turns the specification of ``ifamp`` into its parameter file, schematic and benches by the hand equations of the resistive-feedback cascode, with every device looked up in the device tables at its own VDS and VSB. ``bhaws compare ifamp`` runs ngspice on the schematic and sets each predicted figure beside the simulated one, so that the equations are proved on the design they sized; ``bhaws compare ifamp -extracted`` does the same on the netlist that sign-off extracted, with the estimates of wiring and gate resistance in the prediction. A second design, ``ifamp_light`` (Section 6.5), holds the equations on more than one design.

2. Commands
===========

The commands below are run from the project's root. ``make`` runs the sizer into ``build/size/ifamp``, and ``signoff`` compares its parameter file and benches with the committed ones in ``design/ifamp``; ``make views`` copies them there. ``make check`` runs ``make compare``, which compares ``ifamp`` and ``ifamp_light`` on their schematics, between the tests and sign-off, and ``make compare-extracted`` after sign-off.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Command
     - Reads
     - Writes
   * - ``bhaws lut resistors``
     - the kit's ``res_high_po`` model at each corner
     - ``lut/sky130_fd_pr__res_high_po/CORNER.tsv``
   * - ``bhaws size fbcascode -spec specs/ifamp.tcl -gmid 18 ?-o FOLDER? ?-lut FOLDER?``
     - spec, limits, device and resistor tables
     - ``ifamp_params.tcl``, ``bench_circuit.sp``, ``bench_ac.sp``, ``bench_noise.sp``, ``bench_op.sp``, ``ifamp.sch``, ``ifamp.sym``, and the replica's ``ifamp_ref_params.tcl``, ``ifamp_ref.sch`` and ``ifamp_ref.sym``, in ``design/ifamp`` or FOLDER; a printed report. ``make views`` puts the replica's files in ``design/ifamp_ref``
   * - ``bhaws compare NAME ?-spec FILE? ?-design FOLDER? ?-corners LIST? ?-pending FILE? ?-lut FOLDER? ?-runs FOLDER? ?-j N?``
     - spec (``specs/NAME.tcl``), parameter file and ``bench_circuit.sp`` of the design folder (``design/NAME``), ``build/NAME/NAME.spice``, tables, ``signoff/pending``
     - a printed table per corner and the listed misses; runs in ``runs/compare/NAME/CORNER``; exit status
   * - ``bhaws compare NAME -extracted`` with the options above
     - as above, with ``build/signoff/NAME/netlists/NAME.spice`` and ``report.json`` of the last sign-off run in place of the schematic's netlist
     - the same; runs in ``runs/compare/NAME/extracted/CORNER``

The sizer writes nothing when any target is missed: it names each missed row with its corner, predicted value, target and limit, and exits non-zero. ``-gmid`` sets the gm/ID of M1; the Makefile sizes with 18. At gm/ID 12 the sizer reports three misses: S11 −12.23 dB at tt and −9.41 dB at ss_hot against the −12.5 dB target, and NF 5.49 dB at ss_hot against 4.7 dB (``bhaws size fbcascode -spec specs/ifamp.tcl -gmid 12`` at commit fc1fcfe, with M1 at 4.3 mA). With M1 at 3.8 mA, as the spec now has it, the same command reports four: S11 −11.0 dB and NF 5.08 dB at tt, and S11 −8.47 dB and NF 5.92 dB at ss_hot. A smaller M1 at the same current has less gm, so the loop gain, the match and the noise factor all lose.

3. Spec file
============

``specs/ifamp.tcl`` is Tcl that fills the dict ``spec``, read in a child interpreter. A file that is not Tcl, lacks an entry, gives a value of the wrong kind, names a limits file that cannot be read, or gives a margin of no row is an error that names the file and the entry. Its entries are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Entry
     - Meaning
   * - ``cell``, ``topology``
     - ``ifamp`` and ``fbcascode``
   * - ``limits``
     - ``signoff/ifamp.limits.toml``; its corners and rows are read from there and never retyped
   * - ``supply``
     - VDD of the benches, 1.8 V
   * - ``source``
     - 50 Ω, DC-coupled
   * - ``load``
     - the 0.4 pF pad, and the comparator's input capacitance that the hand equations take, 40 fF, which the comparator's sizer predicts with INN held
   * - ``comparator``
     - the comparator's cell, ``preamp_latch``, and its input stage, the subcell ``preamp``, which the benches put on OUT
   * - ``replica``
     - the ratios that the replica may take, the budgets of its offset at the source, its noise at REF and its current, the band of that noise, the corner of REF's filter and the supply return of Section 11
   * - ``estimates``
     - what the models lack: the wiring at OUT (86 fF), at IN but for its coupling to X (169 fF), between IN and X (47 fF) and at X but for that coupling (100 fF), as the extraction of Section 6.3 gives them, and the gate poly's 48.2 Ω/sq for the gate resistance of M1
   * - ``margins``
     - one margin per row of the limits file in the row's unit, the mismatch row excepted; the target is the limit moved inwards by the margin
   * - ``choices``
     - lengths, finger width, M1's current and VDS, gm/ID of M2 and MP, mirror ratio, loop gain, input resistance, output level, gate filter corner, VCAS divider current and segment count, MOS capacitors, the replica's MOS capacitor at REF, and the width, segment count and joining of each resistor

The margins, in the rows' units, are gain 2 dB, edge 300 MHz, peaking 0.5 dB, S11 2.5 dB, NF 0.3 dB and supply current 0.5 mA. They hold the schematic's prediction clear of what extraction costs; for the committed design, extraction moved S11 at ss_hot by 1.95 dB and NF by 0.17 dB (Sections 6.1 and 6.3).

4. Sizing
=========

The sizer works at the limits file's first corner, tt, in the steps below. Every length must be one of the tables' lengths: a lookup refuses any other and names the table's lengths, because the kit's models are binned in length and a value between two lengths would mix bins.

1. M1 is looked up at its gm/ID, L 0.25 µm and VDS 0.30 V, which gives VGS, the input level, and the current density; its 4.3 mA then gives the finger count.
2. M2 is looked up at gm/ID 13.5, L 0.15 µm, VSB equal to the cascode node and VDS to the output level less the node. VCAS is the cascode node plus its VGS.
3. Rfb follows from the input resistance Rin = Rx ∥ Rfb/(1 + A0) and the output level OUT = IN·(1 + Rfb/Rx): Rfb = Rin·(A0 + OUT/IN) and Rx = Rfb·IN/(OUT − IN). The spec chooses Rin 45 Ω at tt, which centres S11 between ss_hot, where the resistors are 17% high and gm is low, and ff_cold.
4. The loop gain A0 = (gm·η − Gf)/(Go + Gf), with η the cascode's current efficiency, gives the output conductance Go, and Go less 1/Rcas and MP's gds gives RD. MP carries the rest of the current of M2 and Rfb at gm/ID 6, which gives its finger count; its gds is iterated with RD.
5. The mirror's reference has a twelfth of MP's fingers. The gate level is the one at which MP carries its current at its own VSD, and Rref sets the reference's current at that level with the diode's VSD equal to its VSG.
6. The VCAS divider has 8 equal segments; the count below VCAS is the nearest to 8·VCAS/VDD, and the segment length sets 18 µA.
7. RFILT sets the gate filter's corner to 2.5 MHz with MCF and MP's Cgs.
8. Each resistor's segment length comes from the resistor table and is rounded to 0.05 µm; a length outside 1 to 100 µm is an error that names the resistor.

The parameter set is then predicted at every corner (Section 5) and checked against every target.

5. Predictions
==============

5.1 Operating point
-------------------

With the source at the quiescent input, as the benches set it, no current flows in Rs, OUT = IN·(1 + Rfb/Rx), and the current of Rfb and Rx is IN/Rx. For each IN the cascode node is found where M1 and M2 carry one current, and IN is found where the currents of RD and MP meet those of M2 and Rfb. The mirror's gate level is where the diode's current meets that of Rref. Both searches are bisections of 60 halvings, and each device is looked up at its own VGS, VDS and VSB. The supply current is the sum of the currents of RD, MP, the reference and the divider.

5.2 Small-signal figures
------------------------

The figures below are computed from the devices at the operating point, the resistor arrays of the resistor table, and the load of the spec.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Equation
   * - gm of M1, M2, MP
     - gm/ID times ID from the tables, at each device's own bias
   * - Rcas
     - ro1 + ro2 + (gm2 + gmb2)·ro2·ro1
   * - A(jω), K(jω)
     - solved from the currents at the cascode node X and at OUT, with M2's gate on its bypass capacitor and divider, which couple it to the source through Cgs2 and to the drain through Cgd2, and with the node capacitance Cx; A = −v(OUT)/v(IN) and K = 1 − v(X)/v(IN). At low frequency A = (gm1·η − Gf)/(Go + Gf), Go = 1/RD + gdsMP + 1/Rcas
   * - Miller factor
     - 1 + \|v(X)/v(IN)\| at 10 MHz
   * - Cin, Cout, Cx
     - Cin = Cgg1 − Cgd1 + K·Cgd1 + wiring at IN + half of Rx's and Rfb's capacitance, with the wiring between IN and X added to Cgd1; Cout = pad + comparator + wiring at OUT + Cdd of M2 and MP (junctions included) + half of Rfb's and RD's capacitance; Cx = Cdd1 + Cgs2 + Cdd2 − Cgd2 + the wiring at X and between IN and X
   * - Zin, S11
     - Zin = Rx ∥ 1/(jω·Cin) ∥ Rfb/(1 + A(jω)); S11 is the worst of 200 points per decade from 1 to 500 MHz, both ends included
   * - gain
     - \|T\| = \|2·A·Zin/(Zin + Rs)\| at 10 MHz
   * - Rin
     - the real part of Zin at 1 MHz
   * - loop pole
     - the 3 dB edge of \|A(jω)\| above 10 MHz; (Go + Gf)/(2π·Cout) alone reads it 12 to 25% high (Section 6.4)
   * - parts at OUT
     - each part's capacitance and conductance with its other nets held: the cascode Cdd2 + Cx·gds2·G/(G + gds1)² and 1/Rcas, with G = gm2 + gmb2 + gds2; MP CddMP and gdsMP; RD and Rfb half their capacitance and 1/R; the comparator's stage the spec's capacitance
   * - edge of T
     - the denominator D(s) = det(G + s·C)/det(G) = 1 + b1·s + b2·s² + b3·s³ of the nodes IN, OUT and X, G their conductance matrix with the source at rest and C = diag(Cin, Cout, Cx); b1 is the sum of each capacitance times its principal minor, b2 of each pair's product times the third diagonal entry, b3 the product of the three, each over det(G). The edge is where 1/\|D(jω)\| falls 3 dB below its 10 MHz value.
   * - output pole
     - the −3 dB frequency of Zout = Rout·(1 + s·Cin/Gii)·(1 + s·Cx/Gxx)/D(s), OUT driven by a current with the source at rest, Gii and Gxx the diagonal entries of IN and X; the input capacitance shorts the feedback as frequency rises, so the pole sits above 1/(2π·Rout·Cout)
   * - F − 1
     - the sum of the terms of Section 5.3

5.3 Noise factor
----------------

F − 1 at 100 MHz is the sum of the block's noise currents, each weighted by its transfer to OUT relative to that of the source's own noise current, over the source noise 4k·290·Gs. The block's noise is taken at the corner's temperature, which carries the factor T/290. A current at OUT is weighted by k = (Gs + Gx + Gf + jω·Cin)/(gm − Gf), squared in magnitude; the current of Rfb, which leaves IN and enters OUT, by 1 + k. The terms are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Term
     - Noise current
   * - ``m1_channel``, ``m1_flicker``
     - 4kTγ·gm1 and the flicker coefficient times W1/f from the tables, passed to OUT by the cascode's efficiency η
   * - ``m1_gate``
     - 4kT·Rg·gm1², with Rg = ρ·Wf/L/(12·nf) for fingers contacted at both ends; the models carry no gate resistance, so ngspice does not simulate this term
   * - ``m2``, ``vcas``
     - M2's drain noise and the VCAS divider's noise, filtered by MCC, each reaching OUT through (gds1 + jω·Cx)/(gm2 + gmb2 + gds2 + gds1 + jω·Cx)
   * - ``mp``
     - MP's drain noise
   * - ``mirror``
     - the noise of Rref and of the reference diode at its gate, and RFILT's own noise, through the filter of RFILT with MCF and MP's Cgs, times gmMP²
   * - ``rd``, ``rfb``, ``rx``
     - 4kT/R of each resistor

6. Results
==========

6.1 Predictions and the schematic
---------------------------------

The design of this section is the one that ``bhaws size fbcascode -spec specs/ifamp.tcl -gmid 16`` writes at commit fc1fcfe, with M1 at 4.3 mA; the committed design has since moved to gm/ID 18 and 3.8 mA (*Design iterations of ifamp*, Section 8). M1 has 187 fingers of 5 µm at L 0.25 µm, M2 70 at L 0.15 µm, MP 64 and its reference 5 at L 0.5 µm; RD is 316 Ω, Rfb 644 Ω and Rx 1938 Ω at tt. The table below sets its predicted figures beside those that ``signoff sim signoff/ifamp.toml BENCH --schematic --corner C`` printed at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 20 10 12 12 12 12 12 12

   * - Figure
     - Unit
     - tt predicted
     - tt simulated
     - ss_hot predicted
     - ss_hot simulated
     - ff_cold predicted
     - ff_cold simulated
   * - gain
     - dB
     - 21.72
     - 21.59
     - 22.26
     - 22.13
     - 21.06
     - 20.93
   * - edge of T
     - MHz
     - 1691
     - 1727
     - 1393
     - 1442
     - 2102
     - 2133
   * - S11
     - dB
     - −21.10
     - −21.07
     - −14.02
     - −13.97
     - −15.87
     - −16.22
   * - NF
     - dB
     - 3.48
     - 3.54
     - 4.20
     - 4.26
     - 2.71
     - 2.77
   * - supply current
     - mA
     - 4.877
     - 4.868
     - 4.489
     - 4.489
     - 5.325
     - 5.302
   * - IN
     - V
     - 0.750
     - 0.751
     - 0.734
     - 0.733
     - 0.774
     - 0.776

6.2 Prediction check
--------------------

``bhaws compare ifamp`` at commit 15db4f2 printed the table below, one corner after the other; here the three corners stand side by side. The prediction takes the estimates that the schematic lacks, its wiring and M1's gate resistance, as zero, so that both sides are one circuit. The error is (predicted − simulated)/\|simulated\|. A figure fails beyond 25%, and a figure beyond 5% at any corner must stand in ``signoff/pending`` as a ``bhaws:`` row; the parts at OUT are those of Section 6.4.

.. list-table::
   :header-rows: 1
   :widths: 22 8 12 12 10 12 12 10 12 12 10

   * - Figure
     - Unit
     - tt predicted
     - tt simulated
     - tt error
     - ss_hot predicted
     - ss_hot simulated
     - ss_hot error
     - ff_cold predicted
     - ff_cold simulated
     - ff_cold error
   * - gm of M1
     - mS
     - 68.364
     - 68.447
     - −0.1%
     - 56.207
     - 56.443
     - −0.4%
     - 85.339
     - 85.394
     - −0.1%
   * - gm of M2
     - mS
     - 51.828
     - 52.327
     - −1.0%
     - 44.964
     - 45.396
     - −1.0%
     - 67.172
     - 67.648
     - −0.7%
   * - gm of MP
     - mS
     - 10.276
     - 10.361
     - −0.8%
     - 9.157
     - 9.235
     - −0.9%
     - 11.867
     - 11.954
     - −0.7%
   * - Rcas
     - kΩ
     - 11.156
     - 11.227
     - −0.6%
     - 18.559
     - 18.751
     - −1.0%
     - 7.464
     - 7.618
     - −2.0%
   * - Miller factor
     - 1
     - 3.104
     - 3.095
     - +0.3%
     - 2.804
     - 2.803
     - +0.0%
     - 3.308
     - 3.290
     - +0.5%
   * - gain
     - V/V
     - 12.230
     - 12.103
     - +1.0%
     - 12.932
     - 12.817
     - +0.9%
     - 11.332
     - 11.218
     - +1.0%
   * - Rin
     - Ω
     - 45.02
     - 45.41
     - −0.9%
     - 54.48
     - 54.73
     - −0.5%
     - 36.10
     - 36.48
     - −1.0%
   * - output pole
     - MHz
     - 2968.0
     - 2834.8
     - +4.7%
     - 2312.4
     - 2207.4
     - +4.8%
     - 3985.6
     - 3820.3
     - +4.3%
   * - edge of T
     - MHz
     - 1549.2
     - 1494.1
     - +3.7%
     - 1325.8
     - 1276.0
     - +3.9%
     - 1850.4
     - 1806.1
     - +2.5%
   * - loop pole
     - MHz
     - 994.9
     - 985.6
     - +0.9%
     - 844.5
     - 840.5
     - +0.5%
     - 1214.2
     - 1200.6
     - +1.1%
   * - \|S11\|
     - 1
     - 0.0525
     - 0.0663
     - −20.8%
     - 0.1802
     - 0.1963
     - −8.2%
     - 0.1614
     - 0.1564
     - +3.2%
   * - F − 1
     - 1
     - 1.1257
     - 1.1653
     - −3.4%
     - 1.5209
     - 1.5630
     - −2.7%
     - 0.7820
     - 0.8140
     - −3.9%
   * - cascode at OUT, C
     - fF
     - 216.55
     - 223.58
     - −3.1%
     - 214.49
     - 218.78
     - −2.0%
     - 214.09
     - 223.00
     - −4.0%
   * - MP at OUT, C
     - fF
     - 82.76
     - 84.81
     - −2.4%
     - 86.41
     - 88.31
     - −2.2%
     - 78.61
     - 80.67
     - −2.6%
   * - MP at OUT, G
     - µS
     - 151.21
     - 149.57
     - +1.1%
     - 137.83
     - 136.18
     - +1.2%
     - 169.97
     - 167.49
     - +1.5%
   * - RD at OUT, C
     - fF
     - 7.145
     - 7.145
     - +0.0%
     - 8.536
     - 8.536
     - +0.0%
     - 5.765
     - 5.765
     - −0.0%
   * - RD at OUT, G
     - µS
     - 3190.4
     - 3190.4
     - +0.0%
     - 2732.9
     - 2732.9
     - −0.0%
     - 3818.4
     - 3818.4
     - −0.0%
   * - Rfb at OUT, C
     - fF
     - 3.678
     - 3.678
     - +0.0%
     - 4.394
     - 4.394
     - +0.0%
     - 2.968
     - 2.968
     - −0.0%
   * - Rfb at OUT, G
     - µS
     - 1546.0
     - 1546.0
     - +0.0%
     - 1324.2
     - 1324.2
     - −0.0%
     - 1850.7
     - 1850.7
     - −0.0%
   * - comparator's stage, C
     - fF
     - 40.00
     - 41.16
     - −2.8%
     - 40.00
     - 39.57
     - +1.1%
     - 40.00
     - 43.54
     - −8.1%

Two figures are more than 5% off, and both are listed. \|S11\| is read 20.8% low at tt and 8.2% low at ss_hot (``bhaws:compare_ifamp_reflection``): near a match \|S11\| moves about ten times as fast as Rin, which is read 0.9% low at tt. The comparator's stage takes 43.54 fF at ff_cold against the spec's 40 fF at every corner (``bhaws:compare_ifamp_comparator_ff``). F − 1 is read 2.7 to 3.9% low at every corner.

6.3 After extraction
--------------------

``signoff run signoff/ifamp.toml`` at commit 15db4f2 ended in SIGNOFF OPEN with 16 of 21 rows met, the five listed rows of the driver window and the fixed driver open, and the faults 12 of 12. ``bhaws compare ifamp -extracted`` at the same commit then printed the table below from the netlist that run extracted. The prediction holds the estimates of the spec; the wiring rows set each estimate beside the extraction's own capacitance, summed over the pieces of each net: at OUT, at IN but for its coupling to X, that coupling, and at X but for it. A figure more than 10% off at any corner must stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 12 12 10 12 12 10 12 12 10

   * - Figure
     - Unit
     - tt predicted
     - tt simulated
     - tt error
     - ss_hot predicted
     - ss_hot simulated
     - ss_hot error
     - ff_cold predicted
     - ff_cold simulated
     - ff_cold error
   * - gain
     - V/V
     - 12.231
     - 11.776
     - +3.9%
     - 12.932
     - 12.460
     - +3.8%
     - 11.332
     - 10.920
     - +3.8%
   * - edge of T
     - MHz
     - 1390.6
     - 1311.3
     - +6.1%
     - 1190.5
     - 1128.4
     - +5.5%
     - 1661.7
     - 1566.9
     - +6.1%
   * - loop pole
     - MHz
     - 885.3
     - 890.8
     - −0.6%
     - 754.2
     - 764.4
     - −1.3%
     - 1075.6
     - 1072.5
     - +0.3%
   * - \|S11\|
     - 1
     - 0.0736
     - 0.1192
     - −38.3%
     - 0.2081
     - 0.2522
     - −17.5%
     - 0.1614
     - 0.1296
     - +24.6%
   * - F − 1
     - 1
     - 1.1360
     - 1.2378
     - −8.2%
     - 1.5331
     - 1.6550
     - −7.4%
     - 0.7900
     - 0.8673
     - −8.9%
   * - wiring at OUT
     - fF
     - 86.00
     - 86.04
     - −0.0%
     - 86.00
     - 86.04
     - −0.0%
     - 86.00
     - 86.04
     - −0.0%
   * - wiring at IN
     - fF
     - 169.00
     - 169.27
     - −0.2%
     - 169.00
     - 169.27
     - −0.2%
     - 169.00
     - 169.27
     - −0.2%
   * - wiring from IN to X
     - fF
     - 47.00
     - 46.74
     - +0.6%
     - 47.00
     - 46.74
     - +0.6%
     - 47.00
     - 46.74
     - +0.6%
   * - wiring at X
     - fF
     - 100.00
     - 99.58
     - +0.4%
     - 100.00
     - 99.58
     - +0.4%
     - 100.00
     - 99.58
     - +0.4%

The gain is read 3.8% high and F − 1 7.4 to 8.9% low at every corner; neither the wiring's resistance nor the extracted gate resistance beyond the estimate is in the prediction. \|S11\| is the one figure more than 10% off, read 38.3% low at tt, 17.5% low at ss_hot and 24.6% high at ff_cold, and is listed as ``bhaws:compare_ifamp_extracted_reflection``; on the schematic it is already 20.8% low at tt (Section 6.2).

The spec's wiring estimates were set from this extraction in this change. Before it the spec held 50 fF at OUT alone; the extraction puts 86.04 fF there and 216 fF on IN, 46.74 fF of it to X, which Cgd1's Miller factor of about 3 multiplies. The errors in three states are given below: before, the sizer's equations of the parent commit with the 50 fF estimate, on the netlist of the sign-off run at 862c087, which extracted the same capacitances; mended, the equations of 15db4f2 with the 50 fF estimate alone (a copy of the spec whose other wiring estimates are 1e-30 F); after, the table above.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 9 9 9 9 9 9

   * - Figure
     - tt before
     - tt mended
     - tt after
     - ss_hot before
     - ss_hot mended
     - ss_hot after
     - ff_cold before
     - ff_cold mended
     - ff_cold after
   * - gain
     - +3.9%
     - +3.9%
     - +3.9%
     - +3.8%
     - +3.8%
     - +3.8%
     - +3.8%
     - +3.8%
     - +3.8%
   * - edge of T
     - +12.4%
     - +14.1%
     - +6.1%
     - +10.0%
     - +13.1%
     - +5.5%
     - +14.2%
     - +14.4%
     - +6.1%
   * - loop pole
     - +18.8%
     - +5.3%
     - −0.6%
     - +15.5%
     - +4.2%
     - −1.3%
     - +21.5%
     - +6.6%
     - +0.3%
   * - \|S11\|
     - −49.3%
     - −49.3%
     - −38.3%
     - −23.4%
     - −23.4%
     - −17.5%
     - +24.6%
     - +24.6%
     - +24.6%
   * - F − 1
     - −8.4%
     - −8.4%
     - −8.2%
     - −7.5%
     - −7.5%
     - −7.4%
     - −9.1%
     - −9.1%
     - −8.9%

With the mend alone the loop pole came within 6.6% at every corner, and the edge of T stayed 13 to 14% high until the wiring at IN was estimated.

6.4 Capacitance at OUT
----------------------

Before this section's change, the loop pole was predicted as (Go + Gf)/(2π·Cout), and the edge of T and the output pole from open-circuit time constants in which X's resistance was taken with OUT shorted. With the 50 fF wiring estimate in the prediction, ``bhaws compare ifamp`` read the loop pole 5 to 9% high, and the estimate hid the rest of the error: on equal terms, with the estimates at zero, the loop pole read 12.4 to 16.6% high on ``ifamp`` and 17.5 to 25.1% high on ``ifamp_light``, where it failed the 25% limit at ff_cold. Cout was short of what OUT carries.

The ``parts`` deck of Section 7 measures each part at OUT alone, with its other nets held at their bench levels. At tt on ``ifamp``'s schematic the resistor arrays agree with the resistor tables to the last printed digit, MP is −2.4% off and the comparator's stage −2.8%, but the cascode carries 223.58 fF against the 164.89 fF of M2's drain that the equations held. A deck by hand at tt, with M2's source held at X's level, gave 171.70 fF for M2 alone; with X free, the remaining 51.9 fF is the share of the cascode node's capacitance that M2's drain conductance carries to OUT. The cascode's admittance at OUT is gds2·(gds1 + jωCx)/(G + gds1 + jωCx) with G = gm2 + gmb2 + gds2, whose capacitance at low frequency is Cx·gds2·G/(G + gds1)²: with Cx about 1.15 pF, gds2 2.93 mS, G 61.4 mS and gds1 1.94 mS at tt, 52 fF. M2 is short, L 0.15 µm, so its ro2 is only 341 Ω and the share is large.

The mend takes X whole. The loop pole is the 3 dB edge of \|A(jω)\|, which the cascode's currents at X and OUT already give; the edge of T and the output pole come from the determinant of the conductance matrix of IN, OUT and X (Section 5.2). The predicted cascode part is Cdd2 plus the share, 216.55 fF at tt. The errors before and after, both on equal terms, are given below for both designs; before is ``bhaws compare`` of this change run with the sizer's equations of its parent commit, after is the command at commit 15db4f2.

.. list-table::
   :header-rows: 1
   :widths: 16 16 11 11 11 11 11 11

   * - Design
     - Figure
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
     - ff_cold before
     - ff_cold after
   * - ``ifamp``
     - loop pole
     - +15.1%
     - +0.9%
     - +12.4%
     - +0.5%
     - +16.6%
     - +1.1%
   * - ``ifamp``
     - edge of T
     - +2.1%
     - +3.7%
     - +1.0%
     - +3.9%
     - +2.2%
     - +2.5%
   * - ``ifamp``
     - output pole
     - +4.3%
     - +4.7%
     - +1.6%
     - +4.8%
     - +6.9%
     - +4.3%
   * - ``ifamp_light``
     - loop pole
     - +21.9%
     - −1.6%
     - +17.5%
     - −2.3%
     - +25.1%
     - −1.5%
   * - ``ifamp_light``
     - edge of T
     - −2.0%
     - −1.8%
     - −3.4%
     - −1.6%
     - −1.3%
     - −2.7%
   * - ``ifamp_light``
     - output pole
     - +5.6%
     - +3.6%
     - +2.6%
     - +3.8%
     - +9.8%
     - +3.6%

The edge of T moved from 1.0 to 2.2% high to 2.5 to 3.9% high on ``ifamp``: the old time constants' errors had partly cancelled. What is left at OUT is read from the parts: the tables hold one finger with half its diffusions, and a device of many fingers in ngspice carries more drain capacitance, 171.70 fF for M2's 64 fingers against 164.86 fF for 64 single fingers of the tables' geometry in the same deck by hand (4%); MP is 2.4% short the same way; and the comparator's stage rises from 41.16 fF at 10 MHz to about 47 fF at 1 GHz in that deck. Together these leave the edge and the output pole some 4% high, within the 5% of the listing.

6.5 Second design
-----------------

``tests/cases/ifamp_light.tcl`` specifies a second design of the same topology, ``ifamp_light``, on which ``make compare`` holds the equations as well. It differs from ``ifamp`` in its load and its design choices, as listed below; its limits, source, comparator stage and estimates are those of ``ifamp``. ``make`` sizes it at gm/ID 16 into ``build/ifamp_light``, where the bench circuit's includes find its netlists, and netlists its schematic and its replica's; the replica takes the ratio 8.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Entry
     - ``ifamp``
     - ``ifamp_light``
   * - pad
     - 0.40 pF
     - 0.20 pF
   * - M1
     - L 0.25 µm, 3.8 mA, gm/ID 18
     - L 0.50 µm, 3.2 mA, gm/ID 16
   * - M2
     - gm/ID 13.5
     - gm/ID 12
   * - MP
     - gm/ID 6
     - gm/ID 3.5
   * - loop gain
     - 13
     - 18
   * - Rin at tt
     - 45 Ω
     - 38 Ω
   * - Rref
     - two segments in series
     - two segments in parallel

``bhaws compare ifamp_light -spec tests/cases/ifamp_light.tcl -design build/ifamp_light`` at commit 15db4f2 printed the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 8 12 12 10 12 12 10 12 12 10

   * - Figure
     - Unit
     - tt predicted
     - tt simulated
     - tt error
     - ss_hot predicted
     - ss_hot simulated
     - ss_hot error
     - ff_cold predicted
     - ff_cold simulated
     - ff_cold error
   * - gm of M1
     - mS
     - 50.997
     - 50.824
     - +0.3%
     - 44.019
     - 43.933
     - +0.2%
     - 61.164
     - 60.636
     - +0.9%
   * - gm of M2
     - mS
     - 39.640
     - 39.908
     - −0.7%
     - 35.567
     - 35.816
     - −0.7%
     - 48.800
     - 49.407
     - −1.2%
   * - gm of MP
     - mS
     - 9.851
     - 9.975
     - −1.2%
     - 8.785
     - 8.895
     - −1.2%
     - 11.364
     - 11.523
     - −1.4%
   * - Rcas
     - kΩ
     - 24.231
     - 24.583
     - −1.4%
     - 35.668
     - 36.620
     - −2.6%
     - 17.453
     - 17.929
     - −2.7%
   * - Miller factor
     - 1
     - 3.402
     - 3.385
     - +0.5%
     - 3.051
     - 3.042
     - +0.3%
     - 3.717
     - 3.665
     - +1.4%
   * - gain
     - V/V
     - 15.438
     - 15.233
     - +1.3%
     - 16.751
     - 16.530
     - +1.3%
     - 13.982
     - 13.783
     - +1.4%
   * - Rin
     - Ω
     - 38.18
     - 38.57
     - −1.0%
     - 44.81
     - 45.18
     - −0.8%
     - 31.45
     - 31.93
     - −1.5%
   * - output pole
     - MHz
     - 2800.4
     - 2702.1
     - +3.6%
     - 2247.8
     - 2165.5
     - +3.8%
     - 3674.3
     - 3546.2
     - +3.6%
   * - edge of T
     - MHz
     - 1183.8
     - 1205.8
     - −1.8%
     - 1043.6
     - 1060.7
     - −1.6%
     - 1371.7
     - 1409.1
     - −2.7%
   * - loop pole
     - MHz
     - 832.0
     - 845.8
     - −1.6%
     - 717.2
     - 734.0
     - −2.3%
     - 1001.5
     - 1016.4
     - −1.5%
   * - \|S11\|
     - 1
     - 0.1341
     - 0.1292
     - +3.8%
     - 0.1845
     - 0.1946
     - −5.2%
     - 0.2278
     - 0.2206
     - +3.2%
   * - F − 1
     - 1
     - 1.3839
     - 1.4143
     - −2.2%
     - 1.8562
     - 1.8938
     - −2.0%
     - 0.9394
     - 0.9700
     - −3.1%
   * - cascode at OUT, C
     - fF
     - 155.91
     - 160.72
     - −3.0%
     - 149.29
     - 151.74
     - −1.6%
     - 160.32
     - 166.74
     - −3.9%
   * - MP at OUT, C
     - fF
     - 51.73
     - 53.03
     - −2.5%
     - 54.23
     - 55.46
     - −2.2%
     - 49.02
     - 50.28
     - −2.5%
   * - MP at OUT, G
     - µS
     - 277.24
     - 273.04
     - +1.5%
     - 271.25
     - 267.41
     - +1.4%
     - 291.11
     - 285.68
     - +1.9%
   * - RD at OUT, C
     - fF
     - 20.765
     - 20.765
     - +0.0%
     - 24.806
     - 24.806
     - −0.0%
     - 16.755
     - 16.755
     - +0.0%
   * - RD at OUT, G
     - µS
     - 1046.5
     - 1046.5
     - −0.0%
     - 894.0
     - 894.0
     - +0.0%
     - 1256.9
     - 1256.9
     - +0.0%
   * - Rfb at OUT, C
     - fF
     - 4.161
     - 4.161
     - +0.0%
     - 4.971
     - 4.971
     - +0.0%
     - 3.358
     - 3.358
     - −0.0%
   * - Rfb at OUT, G
     - µS
     - 1355.1
     - 1355.1
     - +0.0%
     - 1160.1
     - 1160.1
     - −0.0%
     - 1623.2
     - 1623.2
     - −0.0%
   * - comparator's stage, C
     - fF
     - 40.00
     - 41.17
     - −2.8%
     - 40.00
     - 39.54
     - +1.2%
     - 40.00
     - 43.59
     - −8.2%

Two figures are more than 5% off, and both are listed: \|S11\| at ss_hot, 5.2% low (``bhaws:compare_ifamp_light_reflection``), and the comparator's stage at ff_cold, 43.59 fF against 40 fF (``bhaws:compare_ifamp_light_comparator_ff``).

7. Simulated figures
====================

Each figure is simulated in its own deck, in its own folder and thread, at the corner's models, resistor and capacitor corner and temperature, on ``build/NAME/NAME.spice`` inside the design folder's ``bench_circuit.sp``, with the source set to the quiescent input by ``lib/bhaws/measure/quiescent.sp``. The decks are listed below. With ``-extracted`` the netlist is the one that the last sign-off run extracted, which has no node X and no devices by the schematic's names, so only the ``ac`` deck without the Miller factor, the ``s11`` deck and the ``noise`` deck run.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Deck
     - Figures
   * - ``op``
     - gm of M1, M2 and MP from the op point of each device
   * - ``ac``
     - \|2·v(OUT)/v(S)\| at 10 MHz and its 3 dB edge; 1 + \|v(X)/v(IN)\| at 10 MHz; the real part of v(IN)/i(IN) at 1 MHz; the 3 dB edge of \|v(OUT)/v(IN)\| above 10 MHz, the loop pole
   * - ``output``
     - the 3 dB edge of \|v(OUT)\| with OUT driven by a 1 A AC current and the source at rest
   * - ``noise``
     - ``lib/bhaws/measure/noise.sp``; F − 1 = 10^(NF/10) − 1
   * - ``s11``
     - ``lib/bhaws/measure/ac.sp``, the ac bench's measurement; the worst \|S11\| from 1 to 500 MHz as a magnitude, 10^(S11/20), so that its error is relative like the others
   * - ``cascode``
     - copies of M1 and M2 from the netlist on nets of their own, biased at the bench's IN, VCAS and OUT, without load and feedback; Rcas = 1/Re(i) for 1 V AC at the drain
   * - ``parts``
     - a copy of each part at OUT (M1 and M2, MP, the RD array, the Rfb array, and the comparator's stage of the bench circuit), each driven at OUT by 1 V AC of its own at the bench's OUT level; a net that only the part's own elements touch, such as X or the stage's outputs, stays free, and every other net is held by a source at its bench level. C = Im(i)/ω and G = Re(i) at 10 MHz

Every run runs with the kit's HSPICE compatibility (``set ngbehavior=hsa``), which ``lib/bhaws/ngspice.tcl`` writes into each run folder; without it a device of several fingers carries more current than its fingers alone.

8. Faults
=========

Two faults of ``signoff/ifamp.toml`` prove the check. Each is a patch under ``tests/faults/`` whose first lines say that it is a deliberate test bug, and each runs ``bin/bhaws compare ifamp`` at the three corners on a copy of the project, which must pass without the patch and fail with it.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Fault
     - Patch
     - Caught by
   * - ``lut_gm_gds_swapped``
     - the table writer takes each point's gds as its gm and its gm as its gds; the build writes the tt tables again
     - every gm, Rcas, the gain, Rin, the loop pole and F − 1 miss, and the output pole cannot be predicted
   * - ``miller_factor_one``
     - the sizer's Miller factor of Cgd1 is 1
     - the Miller factor, 1.000 against 3.095 at tt, 2.803 at ss_hot and 3.290 at ff_cold

In the sign-off run of Section 6.3 both were caught. The Miller factors above are those that ``bin/bhaws compare ifamp`` printed on a copy of commit 15db4f2 with the patch applied.

9. Checks
=========

``tests/size.test`` reads the spec and its variants (not Tcl, an entry missing, a value of the wrong kind, a row without a margin, a margin of no row, a negative margin, no limits file), checks the equations on networks with closed forms (Zin without capacitance, a 75 Ω input at −13.98 dB, the worst reflection at the band's end and at its start, the edge of one pole and of two equal poles, peaking of two poles with Q 1, peaking of two poles with Q 2 whose greatest rise comes early in the band and at its end, the loop gain and Miller factor of a cascode with its gate at AC ground, the three-node denominator against the two-node one without Cx, the loop gain at 1 GHz with Cx against the two-node solution of OUT and X, and the loop pole without Cx against (Go + Gf)/(2π·Cout)), and runs the sizer on gm/ID 12, on missing device and resistor tables, on a garbled spec, on a gm/ID that is no number or beyond the tables, on a loop gain out of reach and on a resistor beyond the drawing bounds, and writes the replica at the ratio that its report names; a target 0.001 past the worst prediction is missed and one 0.001 short of it met, for the gain row (a lower limit) and the NF row (an upper one). ``tests/compare.test`` checks the 25% limit at 24.9% and 25.1% with the prediction above and below the simulation, a figure missing on either side, values that are no number or zero, and that after extraction only a missing figure fails. It checks the listing: 5.1% off at one corner is a miss and 4.9% none, 10.1% and 9.9% after extraction, a miss at two corners kept with both errors whichever corner holds the larger, 5.04% a miss and 4.96% none though both print as 5.0%, a miss with its row listed and one without it a fault, a row without a miss stale when every corner ran and left alone when not, rows after extraction and of another cell kept apart, and the keys of a pending file. It runs the decks on a linear stand-in of the cell whose every figure has a closed form, and the parts deck on a stand-in of resistors, capacitors and controlled sources, against the closed form of each part: the cascode with 1 pF at X, MP, the two arrays, and a comparator's stage of 20 fF and 5 fF to an output at a gain of −4, which reads 45 fF only with its output free; the predicted share of Cx against the same closed form; and a cell without MP. It checks the extraction's wiring by pair of nets on a small netlist, and that a missing, garbled, unended or bare extracted netlist, a capacitance that is no number, and a run whose committed input has changed each fail with one line. gm1 and gm2 of the op deck are held against M1 and M2 each alone at its levels within 1%, and a line that cannot be parsed, a figure that no run prints and a run that fails each fail. ``tests/resistor.test`` checks the resistor tables against the kit's ``res_high_po`` model by hand at tt and ss_hot. ``tests/replica.test`` holds the replica's scaling and budget (Section 11.5).

10. Limits
==========

The edge and the output pole come from the three nodes IN, OUT and X with a capacitance to ground each; Cgd1 between IN and X enters through the Miller factor at 10 MHz. The device tables hold one finger with half its diffusions, and a device of many fingers in ngspice has somewhat more drain capacitance (Section 6.4). MOS capacitors are longer than the tables' longest length, so their capacitance is the Cgg per µm at L 1 µm scaled by length. The comparator's stage is one capacitance at every corner. The gate resistance and the wiring are estimates, the wiring taken from one extraction of the layout; ``bhaws compare ifamp -extracted`` holds them to each new extraction. The wiring's resistance is not predicted.

11. Replica ``ifamp_ref``
=========================

11.1 Purpose
------------

The comparator's reference at INN comes from ``ifamp_ref``, a copy of ``ifamp`` scaled down by a whole ratio N (*bhaws architecture*, Section 4.2). Its IN is left undriven and brought out as VQ, the level at which a DC-coupled driver must sit, and its OUT is brought out as REF through a ``res_high_po`` resistor ROUT and an nfet MOS capacitor MCREF to VSS. The sizer writes it beside the amplifier, from the same sizes: every finger count divided by N, every resistance multiplied by N with the same width and segment length, every length kept. A series array takes N times its segments; a parallel array of k segments takes k/N of them where N divides k, and turns into N/k segments in series where k divides N; any other pair is an error that names the array. So that the copy is exact, the amplifier is sized with every finger count rounded to the nearest multiple of N, a tie going up.

11.2 Choice of the ratio
------------------------

The sizer first sizes the amplifier with free finger counts and checks its targets, so that a missed row is named before the replica. It then sizes the amplifier again at each ratio of the spec, 1, 2, 4 and 8, and works out three figures at tt from the hand equations:

- the replica's supply current, the amplifier's over N;
- the rms noise at REF from 1 MHz to 1 GHz, the band from the decisions' slow drift to the latch's bandwidth: the replica's noise currents at OUT and IN through its undriven two-node network, whose density at OUT is √N times the amplifier's undriven one, then the filter's pole, and ROUT's own noise; the mirror's noise is taken without the gate filter of MP, and M2 and VCAS are left out;
- the offset sigma of OUT − REF at the comparator from the mismatch of both circuits, and the source level that undoes it (Section 11.3).

It takes the largest ratio whose offset at the source and noise at REF meet their budgets, and then requires that its current meet the current budget. No ratio within both budgets, or a chosen ratio above the current budget, is an error that names the budgets and writes nothing. The budgets of ``specs/ifamp.tcl`` are 0.88 mV at the source, so that with the comparator's own 5 mV row, about 0.81 mV at the source, the system stays within its 1.2 mV row; 0.1 mV at REF, a tenth of the comparator's noise row; and 3 mA, half of the amplifier's 6 mA row.

11.3 Offset budget
------------------

The budget is linear about the operating point of the two-node network at DC. Each mismatch source of one circuit is a current into OUT and IN per unit: a volt of the kit's ``delvto`` of M1 passes gm·η of it into OUT; one of MP moves the load current by gm of MP; one of the diode MPB moves MP's gate by gm/(gm + 1/Rref) of it; a relative change of a resistor carries its DC current less by that part, and one of Rref lowers the mirror's gate drive. A change of the replica reaches OUT − REF through REF directly and through VQ, which the driver follows into the amplifier's input, multiplied by the amplifier's DC shift per volt of driver; a change of the amplifier reaches OUT alone with its input driven. Each source's sigma is the kit's: the threshold sigma of ``nfet_01v8`` is 3.356 mV·µm over √(L·W) times its length and width terms, that of ``pfet_01v8`` 5.856 mV·µm over √(L·W), and a ``res_high_po`` segment's is that of its head, 6.3% over √W of 345.8/(W + 0.156) Ω, and of its body, 2.06% over √(W·L) of the rest, in quadrature; an array of n equal segments divides it by √n. The terms add in quadrature.

The sizer's report at the committed sizes (``bhaws size fbcascode -spec specs/ifamp.tcl -gmid 18``, with M1 at 3.8 mA, in the change of *Design iterations of ifamp*, Section 8) is given below; the offsets are sigmas.

=======  ==========  ============  ==================  ===================
Ratio    Current     REF noise     Offset at OUT−REF   Offset at the source
=======  ==========  ============  ==================  ===================
1        4.389 mA    0.0328 mV     3.52 mV             0.572 mV
2        2.195 mA    0.0330 mV     4.22 mV             0.685 mV
4        1.095 mA    0.0334 mV     5.36 mV             0.870 mV
8        0.568 mA    0.0342 mV     6.01 mV             0.973 mV
=======  ==========  ============  ==================  ===================

The ratio is 4. The noise at REF is dominated by the filter, whose pole lies at 1 MHz, and barely moves with the ratio. At ratio 4 the largest terms at the source are the replica's M1 (0.50 mV), the replica's MPB (0.50 mV), the amplifier's M1 (0.25 mV), the amplifier's MPB (0.25 mV) and the replica's RD (0.22 mV): the mirror's diode, four fingers wide in the amplifier and one in the replica, counts as much as M1.

Rounded to multiples of 4, the finger counts are M1 268, M2 64, MP 52, MPB 4 and the MOS capacitors 12. The design of commit 2866512, sized with ``-gmid 16`` and M1 at 4.3 mA, took ratio 2 at 0.752 mV at the source; its M1 of 188 fingers had more mismatch than the 268 fingers of gm/ID 18. *Design iterations of ifamp* records the sign-off runs of both.

11.4 Supply return
------------------

A supply return of R under M1 lifts its source by I1·R, which the body effect adds to by gmb/gm of it. A replica whose return is N times R moves by the same, and the two cancel; a replica that keeps R moves by 1/N of it. The report states what that leaves at OUT − REF for the 0.5 Ω of *bhaws architecture*, Section 4.2: 12.25 mV, 1.99 mV at the source, at ratio 4. The replica's layout, in the next release, must scale its returns by the ratio.

11.5 Checks
-----------

``tests/replica.test`` holds the pieces of the replica; every figure is held against a second simulation or a hand calculation, never the code that made it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Piece
     - Held against
   * - rounding and array scaling
     - multiples and arrays typed by hand, a tie, a count below the ratio, arrays that cannot be scaled, a finger count that the ratio does not divide
   * - the committed replica
     - the committed amplifier: each resistance through the resistor table is the ratio times the amplifier's within 1e-9, each finger count its part
   * - threshold sigma of M1 and MPB
     - 200 copies of each device, each its own draw of the kit's mismatch, within 12%
   * - relative sigma of Rx
     - 1000 copies of a segment within 8%; the body alone would read 24% low
   * - DC network
     - a two-node network solved by hand; the amplifier's DC shift against the op bench's ``out_shift_v_per_v`` within 3%
   * - the change of OUT − REF per volt
     - the op bench of ``ifamp`` with its load, the source moved to VQ after each op, with ``delvto`` of the replica's M1, the amplifier's M1 and the replica's MPB raised by 1 mV in turn, within 10% with their signs
   * - the supply return's offset
     - copies of both netlists with 0.5 Ω drawn under each M1, in the same tracked bench, within 10%
   * - the replica's current
     - an op of the replica alone on its supply, within 3%
   * - noise at REF
     - ``.noise`` of the replica alone over the band, integrated by ngspice, within 15%; the band integrals against closed forms
   * - the choice of the ratio
     - an offset budget a hair above and below the figure at ratio 4, with the list in either order; a noise budget a hair below the figure at ratio 2; a current just past the budget; no ratio within the budget; a ratio that is no whole number; a missing entry; a band of one frequency or with its ends swapped
