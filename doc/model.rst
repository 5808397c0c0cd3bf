.. =============================================================================
.. model.rst    Verilog-A model of ifamp, its fit and check
.. =============================================================================

====================================
Verilog-A model of ``ifamp``
====================================

1. Purpose
==========

``model/ifamp.va`` is a behavioural view of ``ifamp`` for simulations above the block. ``bhaws model ifamp`` fits its parameters to the schematic at tt and writes the file, which is committed with its generator and not edited by hand. ``bhaws model ifamp -check`` runs the three benches' measurement code on the schematic and on the compiled model and compares them.

2. Commands
===========

The commands below are run from the project's root, after ``make``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Command
     - Reads
     - Writes
   * - ``bhaws model ifamp ?-o FILE? ?-runs FOLDER? ?-j N? ?-kit KIT?``
     - ``specs/ifamp.tcl``, ``design/ifamp/bench_circuit.sp``, ``build/ifamp/ifamp.spice``
     - ``model/ifamp.va`` or FILE; runs in ``runs/model/ifamp/fit``
   * - ``make build/model/ifamp.osdi``
     - ``model/ifamp.va``
     - ``build/model/ifamp.osdi``, compiled by ``openvaf``
   * - ``bhaws model ifamp -check ?-osdi FILE? ?-table FILE? ?-runs FOLDER? ?-j N? ?-kit KIT?``
     - the same, and ``build/model/ifamp.osdi`` or FILE
     - a printed table, ``build/model/ifamp_check.tsv`` or FILE; runs in ``runs/model/ifamp/check``; exit status

The model file is written beside its target and renamed into place, so a fit that fails leaves the committed file as it was. An openvaf error stops ``make``. The check refuses a compiled model that is missing or older than ``model/ifamp.va``.

3. Model
========

The model is linear about the quiescent point at tt. Its parts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Model
   * - IN
     - ``input_resistance`` in series with ``input_inductance`` to the level ``in_level``, and ``input_capacitance`` to VSS
   * - transfer
     - ``-gain`` on v(IN) − ``in_level``, through two poles on internal nodes, plus ``out_level``
   * - OUT
     - the transfer behind ``output_resistance``
   * - noise
     - a current through the output resistance whose open-circuit density at OUT is ``noise_white`` + ``noise_flicker``/f
   * - VDD
     - ``supply_current`` from VDD to VSS

4. Fit
======

Every fit deck is the bench circuit with the built netlist, at tt, with the source set to the quiescent input by ``lib/bhaws/measure/quiescent.sp``.

- The levels and the supply current come from ``op.sp``; the output resistance is the real part of Zout at 10 MHz, OUT driven by a current with the source at rest.
- R, L and C of the input are fitted to the complex reflection against the 50 Ω source from 1 to 500 MHz, the band of S11. The schematic's Zin rises inductively in that band (53.8 + j6.3 Ω at 424 MHz); fitted without the inductance, C went to zero and the model's S11 read −31.6 dB against −21.2 dB, so the model carries it.
- The gain and first pole are fitted to the magnitude of the transfer that gives the schematic's T = 2·v(OUT)/v(S) through the fitted input and the bench's load, from 10 MHz to 6 dB below T at 10 MHz. Above a few GHz feed-forward through Rfb flattens v(OUT)/v(IN), so a magnitude fit pushes the second pole out of reach; it is placed instead so that the model's phase passes −90° where the schematic's −v(OUT)/v(IN), with the pole of Rout and the load taken out, does.
- The white and flicker parts are solved from the noise that the block adds at OUT at 100 MHz, the frequency of NF, and at 10 kHz, below the hump of the bias network's noise. Between them the model's density follows white plus 1/f, not the schematic's.

Both fits are Nelder–Mead minimisations of 1000 iterations from fixed starts, so a fit on the same netlist writes the same file.

5. Check
========

The check runs ``ac.sp``, ``noise.sp`` and ``op.sp`` on the schematic and on the model, each as the cell ``ifamp`` inside the bench circuit; the model is loaded with ``pre_osdi`` in each deck's ``.control`` block. A figure fails outside its tolerance and when either side is missing. *Datasheet of ``ifamp``*, Section 7, gives the check of the committed model.

6. Tests
========

``tests/model.test`` checks each tolerance just inside and just outside with the model above and below the transistors, a figure missing on either side and values that are no number; compiles the committed model and runs it alone between ideal sources, where |v(OUT)/v(IN)| at 1 kHz equals ``gain`` within 1e-6 and Re Zin at 1 MHz equals ``input_resistance`` within 1%; fits the model again into ``runs/`` and compares it with the committed file byte for byte; runs a design without benches (one line on standard error, a non-zero exit, no model written) and a kit that is not there; runs the fit on a garbled or missing figure, a garbled or missing response table and a failed ngspice run, each of which fails and leaves the model file as it was; runs the check without its compiled model, with a stale one and with a figure missing; and runs the check itself.

7. Limits
=========

The model holds only at tt, 1.8 V and 27 °C, and only for small signals about the quiescent point. It is unilateral: a load at OUT does not reach Zin. The fit counts only the bench's 0.4 pF pad as the load; the comparator's input stage, which the bench also puts on OUT, is taken into the model's first pole, and it is therefore counted twice when the model runs in the same bench; the model's edge in the check comes out below the schematic's.

The model is fitted to the schematic and leaves out the wiring of the layout. After extraction the block's edge at tt is 1309.7 MHz and its S11 −18.47 dB (*Datasheet of ``ifamp``*, Section 4.1), against the model's 1470.0 MHz and −23.20 dB (the same datasheet, Section 7); both pairs come from ``signoff run signoff/ifamp.toml`` and ``bhaws model ifamp -check`` at commit 83e08ec. A receiver simulated with the model therefore sees a better input match and more bandwidth than the block has.
