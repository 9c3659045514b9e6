==========================================================================
3 Review corners
==========================================================================

The locked configuration judges the regulator at tt_3v3_27, ss_3v0_m40 and
ff_3v6_85. The specification's ranges also allow the ten crossings below,
and ``review/crossings.toml`` holds them as corners of the project's own.
They are not run by CI.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 50

   * - Corner
     - MOS
     - vdd
     - Temperature
     - Passives
   * - ss_3v0_85
     - ss
     - 3.0 V
     - 85 C
     - typical
   * - ff_3v0_85
     - ff
     - 3.0 V
     - 85 C
     - typical
   * - ff_3v6_m40
     - ff
     - 3.6 V
     - -40 C
     - typical
   * - sf_3v0_m40, sf_3v6_85
     - sf
     - 3.0, 3.6 V
     - -40, 85 C
     - typical
   * - fs_3v0_m40, fs_3v6_85
     - fs
     - 3.0, 3.6 V
     - -40, 85 C
     - typical
   * - ss_bcs_3v0_m40
     - ss
     - 3.0 V
     - -40 C
     - bcs resistors and capacitors
   * - ff_wcs_3v6_85
     - ff
     - 3.6 V
     - 85 C
     - wcs resistors and capacitors
   * - ss_wcs_3v0_85
     - ss
     - 3.0 V
     - 85 C
     - wcs resistors and capacitors

3.1 Figures
==========================================================================

The table gives each row's worst figure at each corner, with the least
value for a lower limit and the greatest for an upper one. It was made by
``make corners`` on commit 8cfc3df, which runs the benches dc_out, ipd,
wake, loop, psrr, ea_ol, ref_start, powerup and load_step through
``signoff sim`` without mismatch and types the table out with
``scripts/corner_table.py``. Every bench simulates the extracted error
amplifier core and the other blocks from their schematics. Units are those
of the locked rows (dB, MHz, V, uA, us, deg and mV).

The table predates the vdd-good detector and the kit input cells on clk,
en and rst_n, and it was not run again after them. At the three locked
corners these added 1.8 uA to iq at tt_3v3_27 and raised ipd at
ff_3v6_85 from 0.0041 to 0.0045 uA. The wake grew by 48 to 98 ns (2.280,
2.737 and 2.053 us in the sign-off run), from the detector's start and
from the bench's en edge, which now falls at the synchroniser's slowest
phase (failure note 15). The other rows of the locked corners moved by no
more than their last printed digit. The detector's own figures at twelve
corners are in section 1.4 of the design review.

================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
Row               tt_3v3_27       ss_3v0_m40      ff_3v6_85       ss_3v0_85       ff_3v0_85       ff_3v6_m40      sf_3v0_m40      sf_3v6_85       fs_3v0_m40      fs_3v6_85       ss_bcs_3v0_m40  ff_wcs_3v6_85   ss_wcs_3v0_85
================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
ea_gain           83.31           84.23           82.39           74.6            78.65           87.9            88.39           84.28           79.83           80.46           88.39           81.83           75.32
ea_ugbw           5.717           5.513           6.177           5.295           5.399           6.392           6.253           5.639           5.973           5.384           6.719           5.057           4.816
function          1.199 to 1.199  1.197 to 1.197  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.197 to 1.197  1.197 to 1.197
function_typical  1.199 to 1.199  1.197 to 1.197  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.197 to 1.197  1.197 to 1.197
ipd               0.0002099       0.0001145       0.004073        0.0004565       0.002703        0.002075        0.0001468       0.001762        0.0001125       0.001001        0.000121        0.00407         0.0004511
load_release      1.275           1.294           1.28            1.302           1.295           1.28            1.286           1.282           1.278           1.292           1.287           1.292           1.318
load_rise         1.112           1.108           1.112           1.093           1.102           1.128           1.122           1.102           1.119           1.099           1.122           1.099           1.086
loop_gm           12.17           12.1            11.8            14.12           12.77           10.45           10.78           12.24           11.75           13.26           11.44           12.65           14.42
loop_pm           68.91           72.63           65.09           67.04           67.2            70.57           70.95           66.34           71.33           66.87           69.24           68.03           68.46
pd_comp_low       -0.01759        -0.01453        -0.01929        -0.01687        -0.01788        -0.01773        -0.01472        -0.01899        -0.01548        -0.01948        -0.01411        -0.01988        -0.01709
pd_fold_low       -0.02855        -0.02523        -0.02905        -0.02737        -0.02638        -0.02932        -0.02731        -0.02965        -0.02672        -0.02799        -0.02733        -0.02667        -0.02632
powerup_nodvdd    0.0003851       0.0003235       0.0004361       0.0004439       0.0003624       0.0002954       0.000307        0.0005205       0.0002558       0.0004485       0.0003223       0.0004376       0.0004449
powerup_ramp      9.859e-07       1.05e-06        1.02e-06        1.619e-06       1.199e-06       6.077e-07       9.64e-07        1.194e-06       7.772e-07       1.045e-06       1.05e-06        1.02e-06        1.619e-06
psrr              72.15           71.36           72              71.03           71.63           72.28           72.66           70.92           72.48           71.09           73.36           69.6            70.17
ref_ramp_start    6.383           6.772           6.321           6.158           6.005           7.054           6.725           6.278           6.791           6.276           6.818           6.348           6.085
ref_start         0.2233          0.2527          0.1979          0.2338          0.2244          0.2112          0.2237          0.2191          0.2295          0.2233          0.2133          0.2361          0.2563
vout_nominal      1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.2 to 1.2      1.199 to 1.2    1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199
wake              2.232           2.639           2.005           2.241           2.229           2.271           2.279           2.222           2.295           2.228           2.04            2.462           2.486
wake_overshoot    0.0001348       0.000658        2.423e-06       0.0001989       4.455e-05       8.166e-05       0.0001019       0.0001313       0.0001459       0.0001066       0.0001092       0.000317        0.0005743
wake_stretch      2.232 (missed)  2.639 (missed)  2.005 (missed)  2.241 (missed)  2.229 (missed)  2.271 (missed)  2.279 (missed)  2.222 (missed)  2.295 (missed)  2.228 (missed)  2.04 (missed)   2.462 (missed)  2.486 (missed)
================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============

Every row is met at every corner. wake_stretch is a stretch row that the
design does not reach. The closest margins are at slow MOS with wcs
passives, 3.0 V, 85 C, where load_release is 1.318 V against 1.32 V and
load_rise 1.086 V against 1.08 V, and loop_gm at ff_3v6_m40 (10.45 dB
against 10 dB). ea_gain is lowest at ss_3v0_85, where the 5 mA gate sits
lowest. The mismatch rows (vout, ea_gain_mismatch, boost_down_rest and
boost_up_rest) are run by ``signoff run`` at the three locked corners and
not here. In the ipd
bench at ff_3v6_m40 the operating point failed gmin and source stepping
and was found by ngspice's transient fallback. That corner holds no ipd
row, and the figure is listed as found.

3.2 Gate swing and fast load edges
==========================================================================

The dc_out bench prints the gate's distance from each end of the
amplifier's swing. gate_headroom_v is the gate's distance below vdd at no
load, and stack_vds_v is the voltage across the output nMOS stack at 5 mA.
The load_step bench also prints the vout peak and dip for 10 ns edges,
which no row judges. The table below is from the same run.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - gate_headroom_v, 0 mA
     - stack_vds_v, 5 mA
     - Peak, 10 ns fall
     - Dip, 10 ns rise
   * - tt_3v3_27
     - 0.641 V
     - 1.007 V
     - 1.938 V
     - 0.864 V
   * - ss_3v0_m40
     - 0.766 V
     - 0.725 V
     - 2.052 V
     - 0.888 V
   * - ff_3v6_85
     - 0.518 V
     - 1.276 V
     - 1.837 V
     - 0.841 V
   * - ss_3v0_85
     - 0.633 V
     - 0.448 V
     - 2.040 V
     - 0.804 V
   * - ff_3v0_85
     - 0.512 V
     - 0.710 V
     - 1.949 V
     - 0.832 V
   * - ff_3v6_m40
     - 0.645 V
     - 1.534 V
     - 1.831 V
     - 0.916 V
   * - sf_3v0_m40
     - 0.678 V
     - 0.871 V
     - 1.909 V
     - 0.904 V
   * - sf_3v6_85
     - 0.540 V
     - 1.234 V
     - 1.907 V
     - 0.833 V
   * - fs_3v0_m40
     - 0.740 V
     - 0.775 V
     - 1.957 V
     - 0.897 V
   * - fs_3v6_85
     - 0.601 V
     - 1.137 V
     - 1.957 V
     - 0.824 V
   * - ss_bcs_3v0_m40
     - 0.777 V
     - 0.679 V
     - 1.917 V
     - 0.891 V
   * - ff_wcs_3v6_85
     - 0.504 V
     - 1.339 V
     - 1.943 V
     - 0.841 V
   * - ss_wcs_3v0_85
     - 0.627 V
     - 0.479 V
     - 2.101 V
     - 0.806 V

The gate is at least 0.50 V below vdd at no load (ff_wcs_3v6_85) and the
stack keeps at least 0.45 V at 5 mA (ss_3v0_85). A 10 ns edge is faster
than the load-edge boost can follow, and vout then reaches 2.10 V on a
fall and 0.80 V on a rise at slow MOS, 85 C. The datasheet will give
100 ns as the fastest load edge.
