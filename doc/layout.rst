.. =============================================================================
.. layout.rst    layout of ifamp and its guard ring check
.. =============================================================================

=================================
Layout of ``ifamp``
=================================

1. Purpose
==========

``layout/ifamp.tcl`` draws the layout of ``ifamp`` in Magic from the parameter file ``design/ifamp/ifamp_params.tcl``, and writes its GDS and LEF abstract. ``signoff`` judges the layout by DRC, LVS, extraction and the LEF check; ``layout/guard_ring.py`` checks the substrate ring around the n-channel devices, which no sign-off check names.

2. Commands
===========

The commands below are run from the project's root. ``PYTHON_EXE`` names a Python with the ``klayout`` module; the Makefile takes ``python3`` when it is not set.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Command
     - Reads
     - Writes
   * - ``make build/layout/ifamp.gds``
     - parameter file, ``layout/ifamp.tcl``
     - ``build/layout/ifamp.gds``, ``build/lef/ifamp.lef``, the log ``build/layout/ifamp.log``
   * - ``make guard-ring``, or ``$PYTHON_EXE layout/guard_ring.py FILE.gds``
     - a GDS file
     - a printed report; exit status
   * - ``make views``
     - the built views
     - ``lef/ifamp.lef`` and the other committed views; the picture ``doc/ifamp_layout.png``, drawn by ``layout/render.py``

``make check`` runs ``make guard-ring`` between ``bhaws compare ifamp`` and sign-off.

3. Floorplan
============

The picture below is the built layout, drawn by ``layout/render.py`` with the kit's KLayout layer colours. The VSS rail runs along the bottom edge and the VDD rail along the top; IN enters on the left edge and OUT leaves on the right.

.. image:: ifamp_layout.png
   :width: 100%

The core holds two rings. The substrate ring encloses, from the bottom, the VCAS bypass capacitor MCC, the input device M1 and the cascode M2; its bottom strip lies under the VSS rail. Above it the met2 trunk of OUT runs across the cell, and the n-well ring above the trunk encloses the bias device MPB, the load MP and the filter capacitor MCF. Each resistor array has a ring of its own: RX, RFB, RREF and RFILT on the left of the core, RD and the two halves of RCAS on the right.

*Datasheet of ``ifamp``*, Section 6, gives the outline of the cell, its area and the capacitance of its wiring, from the sign-off run that it names.

4. Guard ring check
===================

4.1 What it checks
------------------

``layout/guard_ring.py`` reads the GDS with KLayout, flattened, and finds the n-channel gates by their layers: poly over diffusion under n+ implant and outside the n-well. It groups the fingers by the diffusion they cross and prints each device with its finger count, finger width and length; in ``ifamp`` these are MCC, M1 and M2, so every input finger is among them. It then passes the layout only when all of the conditions below hold.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Meaning
   * - closed ring
     - a piece of substrate tap (tap under p+ implant, outside the n-well) is a polygon with a hole
   * - enclosure
     - one hole of one such ring holds every n-channel finger whole; of several rings, the one that holds most fingers is judged
   * - contacts
     - licon lies on the ring, and mcon on the ring's li under its met1
   * - li and met1
     - the li and the met1 over the ring are each closed around every finger
   * - VSS
     - the ring's net, traced through licon, li, mcon, met1, via1, met2, via2 and met3 to the labels of those metals, carries the label VSS and no other

The last line of the report is ``guard_ring: PASS``, ``guard_ring: FAIL:`` with the first condition that failed, or ``guard_ring: ERROR:`` when the file is missing, can't be read or has more than one top cell. The exit status is 0, 1 or 2 in these three cases.

4.2 Limits of the check
-----------------------

The check does not measure the ring's width, the spacing of its contacts or its distance to the devices; Magic's rules judge those in ``drc``. It judges every n-channel device in the cell, not M1 and M2 alone, so an n-channel device placed outside the ring in a later design fails it. It traces the ring's net up to met3 only.

4.3 Tests
---------

``tests/guard_ring.test`` runs the check on the cases that ``tests/cases/guard_ring_cases.py`` draws into ``runs/tests/guard_ring``: a ring 10 µm by 9 µm around two devices of two and three fingers, each case with one change. The expected result of each case is listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - Case
     - Change
     - Result
   * - ``closed``
     - none
     - PASS
   * - ``tied_by_via``
     - the ring reaches its VSS label through via1 and met2
     - PASS
   * - ``finger_on_edge``
     - a finger whose edge lies on the ring's inner edge
     - PASS
   * - ``ring_left``, ``ring_right``
     - an empty second ring on either side
     - PASS
   * - ``gap``, ``gap_5nm``
     - a gap of 1 µm in tap, li and met1, or of 5 nm in the tap alone
     - FAIL
   * - ``finger_out``, ``finger_past_edge``
     - a finger outside the ring, or 5 nm into its strip
     - FAIL
   * - ``split_left``, ``split_right``
     - the devices in two rings, the larger on either side
     - FAIL
   * - ``no_ring``, ``n_tap_ring``, ``no_gate``
     - no tap, a ring of n-tap, no n-channel gate
     - FAIL
   * - ``li_gap``, ``met1_gap``, ``no_licon``, ``no_mcon``
     - a gap in the ring's li or met1, no licon, no mcon
     - FAIL
   * - ``untied``, ``unlabelled``, ``shorted``
     - the ring on VDD, on a net with no label, on a net labelled VSS and VDD
     - FAIL
   * - ``garbled``, ``two_tops``, a missing file, no file named
     - not a GDS stream, two top cells
     - ERROR

The last test runs the check on the built layout and compares the devices it finds with the parameter file: M1 with 187 fingers of 5 µm at L 0.25 µm, M2 with 70 fingers at L 0.15 µm and MCC with 10 fingers at L 5 µm.

5. Faults
=========

Three faults of the layout are planted by ``signoff`` in a copy of the project, each a patch under ``tests/faults/`` that ``make build/layout/ifamp.gds`` builds. Each was caught in the sign-off run at commit 78ae5a7, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Fault
     - Patch
     - Caught by
   * - ``rfb_open``
     - RFB's OUT heads are left without their plate and vias
     - ``lvs``: six res_high_po in the layout, seven in the schematic
   * - ``guard_ring_deleted``
     - the substrate ring is not drawn
     - ``make guard-ring``: no closed ring of substrate tap encloses the n-channel fingers
   * - ``guard_ring_deleted_drc``
     - the same patch
     - ``drc``: 229 places of Magic's rule LU.2, n-diffusion more than 15 µm from a p-tap

With the substrate ring deleted LVS still matches, since the rings of the resistor arrays tie the substrate to VSS.
