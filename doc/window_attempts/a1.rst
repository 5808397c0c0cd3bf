.. =============================================================================
.. a1.rst    record of window mend attempt A1
.. =============================================================================

================================================================
Window mend attempt A1: a larger share of the load current in RD
================================================================

1. Change
=========

The change below was made to the spec file in a copy of commit dc4a3a3, which was then sized with ``-gmid 16``, laid out and extracted as ``make`` does. It is recorded in *Design iterations of ``ifamp``*, Section 6.4.

.. code-block:: diff

   diff --git a/specs/ifamp.tcl b/specs/ifamp.tcl
   index 65f21bb..9ef9480 100644
   --- a/specs/ifamp.tcl
   +++ b/specs/ifamp.tcl
   @@ -54,15 +54,15 @@ dict set spec margins {
    # The loop gain v(OUT)/v(IN) and the output level fix Rfb, Rx and RD.
    dict set spec choices {
        finger_width  5.0
   -    m1            {length 0.25  current 4.3e-3  vds 0.30}
   +    m1            {length 0.25  current 4.3e-3  vds 0.25}
        m2            {length 0.15  gmid 13.5}
   -    mp            {length 0.50  gmid 6.0}
   +    mp            {length 0.50  gmid 4.0}
        mirror        {ratio 12}
        loop_gain     13.0
        match         {resistance 45}
   -    out_level     1.0
   +    out_level     0.90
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

   bhaws size fbcascode -spec specs/ifamp.tcl -gmid 16: every target met

3. Window after extraction
==========================

The rows below were printed by ``signoff sim signoff/ifamp.toml ac noise op --corner tt,ss_hot,ff_cold --at vdd=1.71,1.89 --at offset=-0.05,0.05 --samples 0 -j 4``, on the extracted netlist, as quoted; the nominal rows are judged at the window's places too.

.. code-block:: text

   row gain, met: 18.77683 dB (at least 18) at ff_cold offset=-0.05 vdd=1.71; 12 values from 18.777 to 22.381
   row f3db, met: 1098.234 MHz (at least 500) at ss_hot offset=0.05 vdd=1.71; 12 values from 1098.2 to 1893.4
   row peaking, met: 0 dB (at most 1) at tt offset=-0.05 vdd=1.71; 12 values from 0 to 0
   row s11, missed: -7.685369 dB (at most -10) at ss_hot offset=-0.05 vdd=1.71; 12 values from -25.668 to -7.6854, 2 outside
   row nf, missed: 5.29654 dB (at most 5) at ss_hot offset=-0.05 vdd=1.71; 12 values from 2.4179 to 5.2965, 1 outside
   row idd, missed: 6.706315 mA (at most 6) at ff_cold offset=0.05 vdd=1.89; 12 values from 2.9687 to 6.7063, 2 outside
   row window_gain, met: 18.77683 dB (at least 18) at ff_cold offset=-0.05 vdd=1.71; 12 values from 18.777 to 22.381
   row window_s11, missed: -7.685369 dB (at most -10) at ss_hot offset=-0.05 vdd=1.71; 12 values from -25.668 to -7.6854, 2 outside
   row window_nf, missed: 5.29654 dB (at most 5) at ss_hot offset=-0.05 vdd=1.71; 12 values from 2.4179 to 5.2965, 1 outside
   row window_idd, missed: 6.706315 mA (at most 6) at ff_cold offset=0.05 vdd=1.89; 12 values from 2.9687 to 6.7063, 2 outside
   row window_cascode, met: 0.3845371 V (at least 0.3) at ss_hot offset=0.05 vdd=1.89; 12 values from 0.38454 to 0.96182
   row window_load, met: 0.5336856 V (at least 0.35) at ff_cold offset=-0.05 vdd=1.71; 12 values from 0.53369 to 1.3274

4. Quiescent input after extraction
===================================

The rows below were printed by ``signoff sim signoff/ifamp.toml ac noise op --corner tt,ss_hot,ff_cold --samples 0 -j 3`` on the extracted netlist, as quoted.

.. code-block:: text

   row gain, met: 20.68722 dB (at least 18) at ff_cold; 3 values from 20.687 to 21.544
   row f3db, met: 1261.224 MHz (at least 500) at ss_hot; 3 values from 1261.2 to 1871.9
   row peaking, met: 0 dB (at most 1) at tt; 3 values from 0 to 0
   row s11, met: -11.677 dB (at most -10) at ss_hot; 3 values from -18.435 to -11.677
   row nf, met: 4.315858 dB (at most 5) at ss_hot; 3 values from 2.7502 to 4.3159
   row idd, met: 4.969551 mA (at most 6) at ff_cold; 3 values from 4.1531 to 4.9696
