.. =============================================================================
.. a2.rst    record of window mend attempt A2
.. =============================================================================

===========================================================
Window mend attempt A2: a shorter, wider M1 at less current
===========================================================

1. Change
=========

The change below was made to the spec file in a copy of commit dc4a3a3, which was then sized with ``-gmid 18.5``, laid out and extracted as ``make`` does. It is recorded in *Design iterations of ``ifamp``*, Section 6.4.

.. code-block:: diff

   diff --git a/specs/ifamp.tcl b/specs/ifamp.tcl
   index 65f21bb..f0cb7cb 100644
   --- a/specs/ifamp.tcl
   +++ b/specs/ifamp.tcl
   @@ -54,7 +54,7 @@ dict set spec margins {
    # The loop gain v(OUT)/v(IN) and the output level fix Rfb, Rx and RD.
    dict set spec choices {
        finger_width  5.0
   -    m1            {length 0.25  current 4.3e-3  vds 0.30}
   +    m1            {length 0.15  current 3.8e-3  vds 0.30}
        m2            {length 0.15  gmid 13.5}
        mp            {length 0.50  gmid 6.0}
        mirror        {ratio 12}

2. Sizer
========

The sizer printed the line below.

.. code-block:: text

   bhaws size fbcascode -spec specs/ifamp.tcl -gmid 18.5: every target met

3. Window after extraction
==========================

The rows below were printed by ``signoff sim signoff/ifamp.toml ac noise op --corner tt,ss_hot,ff_cold --at vdd=1.71,1.89 --at offset=-0.05,0.05 --samples 0 -j 4``, on the extracted netlist, as quoted; the nominal rows are judged at the window's places too.

.. code-block:: text

   row gain, met: 18.21528 dB (at least 18) at ff_cold offset=-0.05 vdd=1.71; 12 values from 18.215 to 23.686
   row f3db, met: 902.6814 MHz (at least 500) at ss_hot offset=-0.05 vdd=1.71; 12 values from 902.68 to 1544.6
   row peaking, met: 0 dB (at most 1) at tt offset=-0.05 vdd=1.71; 12 values from 0 to 0
   row s11, missed: -6.622179 dB (at most -10) at ss_hot offset=-0.05 vdd=1.71; 12 values from -23.547 to -6.6222, 3 outside
   row nf, missed: 5.380793 dB (at most 5) at ss_hot offset=-0.05 vdd=1.71; 12 values from 2.3432 to 5.3808, 1 outside
   row idd, missed: 6.481254 mA (at most 6) at ff_cold offset=0.05 vdd=1.89; 12 values from 2.819 to 6.4813, 1 outside
   row window_gain, met: 18.21528 dB (at least 18) at ff_cold offset=-0.05 vdd=1.71; 12 values from 18.215 to 23.686
   row window_s11, missed: -6.622179 dB (at most -10) at ss_hot offset=-0.05 vdd=1.71; 12 values from -23.547 to -6.6222, 3 outside
   row window_nf, missed: 5.380793 dB (at most 5) at ss_hot offset=-0.05 vdd=1.71; 12 values from 2.3432 to 5.3808, 1 outside
   row window_idd, missed: 6.481254 mA (at most 6) at ff_cold offset=0.05 vdd=1.89; 12 values from 2.819 to 6.4813, 1 outside
   row window_cascode, met: 0.3651164 V (at least 0.3) at ss_hot offset=0.05 vdd=1.89; 12 values from 0.36512 to 0.97963
   row window_load, met: 0.4501296 V (at least 0.35) at ss_hot offset=-0.05 vdd=1.71; 12 values from 0.45013 to 1.2525

4. Quiescent input after extraction
===================================

The rows below were printed by ``signoff sim signoff/ifamp.toml ac noise op --corner tt,ss_hot,ff_cold --samples 0 -j 3`` on the extracted netlist, as quoted.

.. code-block:: text

   row gain, met: 20.19518 dB (at least 18) at ff_cold; 3 values from 20.195 to 22.057
   row f3db, met: 1109.899 MHz (at least 500) at ss_hot; 3 values from 1109.9 to 1516.5
   row peaking, met: 0 dB (at most 1) at tt; 3 values from 0 to 0
   row s11, met: -12.04338 dB (at most -10) at ss_hot; 3 values from -21.092 to -12.043
   row nf, met: 3.953469 dB (at most 5) at ss_hot; 3 values from 2.612 to 3.9535
   row idd, met: 4.856854 mA (at most 6) at ff_cold; 3 values from 3.9605 to 4.8569
