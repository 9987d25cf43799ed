Clamp level
===========

The clamp level VCL sets OUT of a dark read, and every read moves OUT down from it by the CDS
gain times the column's step.  VCL must therefore leave the whole swing, from a dark read to a
0.4 V column, inside the range over which the buffer follows S.  The dark level follows VDDA and
VDDPIX through RST's gate, so the swing is largest at the fast corners, where VDDA is 3.6 V, while
the buffer's top is lowest at the slow ones, where VDDA is 3.0 V.

Window
------

The window was taken before the level was sized.  The buffer's input range is the span over
which OUT follows S within 5 mV of its mid-swing error (``buf_range``, extracted buffer).  The
swing is the CDS gain (``model``, extracted core and buffer) times the column's fall from its
dark level to 0.4 V.  Two dark levels are given: the column after the 1 us soft reset of a read
(``pixel_paths``, schematic pixel), and the settled soft reset that the model's block deck uses,
which is 0.3 to 0.4 V higher and bounds the window from below with margin.

The buffer's mirror load was widened first, from w=4 to w=16 at l=8, which raised the top of its
range by 0.14 V at VDDA 3.0 V at an unchanged offset sigma (1.56 mV over 30 samples at tt, on the
schematic buffer, against 1.57 mV before).

======== ========== =========== ========= ========== =========== =========== ===========
corner   buffer low buffer high CDS gain  dark COL   swing, read VCL min,    VCL min,
                                                                 read        model dark
======== ========== =========== ========= ========== =========== =========== ===========
tt       0.683 V    3.103 V     0.793     1.830 V    1.134 V     1.82 V      2.03 V
ss_cold  0.713 V    2.823 V     0.795     1.390 V    0.787 V     1.50 V      1.73 V
ss_hot   0.611 V    2.781 V     0.796     1.514 V    0.886 V     1.50 V      1.69 V
ff_cold  0.713 V    3.403 V     0.790     2.237 V    1.451 V     2.16 V      2.27 V
ff_hot   0.609 V    3.339 V     0.791     2.351 V    1.543 V     2.15 V      2.24 V
======== ========== =========== ========= ========== =========== =========== ===========

A level that holds at every corner lies between 2.27 V (ff_cold, the model's dark level) and
2.78 V (ss_hot, the buffer's top), a window of 0.51 V.  A level referred to VSS is highest at
ss_cold and lowest at ff_hot, so it must stay below 2.78 V there and above 2.27 V at the fast
corners.
