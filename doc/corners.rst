==========================================================================
3 Review corners
==========================================================================

The locked configuration judges the regulator at tt_3v3_27, ss_3v0_m40 and
ff_3v6_85. The specification's ranges also allow the crossings below, and
``review/crossings.toml`` holds them as corners of the project's own. They
are not run by CI.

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

3.1 Figures
==========================================================================

The table gives each row's worst figure at each corner, with the least
value for a lower limit and the greatest for an upper one. It was made by
``make corners`` on commit 5876fa8, which runs the benches dc_out, ipd,
wake, loop, psrr, ea_ol, ref_start, powerup and load_step through
``signoff sim`` without mismatch and types the table out with
``scripts/corner_table.py``. Every bench simulates the extracted error
amplifier core and the other blocks from their schematics. Units are those
of the locked rows (dB, MHz, V, uA, us, deg and mV).

================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
Row               tt_3v3_27       ss_3v0_m40      ff_3v6_85       ss_3v0_85       ff_3v0_85       ff_3v6_m40      sf_3v0_m40      sf_3v6_85       fs_3v0_m40      fs_3v6_85       ss_bcs_3v0_m40  ff_wcs_3v6_85
================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
ea_gain           83.31           84.23           82.39           74.6            78.65           87.9            88.39           84.28           79.83           80.46           88.39           81.83
ea_ugbw           5.717           5.513           6.177           5.295           5.399           6.392           6.253           5.639           5.973           5.384           6.719           5.057
function          1.199 to 1.199  1.198 to 1.198  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.198 to 1.198
function_typical  1.199 to 1.199  1.198 to 1.198  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.198 to 1.198
ipd               0.0003875       0.0002679       0.004069        0.0006639       0.002819        0.0005403       0.0002886       0.001888        0.0002563       0.0012          0.001605        0.004108
load_release      1.275           1.28            1.29            1.302           1.304           1.275           1.276           1.292           1.272           1.3             1.277           1.301
load_rise         1.11            1.107           1.111           1.085           1.102           1.127           1.122           1.102           1.118           1.099           1.121           1.099
loop_gm           12.24           12.15           11.9            14.2            12.84           10.5            10.84           12.32           11.8            13.34           11.51           12.71
loop_pm           69.28           72.74           65.31           67.36           67.53           70.77           71.08           66.7            71.51           67.19           69.36           68.42
pd_comp_low       -0.01759        -0.01453        -0.01929        -0.01687        -0.01788        -0.01773        -0.01472        -0.01899        -0.01548        -0.01947        -0.01411        -0.01987
pd_fold_low       -0.02857        -0.02524        -0.02908        -0.02738        -0.02639        -0.0292         -0.02732        -0.02962        -0.02673        -0.02808        -0.02733        -0.02667
powerup_nodvdd    0.0003851       0.0003235       0.0004361       0.0004439       0.0003624       0.0002954       0.000307        0.0005205       0.0002558       0.0004485       0.0003223       0.0004376
powerup_ramp      9.859e-07       1.05e-06        1.02e-06        1.619e-06       1.199e-06       6.077e-07       9.64e-07        1.194e-06       7.772e-07       1.045e-06       1.05e-06        1.02e-06
psrr              72.14           71.36           72              70.96           71.62           72.28           72.65           70.88           72.48           71.09           73.35           69.6
ref_ramp_start    6.383           6.772           6.321           6.158           6.005           7.054           6.725           6.278           6.791           6.276           6.818           6.348
ref_start         0.2233          0.2527          0.1979          0.2338          0.2244          0.2112          0.2237          0.2191          0.2295          0.2233          0.2133          0.2361
vout_nominal      1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.2 to 1.2      1.199 to 1.2    1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199
wake              2.178           2.382           1.987           2.208           2.199           2.15            2.158           2.193           2.161           2.196           1.964           2.415
wake_overshoot    7.369e-05       0.000282        5.028e-06       0.0001198       3.48e-05        4.116e-05       4.977e-05       8.09e-05        6.974e-05       7.299e-05       6.036e-05       0.0002416
wake_stretch      2.178 (missed)  2.382 (missed)  1.987 (missed)  2.208 (missed)  2.199 (missed)  2.15 (missed)   2.158 (missed)  2.193 (missed)  2.161 (missed)  2.196 (missed)  1.964 (missed)  2.415 (missed)
================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============

Every row is met at every corner. wake_stretch is a stretch row that the
design does not reach. The closest margins are load_rise at ss_3v0_85
(1.085 V against 1.08 V), loop_gm at ff_3v6_m40 (10.5 dB against 10 dB)
and load_release at ff_3v0_85 (1.304 V against 1.32 V). ea_gain is lowest
at ss_3v0_85, where the 5 mA gate sits lowest.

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
     - 1.925 V
     - 0.864 V
   * - ss_3v0_m40
     - 0.766 V
     - 0.725 V
     - 2.032 V
     - 0.888 V
   * - ff_3v6_85
     - 0.518 V
     - 1.276 V
     - 1.824 V
     - 0.841 V
   * - ss_3v0_85
     - 0.633 V
     - 0.448 V
     - 2.039 V
     - 0.804 V
   * - ff_3v0_85
     - 0.512 V
     - 0.710 V
     - 1.940 V
     - 0.832 V
   * - ff_3v6_m40
     - 0.645 V
     - 1.534 V
     - 1.797 V
     - 0.915 V
   * - sf_3v0_m40
     - 0.678 V
     - 0.871 V
     - 1.883 V
     - 0.904 V
   * - sf_3v6_85
     - 0.540 V
     - 1.234 V
     - 1.896 V
     - 0.832 V
   * - fs_3v0_m40
     - 0.740 V
     - 0.775 V
     - 1.932 V
     - 0.896 V
   * - fs_3v6_85
     - 0.601 V
     - 1.137 V
     - 1.947 V
     - 0.824 V
   * - ss_bcs_3v0_m40
     - 0.777 V
     - 0.679 V
     - 1.894 V
     - 0.890 V
   * - ff_wcs_3v6_85
     - 0.504 V
     - 1.339 V
     - 1.930 V
     - 0.841 V

The gate is at least 0.50 V below vdd at no load (ff_wcs_3v6_85) and the
stack keeps at least 0.45 V at 5 mA (ss_3v0_85). A 10 ns edge is faster
than the load-edge boost can follow, and vout then reaches 2.04 V on a
fall and 0.80 V on a rise at slow MOS. The datasheet gives 100 ns as the
fastest load edge.
