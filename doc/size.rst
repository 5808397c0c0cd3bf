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
     - 1 + |v(X)/v(IN)| at 10 MHz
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

``bhaws compare ifamp`` at commit fc1fcfe printed the table below at tt; the columns of ss_hot and ff_cold come from the same command with ``-corner``. The error is (predicted − simulated)/|simulated|, and a figure passes within 25%.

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
     - 68.75
     - 69.06
     - −0.4%
     - 57.26
     - 57.48
     - −0.4%
     - 85.58
     - 85.85
     - −0.3%
   * - gm of M2
     - mS
     - 57.96
     - 58.61
     - −1.1%
     - 50.43
     - 50.88
     - −0.9%
     - 75.03
     - 75.61
     - −0.8%
   * - gm of MP
     - mS
     - 12.91
     - 13.02
     - −0.9%
     - 11.52
     - 11.61
     - −0.8%
     - 14.89
     - 15.03
     - −0.9%
   * - Rcas
     - kΩ
     - 9.985
     - 10.034
     - −0.5%
     - 16.18
     - 16.41
     - −1.4%
     - 6.781
     - 6.927
     - −2.1%
   * - Miller factor
     - 1
     - 3.095
     - 3.070
     - +0.8%
     - 2.812
     - 2.793
     - +0.7%
     - 3.315
     - 3.276
     - +1.2%
   * - gain
     - V/V
     - 12.19
     - 12.01
     - +1.5%
     - 12.97
     - 12.77
     - +1.5%
     - 11.30
     - 11.13
     - +1.5%
   * - Rin
     - Ω
     - 45.01
     - 45.48
     - −1.0%
     - 53.91
     - 54.42
     - −0.9%
     - 36.14
     - 36.62
     - −1.3%
   * - output pole
     - MHz
     - 2813
     - 2872
     - −2.1%
     - 2105
     - 2209
     - −4.7%
     - 3915
     - 3908
     - +0.2%
   * - edge of T
     - MHz
     - 1691
     - 1729
     - −2.2%
     - 1393
     - 1444
     - −3.5%
     - 2102
     - 2135
     - −1.6%
   * - loop pole
     - MHz
     - 1031
     - 1007
     - +2.4%
     - 859
     - 854
     - +0.6%
     - 1272
     - 1227
     - +3.6%
   * - F − 1
     - 1
     - 1.230
     - 1.258
     - −2.2%
     - 1.631
     - 1.668
     - −2.2%
     - 0.868
     - 0.892
     - −2.8%

The predicted F − 1 holds the gate resistance term (0.011 at tt), which the simulation lacks; without it the prediction reads 3.1% low at tt.

6.3 After extraction
--------------------

``signoff run signoff/ifamp.toml`` at commit fc1fcfe ended in SIGNOFF PASS. Its worst values over the three corners were a gain of 20.68 dB (ff_cold), an edge of 1276.5 MHz (ss_hot), no peaking, S11 −12.02 dB (ss_hot), NF 4.43 dB (ss_hot) and a supply current of 5.16 mA (ff_cold).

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
     - the Miller factor, 1.000 against 3.070 at tt

In the run of Section 6.3 both were caught.

9. Checks
=========

``tests/size.test`` reads the spec and its variants (not Tcl, an entry missing, a value of the wrong kind, a row without a margin, a margin of no row, a negative margin, no limits file), checks the equations on networks with closed forms (Zin without capacitance, a 75 Ω input at −13.98 dB, the worst reflection at the band's end and at its start, the edge of one pole and of two equal poles, peaking of two poles with Q 1, peaking of two poles with Q 2 whose greatest rise comes early in the band and at its end, the loop gain and Miller factor of a cascode with its gate at AC ground, the three-node denominator against the two-node one without Cx, the loop gain at 1 GHz with Cx against the two-node solution of OUT and X, and the loop pole without Cx against (Go + Gf)/(2π·Cout)), and runs the sizer on gm/ID 12, on missing device and resistor tables, on a garbled spec, on a gm/ID that is no number or beyond the tables, on a loop gain out of reach and on a resistor beyond the drawing bounds, and writes the replica at the ratio that its report names; a target 0.001 past the worst prediction is missed and one 0.001 short of it met, for the gain row (a lower limit) and the NF row (an upper one). ``tests/compare.test`` checks the 25% limit at 24.9% and 25.1% with the prediction above and below the simulation, a figure missing on either side, values that are no number or zero, and that after extraction only a missing figure fails. It checks the listing: 5.1% off at one corner is a miss and 4.9% none, 10.1% and 9.9% after extraction, a miss at two corners kept with both errors whichever corner holds the larger, a miss with its row listed and one without it a fault, a row without a miss stale when every corner ran and left alone when not, rows after extraction and of another cell kept apart, and the keys of a pending file. It runs the decks on a linear stand-in of the cell whose every figure has a closed form, and the parts deck on a stand-in of resistors, capacitors and controlled sources, against the closed form of each part: the cascode with 1 pF at X, MP, the two arrays, and a comparator's stage of 20 fF and 5 fF to an output at a gain of −4, which reads 45 fF only with its output free; the predicted share of Cx against the same closed form; and a cell without MP. It checks the extraction's wiring by pair of nets on a small netlist, and that a missing, garbled, unended or bare extracted netlist, a capacitance that is no number, and a run whose committed input has changed each fail with one line. gm1 and gm2 of the op deck are held against M1 and M2 each alone at its levels within 1%, and a line that cannot be parsed, a figure that no run prints and a run that fails each fail. ``tests/resistor.test`` checks the resistor tables against the kit's ``res_high_po`` model by hand at tt and ss_hot. ``tests/replica.test`` holds the replica's scaling and budget (Section 11.5).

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
