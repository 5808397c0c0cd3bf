.. =============================================================================
.. design_review.rst    findings on the plan and where each is covered
.. =============================================================================

=================================
Design review of ``ifamp``
=================================

1. Scope
========

This table holds the findings of the design review of the architecture (R1 to R10) and the cases of the second review of the plan (C1 to C4). For each it gives the failing case, its severity, the fix or the reason for none, and what in this repository covers it: a test file under ``tests/``, a row of ``signoff run signoff/ifamp.toml``, or a row of ``signoff/pending`` where the part is not built yet. A row of the specification is judged by ``signoff`` on the extracted netlist at tt, ss_hot and ff_cold.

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
     - S11 is measured on the complex Zin = v(IN)/i(IN) up to 500 MHz, both ends of the range included. The first cut keeps the loop pole well above 500 MHz.
     - row ``s11`` at every corner; reference cases in ``tests/measure.test`` (75 Ω load, worst at 1 MHz and at 500 MHz)
   * - R2
     - The noise budget had no bias, cascode-bias or gate-resistance terms and an unsquared factor k, so NF came to 6 to 8 dB against the 5 dB row.
     - high
     - MP's gate is filtered by RFILT and MCF and VCAS is bypassed by MCC, both below 5 MHz; M1 is at L 0.25 µm in 5 µm fingers with gates contacted at both ends. The prediction of F − 1 belongs to ``bhaws compare``, which is not built yet.
     - row ``nf`` at every corner; NF reference cases in ``tests/measure.test``; ``bhaws:compare`` in ``signoff/pending``
   * - R3
     - The edge was defined on v(OUT)/v(IN), whose pole is the open-loop one, while the budget predicted the closed-loop edge of the transfer from the source.
     - high
     - Gain, edge and peaking are measured on T = 2·v(OUT)/v(S) in ``lib/bhaws/measure/ac.sp``, which every bench includes.
     - rows ``gain``, ``f3db``, ``peaking``; RC and RLC cases in ``tests/measure.test``; ``bhaws:compare`` in ``signoff/pending``
   * - R4
     - Cout left out the drain junctions, so the edge at ss_hot was overestimated.
     - medium
     - The schematic gives each transistor its drain and source areas and perimeters; sign-off simulates the extracted netlist, which carries the junctions and the wiring as drawn. The device tables that carry junctions are not built yet.
     - row ``f3db`` at ss_hot after extraction; ``bhaws:lut`` in ``signoff/pending``
   * - R5
     - The gain definition dropped the input divider, which rewards a mismatched input.
     - medium
     - The gain is 20·log10 of 2·v(OUT)/v(S) at 10 MHz.
     - row ``gain``; RC low-pass and divider cases in ``tests/measure.test``
   * - R6
     - The output shift per millivolt of driver offset was given as Rfb/Rs; it is A·Rin/(Rin + Rs) and inverting.
     - medium
     - The op bench prints ``out_shift_v_per_v`` from two op runs 10 mV apart. The crossing study with a fixed driver is not built yet.
     - ``tests/levels.test`` (shift against a closed form); ``bhaws:crossing`` in ``signoff/pending``
   * - R7
     - ``trnoise`` interpolates linearly, so its density falls as sinc⁴(f·NT) and a coarse NT makes the comparator's noise read low.
     - medium
     - Belongs to the comparator, which is not built yet.
     - ``preamp_latch:*`` in ``signoff/pending``
   * - R8
     - With R1 open, the fault "Rfb doubled" could not fail the S11 row, and the gain row can never catch it.
     - medium
     - The fault is planted with the sizer; it names only the S11 row.
     - ``ifamp:faults:*`` in ``signoff/pending``
   * - R9
     - The cascode output resistance left out gmb2·ro2·ro1 + ro1 + ro2.
     - low
     - Belongs to ``bhaws compare``, which is not built yet.
     - ``bhaws:compare`` in ``signoff/pending``
   * - R10
     - The NF reference pad reads 6.02 dB only at 290 K; at 27 °C it reads 6.13 dB.
     - low
     - The pad case runs at 16.85 °C, and a second case checks the 6.13 dB at 27 °C.
     - ``tests/measure.test``
