.. =============================================================================
.. a3.rst    record of window mend attempt A3
.. =============================================================================

==============================================================================
Window mend attempt A3: a lower match resistance, which scales Rfb and Rx down
==============================================================================

1. Change
=========

The change below was made to the spec file in a copy of commit dc4a3a3, which was then sized with ``-gmid 16``, laid out and extracted as ``make`` does. It is recorded in *Design iterations of ``ifamp``*, Section 6.4.

.. code-block:: diff

   diff --git a/specs/ifamp.tcl b/specs/ifamp.tcl
   index 65f21bb..371c0e8 100644
   --- a/specs/ifamp.tcl
   +++ b/specs/ifamp.tcl
   @@ -59,7 +59,7 @@ dict set spec choices {
        mp            {length 0.50  gmid 6.0}
        mirror        {ratio 12}
        loop_gain     13.0
   -    match         {resistance 45}
   +    match         {resistance 40}
        out_level     1.0
        filter        {corner 2.5e6}
        divider       {current 18e-6  segments 8  width 0.69}

2. Sizer
========

The sizer printed the line below.

.. code-block:: text

   bhaws size fbcascode -spec specs/ifamp.tcl -gmid 16: every target met

3. Window after extraction
==========================

The rows below were printed by ``signoff sim signoff/ifamp.toml ac noise op --corner tt,ss_hot,ff_cold --at vdd=1.71,1.89 --at offset=-0.05,0.05 --samples 0 -j 4``, on the extracted netlist, as quoted; the nominal rows are judged at the window's places too.

.. code-block:: text

   row gain, met: 18.0797 dB (at least 18) at ff_cold offset=-0.05 vdd=1.71; 12 values from 18.08 to 22.494
   row f3db, met: 1134.627 MHz (at least 500) at ss_hot offset=-0.05 vdd=1.71; 12 values from 1134.6 to 2049.4
   row peaking, met: 0.01430245 dB (at most 1) at ff_cold offset=0.05 vdd=1.89; 12 values from 0 to 0.014302
   row s11, missed: -8.673151 dB (at most -10) at ss_hot offset=-0.05 vdd=1.71; 12 values from -19.165 to -8.6732, 1 outside
   row nf, missed: 5.646201 dB (at most 5) at ss_hot offset=-0.05 vdd=1.71; 12 values from 2.6614 to 5.6462, 1 outside
   row idd, missed: 6.928288 mA (at most 6) at ff_cold offset=0.05 vdd=1.89; 12 values from 3.2815 to 6.9283, 2 outside
   row window_gain, met: 18.0797 dB (at least 18) at ff_cold offset=-0.05 vdd=1.71; 12 values from 18.08 to 22.494
   row window_s11, missed: -8.673151 dB (at most -10) at ss_hot offset=-0.05 vdd=1.71; 12 values from -19.165 to -8.6732, 1 outside
   row window_nf, missed: 5.646201 dB (at most 5) at ss_hot offset=-0.05 vdd=1.71; 12 values from 2.6614 to 5.6462, 1 outside
   row window_idd, missed: 6.928288 mA (at most 6) at ff_cold offset=0.05 vdd=1.89; 12 values from 3.2815 to 6.9283, 2 outside
   row window_cascode, met: 0.3885278 V (at least 0.3) at ss_hot offset=0.05 vdd=1.89; 12 values from 0.38853 to 0.96267
   row window_load, met: 0.4535982 V (at least 0.35) at ff_cold offset=-0.05 vdd=1.71; 12 values from 0.4536 to 1.2232

4. Quiescent input after extraction
===================================

The rows below were printed by ``signoff sim signoff/ifamp.toml ac noise op --corner tt,ss_hot,ff_cold --samples 0 -j 3`` on the extracted netlist, as quoted.

.. code-block:: text

   row gain, met: 20.07364 dB (at least 18) at ff_cold; 3 values from 20.074 to 21.358
   row f3db, met: 1340.211 MHz (at least 500) at ss_hot; 3 values from 1340.2 to 1944.5
   row peaking, met: 0.007586897 dB (at most 1) at ff_cold; 3 values from 0 to 0.0075869
   row s11, met: -13.54101 dB (at most -10) at ss_hot; 3 values from -19.575 to -13.541
   row nf, met: 4.554786 dB (at most 5) at ss_hot; 3 values from 3.0399 to 4.5548
   row idd, met: 5.224097 mA (at most 6) at ff_cold; 3 values from 4.4808 to 5.2241
