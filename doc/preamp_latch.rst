.. =============================================================================
.. preamp_latch.rst    the comparator behind ifamp: sizing, benches, results
.. =============================================================================

==========================================
Comparator ``preamp_latch``
==========================================

1. Description
==============

``preamp_latch`` decides the sign of the difference between INP, driven by OUT of ``ifamp``, and INN, the reference, once per cycle of a 500 MHz clock. A resistively loaded NMOS pair amplifies the difference by about six; a StrongARM latch decides while the clock is high; two inverters buffer its outputs into an SR latch of NOR gates, which holds each decision for a whole period. Every device is a ``nfet_01v8``, ``pfet_01v8`` or ``res_high_po`` drawn by the project; no kit standard cell is used. The tail of the pair is a mirror of a resistor reference into a diode, inside the cell.

The preamplifier, the pair with its loads, tail and mirror, is a subcell ``preamp`` of the schematic, so that the benches of ``ifamp`` can put it alone on OUT. The reference at INN is REF of ``ifamp_ref``, a replica of ``ifamp`` scaled down by 4 that the amplifier's sizer writes (*Sizer and prediction check of ifamp*, Section 11).

The cell has no layout yet; it is laid out in the next release. Until then ``signoff run signoff/preamp_latch.toml`` holds every row on the netlist of its schematic, and the rows stay open.

2. Pins
=======

The pins are listed below, in the order of the subcircuit.

====== ========= ===========================================================
Pin    Direction Description
====== ========= ===========================================================
INP    input     signal, from OUT of ``ifamp``
INN    input     reference
CLK    input     500 MHz, rail to rail; high is the decision, low the reset
OUTP   output    high when INP was above INN at the last rising clock edge
OUTN   output    the complement of OUTP
VDD    supply    1.8 V
VSS    ground    substrate and ground
====== ========= ===========================================================

3. Sizing
=========

3.1 Command
-----------

The comparator is sized by the command below, from ``specs/preamp_latch.tcl``, the device and resistor tables and the amplifier ahead of it. The sizer writes nothing when a target is missed and names each missed target; ``make`` runs it into ``build/size/preamp_latch/``, and ``[[rebuilt]]`` compares that with the committed ``design/preamp_latch/``.

::

    bhaws size preamp_latch -from ifamp -noise-source .noise

``-from`` names the amplifier. The sizer runs that cell's own noise bench, ``design/ifamp/bench_noise.sp`` with its bench circuit and measurement code, on the netlist of its schematic at tt, and adds two figures to it: the output noise density at the noise frequency of the spec (100 MHz) and the output level with the source at the quiescent input. ``-noise-source`` names where the density comes from; ``.noise`` is the one source. ``-spec``, ``-o``, ``-lut``, ``-runs`` and ``-kit`` name the spec file, the output folder, the tables, the run folder and the kit.

A missing noise bench, a run of it that fails, a garbled spec file, a missed target and a noise step above 1/(20·fp) each end the command with a one-line error and a non-zero exit; ``tests/preamp_latch.test`` holds each of them.

3.2 Equations
-------------

The equations below are kept as code in ``lib/bhaws/preamp_latch.tcl``. Densities are one-sided, 4kT is taken at the corner's temperature, and each device is looked up at its own VGS, VDS and VSB.

- Budget. The preamplifier's input-referred density may add the fraction 0.5 of the amplifier's output noise power at the noise frequency: en ≤ √0.5 · S_out^½.
- Pair. Each half carries the drain noise 4kT·γ·gm + K_f·W/f and the noise current 4kT/RL of its load, and the difference carries both halves, so en² = 2·(4kT·γ·gm + K_f·W/f + 4kT/RL)/gm². With RL = A/(gm·(1 − A·gds/gm)) for the gain A and W from the pair's ID/W at its gm/ID, gm follows in closed form. The tail node, where the pair's VGS leaves the common level, and the output level, VDD − ID·RL, are iterated with it.
- Load and bandwidth. fp = 1/(2π·(RL ∥ ro)·CL), with CL the pair's drain capacitance, its Cgd over the gain, the latch pair's Cgg at the start of integration, half of the load resistor's capacitance and the spec's wiring estimate.
- Tail and reference. The tail is drawn at its gm/ID and length for both halves' current at the tail node; the diode is the tail divided by the mirror ratio, and the reference resistor sets the diode's current at the tail's gate level. At the other corners the reference, the tail node and the halves' drain levels are solved again.
- Latch. The latch integrates in two phases: each half's current discharges P until the cross-coupled NMOS turns on, one NMOS threshold below VDD, then P and LON together until the cross-coupled PMOS turns on, one PMOS threshold below VDD. The pair sits with its gate at the preamplifier's output level and its source on the clock switch, which carries both halves. The drain noise S_d = 4kT·γ·gm + K_f·W/f of one half at 1 GHz, integrated over that time T in both halves, gives σ_latch² = S_d/(gm²·T) at the latch input, which the gain divides down to the comparator's input.
- Noise row. σ² = en²·B + σ_latch²/A², with B = 1/(2T + 2/(π·fp)), the noise bandwidth of the preamplifier's pole followed by the latch's integration.
- Input capacitance. With INN held, INP sees half of Cgs, Cgb, and Cgd multiplied by one plus half the gain.
- Noise step. NT must be at most 1/(20·fp) at every corner, with fp taken without the wiring estimate, as the schematic has none.

The StrongARM latch and the SR latch are drawn at the sizes of the spec's choices, and the clock switch at twice the latch pair.

3.3 Sizing report
-----------------

The amplifier and the budget were read as below by ``bin/bhaws size preamp_latch -from ifamp -noise-source .noise`` at commit bc4d0ce, with the replica and the comparator's input stage as the amplifier's load; the sizes are those of the committed parameter file.

=============================================  ==============================
Figure                                         Value
=============================================  ==============================
Output level of ``ifamp`` at tt                0.9997 V
Output noise of ``ifamp`` at 100 MHz, tt       8.128 nV/√Hz
Preamplifier input noise budget                5.747 nV/√Hz
=============================================  ==============================

The sizes the sizer wrote are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 34 30

   * - Devices
     - Model
     - Size
     - Role
   * - M1A, M1B
     - nfet_01v8
     - 13 × 2.0 µm, L 0.15 µm
     - input pair, gm/ID 16
   * - MT
     - nfet_01v8
     - 79 × 2.0 µm, L 0.50 µm
     - tail, gm/ID 16
   * - MB
     - nfet_01v8
     - 10 × 2.0 µm, L 0.50 µm
     - diode of the tail's mirror
   * - RLA, RLB
     - res_high_po
     - 2 × 5.20 µm in series, w 1.41 µm
     - loads, 2951.0 Ω at tt
   * - RB
     - res_high_po
     - 2 × 23.80 µm in series, w 0.69 µm
     - reference, 23469.8 Ω at tt
   * - MS
     - nfet_01v8
     - 4 × 2.0 µm, L 0.15 µm
     - clock switch of the latch
   * - M2A, M2B
     - nfet_01v8
     - 2 × 2.0 µm, L 0.15 µm
     - latch pair
   * - M3A, M3B
     - nfet_01v8
     - 1 × 2.0 µm, L 0.15 µm
     - cross-coupled inverters, NMOS
   * - M4A, M4B
     - pfet_01v8
     - 1 × 2.0 µm, L 0.15 µm
     - cross-coupled inverters, PMOS
   * - M5A, M5B, M6A, M6B
     - pfet_01v8
     - 1 × 1.0 µm, L 0.15 µm
     - precharge of LON, LOP and of P, Q
   * - MIA_N, MIB_N
     - nfet_01v8
     - 1 × 1.0 µm, L 0.15 µm
     - buffers, NMOS
   * - MIA_P, MIB_P
     - pfet_01v8
     - 1 × 2.0 µm, L 0.15 µm
     - buffers, PMOS
   * - MSA_N1 to MSB_N2
     - nfet_01v8
     - 1 × 1.0 µm, L 0.15 µm
     - NOR gates of the SR latch, NMOS
   * - MSA_P1 to MSB_P2
     - pfet_01v8
     - 1 × 2.0 µm, L 0.15 µm
     - NOR gates of the SR latch, PMOS

The predicted figures at each corner are given in the table below, from the same run; the row's target is 0.7 mV, the limit of 1 mV less the spec's margin.

=================================  =======  =======  =======
Figure                             tt       ss_hot   ff_cold
=================================  =======  =======  =======
Gain, V/V                          6.02     5.97     7.02
Bandwidth, MHz                     2408     1876     3160
Input density at 100 MHz, nV/√Hz   5.708    6.641    4.696
Input-referred noise, mV rms       0.413    0.411    0.423
Preamplifier part, mV rms          0.331    0.340    0.314
Latch part, mV rms                 0.247    0.231    0.284
Integration time, ps               16.8     21.1     10.9
Input capacitance, fF              40.1     38.8     44.4
Output level, V                    1.298    1.285    1.315
Tail node, V                       0.245    0.234    0.271
Tail margin to saturation, V       0.150    0.125    0.193
Largest noise step, ps             13.9     18.1     10.4
Static current, µA                 387.5    342.3    445.4
=================================  =======  =======  =======

The hand equations of ``ifamp`` take this input capacitance, rounded to 40 fF, for the comparator on OUT; its benches load OUT with the preamplifier itself.

4. Benches
==========

4.1 Circuit
-----------

Every bench includes ``design/preamp_latch/bench_circuit.sp``. It holds the cell between its supplies; the replica ``ifamp_ref`` on a supply of its own, whose REF drives INN; an E source that copies REF and adds the difference source ``vdifference`` to it for INP, so that the difference lies between the pins and no ideal source sets the common level; the two noise sources of Section 4.3; and a copy of the latch pair with its clock switch, which no other element touches. Each bench gives its own clock and difference. The measurement code is in ``lib/bhaws/measure/comparator_*.sp``: with the clock low, an op run sets the levels and biases the copy, an ac run gives the preamplifier's gain at 10 MHz and its -3 dB bandwidth on v(OP) − v(ON), and two noise runs give the input density at the noise frequency and the density of Section 4.3.

The benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Bench
     - What it does
     - Prints
   * - ``function``
     - the difference 2 mV high, 2 mV low, 1 mV high and 1 mV low for four cycles each at 500 MHz, noise sources off
     - ``wrong_decisions``, ``decision_ps``, each ``decision_K``, the gain, bandwidth and levels
   * - ``static``
     - the clock held low and the preamplifier's source on, 400 ns of ``.tran`` read at every step, and ``.noise`` over the same band
     - ``tran_rms_uv``, ``preamp_noise_rms_uv``
   * - ``tran_noise``
     - 64 comparisons at each of seven offsets, both noise sources on
     - the counts of ones; ``vn_in_mv`` from the post script
   * - ``offset``
     - a bisection of the difference in one mismatch draw, then one of the system's source level in the same draw, noise sources off (Sections 4.5 and 4.6)
     - ``vos_mv``, ``resolution_mv``, ``system_vos_mv``, ``system_resolution_mv``

The decision time is taken from the rising clock edge at half the supply to OUTP crossing half the supply, at the three changes of the function bench's input, and the largest is printed.

4.2 Rows
--------

``signoff/preamp_latch.toml`` includes the locked limits and adds three rows of its own: on the function bench, no wrong decision of the 16, and a decision time of at most 1000 ps, the clock's high phase; on the offset bench, the stretch row ``system_offset``, a sigma of at most 1.2 mV at the source of ``ifamp`` over 30 fixed-seed samples at tt. The comparator's 5 mV row is about 0.81 mV at the source, through the amplifier's DC shift of about 6.1, and the row lets the amplifier and the replica add as much again in quadrature. The locked noise row reads ``tran_noise.vn_in_mv``; it is a stretch row and gates nothing. The locked offset row reads ``offset.vos_mv`` and takes its sigma over 30 fixed-seed mismatch samples at tt; it is a stretch row too.

4.3 Noise sources
-----------------

``.tran`` has no device noise, so two sources carry it. ngspice's ``trnoise`` was the plan's source, but its white noise draws from a generator that ngspice 45 seeds from the process id: two runs of one deck under ``.option seed=7`` gave an rms of 0.8134 and 0.8177 of its amplitude. A source of ``lib/bhaws/noise_source.tcl`` is therefore a ``trrandom`` Gaussian sequence of step NT, which repeats under the seed, averaged over one step: the samples are integrated, the integral is delayed by one step in a transmission line, and the difference of the two over NT is the linear interpolation of the samples that ``trnoise`` makes, one step late. Its one-sided density is 2·NA²·NT·sinc⁴(f·NT), and its amplitude for a density en is NA = en/√(2·NT). Run once by hand with the same amplitude and step, ngspice's own ``trnoise`` read an rms of 0.8220·NA into a resistor against the 0.8165·NA of the hand figure, and the seeded source 0.8161·NA in its test; ``tests/noise_source.test`` holds the seeded source, which alone repeats. The integrator's leak and the line's termination are noiseless, so that ``.noise`` sees none of the source. The samples start half a step late, because a clock edge on a sample's breakpoint stopped the function bench with "timestep too small".

The preamplifier's source is a voltage in series with INP. Its density is the white density that gives the preamplifier's output the noise that ``.noise`` integrates from 1/(400 ns) to 1/NT, each frequency weighted by the source's sinc⁴(f·NT): en² = ∫S_out·w df / ∫|H|²·w df. In a scratch run of the function bench at tt on these sizes, with the spectrum printed, the input-referred density fell from 20.6 nV/√Hz at 2.5 MHz to 4.2 nV/√Hz near 2 GHz, because the pair's flicker noise still counts at 100 MHz; a density read at one frequency would give the ``.tran`` another output noise than the devices give.

The latch's source carries the drain noise of the latch pair at the start of integration. The copy of the pair, with its gates at the preamplifier's output level from the op run, its drains at VDD through current probes and its switch on, gives the density of the difference of its two drain currents in a ``.noise`` run at 1 GHz; the switch's noise moves both drains alike and leaves the difference. The source is a current between P and Q inside the cell, which moves their difference twice, so it carries half that density. A source in series with the latch's gates, where the plan put it, would need an element inside the block.

NT is 5 ps. The post script fails the noise row when NT is above 1/(20·fp) at the simulated bandwidth; in a sign-off run with NT = 10 ps it failed at ff_cold, where the bound is 8.98 ps.

4.4 Count and fit
-----------------

The offsets are −2, −1, −0.5, 0, 0.5, 1 and 2 times the predicted noise at tt, 0.4127 mV, each held for 64 clock cycles. The SR latch holds the decision of a cycle at its end, where the bench reads OUTP on a grid of one period and counts the ones of each offset. The post script ``bin/bhaws noise fit`` (``lib/bhaws/noise.tcl``) fits the fraction of ones to Φ((x − µ)/σ) by maximum likelihood, prints σ as ``vn_in_mv`` and µ as ``noise_mean_mv``, and prints nothing and exits non-zero when fewer than two offsets have both ones and zeros, when the fit does not settle or when the fraction does not rise with the offset.

4.5 Offset search
-----------------

The offset bench (``lib/bhaws/measure/comparator_offset.sp`` and ``comparator_offset_repeat.sp``) finds the difference at which the decision changes, in one mismatch draw. The bench names the source to search, the node of the decision, the printed figures, their sign and the device values to hold, so that the same code serves both searches of Section 4.6. Each level is one transient of two clock cycles after an ``alter`` of ``vdifference``, with no ``reset`` or ``alterparam`` between levels, and the decision is OUTP at the last point, a quarter period before the end, where the SR latch holds the second cycle's decision. The levels ±40 mV come first and must decide high and low; a sample whose decision is the same at both, because its offset lies outside the span or its decision never changes, voids the run with a line that names the end, so that no zero is printed. Twelve halvings follow, so the resolution is 80 mV / 2¹², 0.0195 mV, for a fixed count of 14 transients a sample.

After the search the first level, +40 mV, is applied again. Its decision and the difference of the input pair's threshold shifts (``delvto`` of ``xm1a`` less that of ``xm1b``, which each mismatch draw sets) must come back, the latter within 0.1 µV, or the run is voided; only then are ``vos_mv``, the middle of the last interval, and ``resolution_mv`` printed. The device names are those of the schematic, as the cell has no layout yet.

4.6 System offset
-----------------

After the comparator's own search, the same bench, in the same mismatch draw, searches the system's offset. A second copy of the cell takes INP from OUT of ``ifamp`` and INN from the same REF; ``ifamp`` is driven through its 50 Ω source resistance from a driver that follows VQ of the replica, and loaded by the 0.4 pF pad; both sit on a supply of their own. ``vsystem`` lowers the driver below VQ, because ``ifamp`` inverts: a higher ``vsystem`` raises OUT and decides high. The search spans ±10 mV at the source in 12 halvings, a resolution of 0.0049 mV, and prints ``system_vos_mv``, the source's level above VQ at which the decision changes, with the sign of the driver. Its repeat test holds the difference of the threshold shifts of M1 in ``ifamp`` and in the replica. Mismatch of every device of ``ifamp``, the replica and the comparator is in the draw.

5. Results
==========

5.1 Function
------------

The function bench ran at the three corners in ``signoff run signoff/preamp_latch.toml`` at commit 2866512, with INN on REF of the replica at each corner's own level. Every one of the 16 decisions followed the input at each corner, the 1 mV steps included. The figures are given in the table below.

==================================  =======  =======  =======
Figure                              tt       ss_hot   ff_cold
==================================  =======  =======  =======
Wrong decisions                     0        0        0
Decision time, ps                   237.75   282.41   200.24
Preamplifier gain, V/V              5.714    5.482    6.133
Preamplifier bandwidth, MHz         4273.7   3359.1   5625.9
Input density at 100 MHz, nV/√Hz    5.892    6.752    5.245
Preamplifier output level, V        1.3017   1.2901   1.3187
Tail node, V                        0.2356   0.2205   0.2575
Static current, µA                  424.6    378.8    480.4
==================================  =======  =======  =======

The replica's REF follows the amplifier's output level, which is lowest at ss_hot, so the tail node is now lowest there, where a common level held at tt's had put it lowest at ff_cold.

5.2 Static check
----------------

``bin/bhaws static preamp_latch`` at the same commit ran the static bench at tt. The ``.tran`` rms over 80001 points was 1930.516 µV against 1955.578 µV from ``.noise``, a ratio of 0.9872, inside the 10% that the check allows. The fault ``noise_amplitude_slip``, the source's amplitude √2 high, failed the check in the same sign-off run, as its entry requires.

5.3 Noise row
-------------

The noise row, fitted from 448 comparisons with both sources on, read 0.3813 mV rms at tt, 0.3863 mV at ss_hot and 0.3475 mV at ff_cold in the same sign-off run, against the 1 mV row. The fitted means were 0.0050 mV at tt, −0.0128 mV at ss_hot and 0.0234 mV at ff_cold.

5.4 Predictions against the schematic
-------------------------------------

The sizer's predictions, made without the wiring estimate because the schematic has none, are compared with the figures of Sections 5.1 and 5.3 below; ``tests/preamp_latch.test`` holds the gain, the bandwidth, the density and the input capacitance at tt within 25%. The predictions take the amplifier's level at tt at every corner.

================================  =========  =========  =========
Figure, predicted / simulated     tt         ss_hot     ff_cold
================================  =========  =========  =========
Gain                              +5.3%      +8.9%      +14.4%
Bandwidth                         −15.6%     −17.6%     −14.2%
Input density at 100 MHz          −3.1%      −1.7%      −10.5%
Noise row                         +21.9%     +20.2%     +36.2%
================================  =========  =========  =========

The input capacitance at INP, with INN held, was 41.19 fF at tt in the ac deck of ``tests/preamp_latch.test``, against 40.1 fF predicted. The noise row's prediction is high at every corner, most at ff_cold, where the latch's part of the hand model is largest. The bandwidth is predicted low, so the sizer's check of the noise step is the looser one: it allows 10.4 ps at ff_cold, where the bench's check on the simulated bandwidth allows 8.89 ps. The bench's check is the one that holds the row.

5.5 Offset rows
---------------

The offset bench ran in 30 fixed-seed samples at tt in the same sign-off run, each sample one mismatch draw of every device of the comparator, its second copy, ``ifamp`` and the replica. The figures are given below.

=====================================  ==========  ==========  ==========  ===========
Figure                                 Least       Greatest    Sigma       Row
=====================================  ==========  ==========  ==========  ===========
Comparator's own offset, mV            −9.79       +12.53      5.50        ≤ 5, missed
System offset at the source, mV        −2.10       +2.34       1.07        ≤ 1.2, met
=====================================  ==========  ==========  ==========  ===========

The comparator's own sigma is that of part 1 (5.49 mV with the common level held), as the draw of its own devices is the same. By hand, the input pair's own mismatch gives 2.9 to 3.6 mV at its 26 µm by 0.15 µm, and the rest comes from the loads and the latch behind a gain of about 6; *bhaws architecture*, Section 4.5, budgets every device, and the pair at L 0.30 µm of finding E1 is not built yet. signoff lists a missed stretch row as a note and refuses a pending row under it, so the figure is listed in ``signoff/pending`` as ``bhaws:offset_sigma``.

The system's sigma at the source, 1.07 mV, lies between the comparator's own offset referred to the source, 5.50 mV over the amplifier's DC shift of 6.13 at tt, 0.90 mV, and the sum in quadrature of that and the amplifier's and replica's 0.75 mV of the sizer's budget, 1.17 mV. With the nominal draw the two offsets read 0.0098 mV and 0.0024 mV (``signoff sim signoff/preamp_latch.toml offset --schematic --corner tt --samples 0`` on the working tree of 2866512), so neither carries a systematic offset of the replica.

5.6 After the crossing study
----------------------------

The crossing study (*Crossings of ``ifamp``*) runs the function bench at the six crossings of *bhaws architecture*, Section 3.6, at 1.71, 1.8 and 1.89 V. In its first run, by ``bin/bhaws crossings ifamp -j 4`` on the working tree before commit befe541, with the tail at gm/ID 16, 81 fingers of 2 µm at L 0.5 µm, its margin to saturation, VDS less the model's VDSAT, was 0.120 and 0.124 V at the fast and hot crossing at 1.71 and 1.89 V, above the 0.1 V of finding D5, but 0.094 to 0.096 V at the slow passives crossing (ss, 85 °C, resistors and capacitors low) at every supply. The tail is now sized at gm/ID 20, 260 fingers, and its diode with it. At the same time ``ifamp`` moved to M1 at 3.8 mA (*Design iterations of ``ifamp``*, Section 8), which moved its output level and so the load resistors, now 5.05 µm segments. Row ``tail_margin`` holds the margin at 0.1 V at the locked corners, and the study at every crossing.

``signoff run signoff/preamp_latch.toml`` at commit befe541 gave the figures below, with every row met on the schematic but the stretch row of the comparator's own offset.

=====================================  ==========  ==========  ==========
Figure                                 tt          ss_hot      ff_cold
=====================================  ==========  ==========  ==========
Wrong decisions                        0           0           0
Decision time, ps                      237.74      282.44      200.27
Tail margin to saturation, V           0.168       0.137       0.208
Input-referred noise, mV rms           0.397       0.401       0.282
=====================================  ==========  ==========  ==========

In the 30 samples of the offset bench at tt the comparator's own offset ran from −9.79 to +12.57 mV, a sigma of 5.51 mV against the 5 mV row, and the system offset at the source from −2.33 to +1.77 mV, a sigma of 0.961 mV against the 1.2 mV row. The system offset fell from 1.07 mV because the replica's ratio and M1 changed with ``ifamp`` (*Sizer and prediction check of ifamp*, Section 11). The earlier sections give the figures of the commits they name.

6. Checks
=========

The checks of this block are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - What it holds
   * - ``tests/preamp_latch.test``
     - the spec reader, each error of the sizer, the density equations against closed forms, and the predictions of Section 5.4 at tt
   * - ``tests/noise.test``
     - the Gaussian fit on synthetic counts of known sigma in three orders, all ones, all zeros and one mixed offset; the static check's tolerance on either side; the step check; the post script on good, missing and garbled logs
   * - ``tests/noise_source.test``
     - the source's rms against NA·√(2/3); its density through RC low-passes at 0.01/NT and 0.3/NT against the sinc⁴ integral, and a held source that misses it; the repeat under one seed; two sources uncorrelated; ``.noise`` through the source
   * - ``tests/comparator_measure.test``
     - the measurement fragments on stand-in circuits with closed-form answers: planted decisions counted and timed, with the largest delay at the first and at the last change; the preamplifier's gain, bandwidth, spot density and band density against hand integrals; the static check in ngspice on a linear stand-in; the latch copy's density from two resistors; a run that is short of decisions or offsets, or lacks a vector, fails
   * - ``tests/offset.test``
     - the search on an ideal comparator: an offset of ±3.2 mV and of ±39.9 mV found within the resolution, ±40.1 mV and a decision that never changes voiding the run, and the repeat test voiding it when the first level decides otherwise or the device values move by 0.2 µV, but not by 0.05 µV; the system's search on an inverting stand-in, an offset of ±0.8 mV found with its own sign and names and one of −10.1 mV voiding the run; on the committed bench in one mismatch draw, the comparator's search against a slow ramp within the resolution plus 0.2 mV, the system's search against a slow ramp of the source within its resolution plus 0.033 mV, and a copy with ``reset`` before each step and no seed failing the repeat test
   * - ``tests/replica.test``
     - the replica's scaling, its budget and its choice of ratio (*Sizer and prediction check of ifamp*, Section 11.5)
   * - ``bhaws static preamp_latch``
     - ``.tran`` against ``.noise`` at tt within 10%, in ``make check``
   * - fault ``noise_amplitude_slip``
     - the source sqrt(2) high fails the static check

7. Open items
=============

The items below are listed in ``signoff/pending``. The rows ``function_decisions``, ``decision_time`` and ``tail_margin`` stay open until the cell has a layout. The offset row misses its 5 mV at a sigma of 5.51 mV (``bhaws:offset_sigma``). The replica and the comparator's input stage are held on their schematics in every bench, and the replica's layout belongs to the next release (``bhaws:replica_layout``). The plan's Section 4.4 states that ngspice 45 cannot seed ``trnoise`` and that the seeded ``trrandom`` source of Section 4 stands in, as the README says under its required tools.
