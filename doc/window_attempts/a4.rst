.. =============================================================================
.. a4.rst    record of window mend attempt A4
.. =============================================================================

=================================================================================
Window mend attempt A4: A1 to A3 together, from a pattern search on the schematic
=================================================================================

1. Change
=========

The change below was made to the spec file in a copy of commit dc4a3a3, which was then sized with ``-gmid 18.8``, laid out and extracted as ``make`` does. It is recorded in *Design iterations of ``ifamp``*, Section 6.4.

.. code-block:: diff

   diff --git a/specs/ifamp.tcl b/specs/ifamp.tcl
   index 65f21bb..f59bbf2 100644
   --- a/specs/ifamp.tcl
   +++ b/specs/ifamp.tcl
   @@ -37,7 +37,7 @@ dict set spec estimates {wiring 50e-15  gate_sheet 48.2}
    # ss_hot).
    #                    row      margin
    dict set spec margins {
   -                     gain     2.0
   +                     gain     1.5
                         f3db     300
                         peaking  0.5
                         s11      2.5
   @@ -54,15 +54,15 @@ dict set spec margins {
    # The loop gain v(OUT)/v(IN) and the output level fix Rfb, Rx and RD.
    dict set spec choices {
        finger_width  5.0
   -    m1            {length 0.25  current 4.3e-3  vds 0.30}
   -    m2            {length 0.15  gmid 13.5}
   -    mp            {length 0.50  gmid 6.0}
   +    m1            {length 0.15  current 3.91e-3  vds 0.14}
   +    m2            {length 0.15  gmid 10.7}
   +    mp            {length 0.50  gmid 3.8}
        mirror        {ratio 12}
   -    loop_gain     13.0
   -    match         {resistance 45}
   -    out_level     1.0
   +    loop_gain     14.2
   +    match         {resistance 35}
   +    out_level     0.83
        filter        {corner 2.5e6}
   -    divider       {current 18e-6  segments 8  width 0.69}
   +    divider       {current 18e-6  segments 16  width 0.69}
        mcf           {model pfet_01v8  fingers 10  finger_width 5.0  length 5.0}
        mcc           {model nfet_01v8  fingers 10  finger_width 5.0  length 5.0}
        rd            {width 2.85  segments 4  joined parallel}

2. Sizer
========

The sizer printed the line below.

.. code-block:: text

   bhaws size fbcascode -spec specs/ifamp.tcl -gmid 18.8: every target met

3. Window after extraction
==========================

The rows below were printed by ``signoff sim signoff/ifamp.toml ac noise op --corner tt,ss_hot,ff_cold --at vdd=1.71,1.89 --at offset=-0.05,0.05 --samples 0 -j 4``, on the extracted netlist, as quoted; the nominal rows are judged at the window's places too.

.. code-block:: text

   row gain, missed: 17.04544 dB (at least 18) at ss_hot offset=0.05 vdd=1.71; 12 values from 17.045 to 21.58, 3 outside
   row f3db, met: 923.3394 MHz (at least 500) at ss_hot offset=0.05 vdd=1.71; 12 values from 923.34 to 1606.7
   row peaking, met: 0.03552173 dB (at most 1) at tt offset=-0.05 vdd=1.89; 12 values from 0 to 0.035522
   row s11, missed: -6.960032 dB (at most -10) at ss_hot offset=0.05 vdd=1.71; 12 values from -20.798 to -6.96, 2 outside
   row nf, missed: 7.447979 dB (at most 5) at ss_hot offset=0.05 vdd=1.71; 12 values from 2.7864 to 7.448, 3 outside
   row idd, met: 5.667873 mA (at most 6) at ff_cold offset=0.05 vdd=1.89; 12 values from 2.9292 to 5.6679
   row window_gain, missed: 17.04544 dB (at least 18) at ss_hot offset=0.05 vdd=1.71; 12 values from 17.045 to 21.58, 3 outside
   row window_s11, missed: -6.960032 dB (at most -10) at ss_hot offset=0.05 vdd=1.71; 12 values from -20.798 to -6.96, 2 outside
   row window_nf, missed: 7.447979 dB (at most 5) at ss_hot offset=0.05 vdd=1.71; 12 values from 2.7864 to 7.448, 3 outside
   row window_idd, met: 5.667873 mA (at most 6) at ff_cold offset=0.05 vdd=1.89; 12 values from 2.9292 to 5.6679
   row window_cascode, met: 0.3937161 V (at least 0.3) at ss_hot offset=0.05 vdd=1.89; 12 values from 0.39372 to 0.94965
   row window_load, met: 0.626431 V (at least 0.35) at ss_hot offset=-0.05 vdd=1.71; 12 values from 0.62643 to 1.3843

4. Quiescent input after extraction
===================================

The rows below were printed by ``signoff sim signoff/ifamp.toml ac noise op --corner tt,ss_hot,ff_cold --samples 0 -j 3`` on the extracted netlist, as quoted.

.. code-block:: text

   row gain, met: 18.97334 dB (at least 18) at ff_cold; 3 values from 18.973 to 21.464
   row f3db, met: 1167.779 MHz (at least 500) at ss_hot; 3 values from 1167.8 to 1554
   row peaking, met: 0.0421514 dB (at most 1) at tt; 3 values from 0 to 0.042151
   row s11, met: -15.31284 dB (at most -10) at ss_hot; 3 values from -19.033 to -15.313
   row nf, met: 4.0639 dB (at most 5) at ss_hot; 3 values from 3.0467 to 4.0639
   row idd, met: 4.501193 mA (at most 6) at ff_cold; 3 values from 3.8313 to 4.5012
