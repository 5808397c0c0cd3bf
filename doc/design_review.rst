.. =============================================================================
.. design_review.rst    findings on the plan and where each is covered
.. =============================================================================

=================================
Design review of ``ifamp``
=================================

1. Scope
========

This document holds the findings of the design review of the architecture (R1 to R10), the cases of the second review of the plan (C1 to C4) and the findings of the review of its later sections (D1 to D5). For each it gives the failing case, its severity, the fix or the reason for none, and what in this repository covers it: a test file under ``tests/``, a row of ``signoff run signoff/ifamp.toml``, or a row of ``signoff/pending`` where the part is not built yet. A row of the specification is judged by ``signoff`` on the extracted netlist, with wire resistance, at tt, ss_hot and ff_cold. Figures below come from ``signoff run signoff/ifamp.toml`` at commit fc1fcfe, on the design that ``bhaws size fbcascode`` wrote, which ended in SIGNOFF PASS, and from ``bhaws compare ifamp`` at the same commit.

2. Findings of the design review
================================

The findings are listed below, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - S11 was budgeted from the DC input resistance. The loop gain falls at 1/(2π·(Ro ∥ Rfb)·Cout), so Zin turns inductive inside the band and S11 near 500 MHz misses −10 dB at ss_hot.
     - high
     - S11 is measured on the complex Zin = v(IN)/i(IN) up to 500 MHz, both ends of the range included. The sizer predicts Zin(jω) with the loop gain solved at each frequency and holds S11 2.5 dB inside the row on the schematic; the loop pole is 1031 MHz at tt. The worst S11 after extraction was −12.02 dB, at ss_hot near 500 MHz.
     - row ``s11`` at every corner; reference cases in ``tests/measure.test`` (75 Ω load, worst at 1 MHz and at 500 MHz); loop pole in ``bhaws compare``, on equal terms within 1.1% of the schematic at the three corners and within 1.3% after extraction at commit 15db4f2 (*Sizer and prediction check of ifamp*, Sections 6.2 and 6.3)
   * - R2
     - The noise budget had no bias, cascode-bias or gate-resistance terms and an unsquared factor k, so NF came to 6 to 8 dB against the 5 dB row.
     - high
     - MP's gate is filtered by RFILT and MCF and VCAS is bypassed by MCC, both sized for corners below 5 MHz; M1 is at L 0.25 µm in 5 µm fingers with gates contacted at both ends, and the input route runs on wide met2 and met3, because sign-off extracts wire resistance. The worst NF was 4.43 dB, at ss_hot. The sizer sums F − 1 over every term, squared, at the corner's temperature, and ``bhaws compare`` holds it, on equal terms at commit 15db4f2, within 3.9% of ngspice on the schematic at the three corners.
     - row ``nf`` at every corner; NF reference cases in ``tests/measure.test``; F − 1 in ``bhaws compare``
   * - R3
     - The edge was defined on v(OUT)/v(IN), whose pole is the open-loop one, while the budget predicted the closed-loop edge of the transfer from the source.
     - high
     - Gain, edge and peaking are measured on T = 2·v(OUT)/v(S) in ``lib/bhaws/measure/ac.sp``, which every bench includes. ``bhaws compare`` predicts the edge of T from the denominator of IN, OUT and the cascode node, and the loop pole of v(OUT)/v(IN) apart from it as the edge of the loop gain.
     - rows ``gain``, ``f3db``, ``peaking``; RC and RLC cases in ``tests/measure.test``; edge of T in ``bhaws compare``, on equal terms within 3.9% of the schematic at the three corners at commit 15db4f2; faults ``lut_gm_gds_swapped`` and ``miller_factor_one``
   * - R4
     - Cout left out the drain junctions, so the edge at ss_hot was overestimated.
     - medium
     - The schematic gives each transistor its drain and source areas and perimeters; sign-off simulates the extracted netlist, which carries the junctions and the wiring as drawn. The device tables of ``bhaws lut build`` carry the junctions of a finger inside a multi-finger device, with the diffusion length of the kit's schematic symbols, and take every capacitance from AC runs.
     - row ``f3db`` at ss_hot after extraction; ``tests/lut.test`` (one point of each device and corner against separate op, AC and noise runs)
   * - R5
     - The gain definition dropped the input divider, which rewards a mismatched input.
     - medium
     - The gain is 20·log10 of 2·v(OUT)/v(S) at 10 MHz.
     - row ``gain``; RC low-pass cases in ``tests/measure.test``, whose gain is that of their resistive divider
   * - R6
     - The output shift per millivolt of driver offset was given as Rfb/Rs; it is A·Rin/(Rin + Rs) and inverting.
     - medium
     - The op bench prints ``out_shift_v_per_v`` from two op runs 10 mV apart. The crossing study with a fixed driver is not built yet.
     - ``tests/levels.test`` (shift against a closed form); ``bhaws:crossing`` in ``signoff/pending``
   * - R7
     - ``trnoise`` interpolates linearly, so its density falls as sinc⁴(f·NT) and a coarse NT makes the comparator's noise read low.
     - medium
     - The comparator's noise source steps every NT = 5 ps, which the sizer holds below 1/(20·fp) at every corner and the noise bench's post script holds against the simulated bandwidth; its amplitude is the density over sqrt(2·NT), and ``bhaws static preamp_latch`` compares the preamplifier's ``.tran`` rms with ``.noise`` weighted by sinc⁴(f·NT) within 10% at tt. ngspice's own ``trnoise`` cannot be seeded, so the source is a seeded ``trrandom`` averaged over one step, which has the same density (``doc/preamp_latch.rst``, Section 4).
     - ``bhaws static preamp_latch`` in ``make check``; fault ``noise_amplitude_slip``; ``tests/noise_source.test`` (rms and density against hand figures); the plan's Section 4.4 and the README's required tools state that ``trnoise`` cannot be seeded
   * - R8
     - With R1 open, the fault "Rfb doubled" could not fail the S11 row, and the gain row can never catch it.
     - medium
     - The fault is to be planted with spec closure, naming only the S11 row; it is not planted yet.
     - ``bhaws:faults`` in ``signoff/pending``
   * - R9
     - The cascode output resistance left out gmb2·ro2·ro1 + ro1 + ro2.
     - low
     - ``bhaws compare`` predicts ro1 + ro2 + (gm2 + gmb2)·ro2·ro1, each device at its own VDS and VSB, against a deck of M1 and M2 alone at the bench's levels.
     - ``bhaws compare``, within 2.1% at the three corners
   * - R10
     - The NF reference pad reads 6.02 dB only at 290 K; at 27 °C it reads 6.13 dB.
     - low
     - The pad case runs at 16.85 °C, and a second case checks the 6.13 dB at 27 °C.
     - ``tests/measure.test``

3. Cases of the second review
=============================

The cases below were raised by reading the plan; each was checked by the shortest simulation that could show it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - C1
     - The offset of the comparator is found by a bisection of its input with ``alterparam`` and ``reset``. If ``reset`` draws new mismatch, each step tests another comparator and the sigma reads low.
     - high
     - Built. In ngspice 45 with ``.option seed`` set, as in every sign-off and project run, a transistor kept its drawn mismatch across ``alterparam`` and ``reset``; with no seed set it drew again. The offset bench of the comparator steps its input source with ``alter`` and no ``reset``, applies the first level again after the search and voids the run unless the same decision and the same threshold shifts of the input pair come back. A copy of the search with ``reset`` before each step and no seed fails that test.
     - ``tests/mismatch.test`` (one draw through ``alterparam`` and ``reset``); ``tests/offset.test``; row ``offset`` of ``signoff run signoff/preamp_latch.toml``
   * - C2
     - Nothing generates the comparator's reference, which must follow the DC level of OUT over corners. An ideal reference in the benches passes every row, while a fixed one in use is up to 75 mV off and blocks small signals.
     - high
     - Built on the schematic. INN of every bench of the comparator sits on REF of ``ifamp_ref``, a replica of ``ifamp`` scaled down by 4 with its input undriven, and INP on a copy of REF with the bench's difference added; the benches of ``ifamp`` put the comparator's input stage on OUT with INN on the same REF. ``bhaws crossings ifamp`` runs both blocks at the six crossings of the plan at 1.71, 1.8 and 1.89 V (*Crossings of ``ifamp``*).
     - ``tests/replica.test``; rows of ``signoff run signoff/preamp_latch.toml``; ``bhaws crossings``; ``bhaws:replica_layout`` in ``signoff/pending``
   * - C3
     - The benches set the source to each corner's own quiescent input, so no row sees a driver offset, although OUT moves by about six times that offset and the headroom of M2 and MP is small.
     - medium
     - Partly mended; listed. Every bench takes a driver offset ``{offset}`` from the quiescent input, and six rows hold the block at both ends of the 50 mV window at 1.71, 1.8 and 1.89 V at every corner: ``window_gain``, ``window_cascode`` and ``window_load`` (gain, VDS of M2 and VSD of MP), which are met, and ``window_s11``, ``window_nf`` and ``window_idd`` (S11, NF and supply current), which are not. After extraction S11 reaches −7.62 dB and NF 5.54 dB at ss_hot and 1.71 V with the driver 50 mV low, and the supply 7.03 mA at ff_cold and 1.89 V with the driver 50 mV high (``signoff run signoff/ifamp.toml`` at commit 2866512, with the comparator's input stage on OUT). The window that the block holds at every corner and supply, measured by ``bhaws window``, is −11 mV to +7 mV; the attempts to widen it are recorded in *Design iterations of ``ifamp``*, Section 6. The figures above are of that commit; those of the committed design are in ``signoff/pending``. Every bench of ``ifamp`` now also takes a fixed driver level ``{driver_level}`` or a driver that follows VQ of ``ifamp_ref`` through its low-pass ``{driver_track}``. With the tracking driver every row is met at every crossing and supply; with the driver fixed at tt's quiescent input S11 misses at the slow and cold crossing and the supply at the fast and hot one, which ``crossing_fixed_s11`` and ``crossing_fixed_idd`` hold and list.
     - rows ``window_*``; ``bhaws window``; ``tests/levels.test``, ``tests/window.test``; ``ifamp:spec:window_s11``, ``ifamp:spec:window_nf``, ``ifamp:spec:window_idd``, ``ifamp:spec:crossing_fixed_s11`` and ``ifamp:spec:crossing_fixed_idd`` in ``signoff/pending``
   * - C4
     - The comparator's noise row takes the noise of the preamplifier alone, because ``.tran`` simulates no device noise and the latch then decides without noise.
     - medium
     - Built. The noise bench measures the drain noise of a copy of the latch pair at the start of integration (gates at the preamplifier's output level, drains at VDD, its clock switch on) with ``.noise``, and a second source carries it as a current between the pair's drains, the nodes P and Q inside the cell, where a series source at the gate would need an element inside the block. Both sources are on in every counted comparison; the 1 mV row is as it was.
     - row ``noise`` of ``signoff run signoff/preamp_latch.toml`` (stretch); ``doc/preamp_latch.rst``, Section 4

4. Findings of the review of the later sections
===============================================

The findings D1 to D5 of the review of *bhaws architecture*, Sections 3.6, 4, 8 and 10, are listed below, with the part of this repository that covers each or the open item that stands for the part not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - D1
     - A driver that follows VQ of the replica at every frequency copies the replica's noise into the signal; NF at ss_hot rises by about 1 dB at N = 1 and far more at N = 20.
     - high
     - Built. The tracking driver of the benches takes VQ through 10 kΩ and 16 pF (``specs/ifamp.tcl``), and the datasheet states the low-pass as part of the driver's requirement. The crossing study runs the noise bench with it at every crossing, and once without it where its NF is highest: NF at the slow passives crossing at 1.71 V is 4.45 dB with the low-pass and 5.36 dB without it (``bin/bhaws crossings ifamp -j 4`` at commit befe541).
     - ``bhaws crossings``; *Crossings of ``ifamp``*
   * - D2
     - Every DC difference between ``ifamp`` and ``ifamp_ref`` reaches the comparator multiplied by about 7.2, so the replica's size N and its supply return set a system offset apart from the comparator's own.
     - high
     - Built on the schematic. The comparator's own offset is measured apart, between its pins, by bisection in each of 30 mismatch samples. The sizer chooses N = 4 from a hand budget of every mismatch source of both circuits (*Sizer and prediction check of ifamp*, Section 11), and states the systematic offset of a supply return that the replica does not scale. The offset bench searches the system offset at the source too, with INP from ``ifamp``, INN from REF of ``ifamp_ref`` and the driver at VQ. The replica's layout, with scaled returns and M1 in common centroid, belongs to the next release.
     - ``tests/replica.test``; ``tests/offset.test``; rows ``offset`` and ``system_offset`` of ``signoff run signoff/preamp_latch.toml``; ``bhaws:replica_layout`` in ``signoff/pending``
   * - D3
     - A complementary current-reuse pair in the differential variant needs VGSn + VSGp of about 2 V with DC coupling, against a supply of 1.71 to 1.89 V.
     - medium
     - Not built; the differential variant belongs to the next release, after a topology study.
     - ``bhaws:differential`` in ``signoff/pending``
   * - D4
     - A β-multiplier does not mend the supply current of 6.45 mA at the fast and hot crossing; its current rises more across the corners than the present reference's.
     - medium
     - Mended without a new reference. The present reference, a fixed voltage across ``res_high_po``, VGS over R and a β-multiplier in strong and weak inversion were worked out at every crossing (*Design iterations of ``ifamp``*, Section 8.3): the β-multiplier rises most, 2.56 times tt at the slow passives crossing, and the two that drop the supply term do not fit 1.71 V with ``pfet_01v8``. M1's current went from 4.3 mA at gm/ID 16 to 3.8 mA at gm/ID 18, and the supply at the fast and hot crossing at 1.89 V from 6.47 mA to 5.74 mA after extraction, which row ``crossing_idd`` holds. With the driver 50 mV high, or fixed at tt's level, the supply still misses 6 mA at ff and 1.89 V.
     - row ``crossing_idd``; ``ifamp:spec:window_idd`` and ``ifamp:spec:crossing_fixed_idd`` in ``signoff/pending``
   * - D5
     - The comparator's tail node is lowest at the fast and hot crossing, about 0.2 V, not at ss_hot.
     - low
     - Built on the schematic. The function bench prints the tail device's margin VDS − VDSAT, which row ``tail_margin`` holds at 0.1 V at the locked corners and the crossing study at every crossing. With the tail at gm/ID 16 the margin was 0.120 and 0.124 V at the fast and hot crossing at 1.71 and 1.89 V, but 0.094 V at the slow passives crossing, the lowest; at gm/ID 20 it is 0.153 and 0.160 V at the fast and hot crossing at 1.71 and 1.89 V, and 0.129 V at the slow passives crossing at 1.71 V, the lowest (``bin/bhaws crossings ifamp -j 4`` at commit befe541) (*Comparator preamp_latch*, Section 5.6).
     - row ``tail_margin`` (``preamp_latch:spec:tail_margin`` until the layout); ``bhaws crossings``
