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
``make corners`` on commit 83d5828, which runs the benches dc_out, iq,
ipd, wake, loop, psrr, ea_ol, ref_start, powerup, load_step, vdd_good and
boost_loop through ``signoff sim`` without mismatch and types the table
out with ``scripts/corner_table.py``. Every bench simulates the extracted
error amplifier core and the other blocks from their schematics. Units
are those of the locked rows (dB, MHz, V, uA, us, deg, mV and ns).

===================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
Row                  tt_3v3_27       ss_3v0_m40      ff_3v6_85       ss_3v0_85       ff_3v0_85       ff_3v6_m40      sf_3v0_m40      sf_3v6_85       fs_3v0_m40      fs_3v6_85       ss_bcs_3v0_m40  ff_wcs_3v6_85   ss_wcs_3v0_85
===================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
boost_peaking        13.36 (missed)  13.13 (missed)  12.36 (missed)  11.39 (missed)  10.06 (missed)  18.03 (missed)  17.37 (missed)  12.87 (missed)  14.6 (missed)   11.25 (missed)  21.61 (missed)  9.667 (missed)  9.537 (missed)
ea_gain              83.43           84.37           80.7            74.71           78.78           87.82           88.3            83.19           79.94           80.59           88.52           81.93           75.42
ea_ugbw              5.711           5.516           6.165           5.308           5.4             6.354           6.254           5.626           5.974           5.372           6.736           5.033           4.823
function             1.199 to 1.199  1.198 to 1.198  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.197 to 1.197  1.197 to 1.197
function_typical     1.199 to 1.199  1.198 to 1.198  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.197 to 1.197  1.197 to 1.197
ipd                  0.0002475       0.0001376       0.004505        0.0005063       0.002998        0.0004785       0.0001736       0.00195         0.0001389       0.0011          0.000147        0.004503        0.0005024
iq                   103.8           81.52           133.9 (missed)  115.1           112.1           94.27           93.05           118             91.26           115.6           108.3           101.1           100.5
load_release         1.288           1.273           1.295           1.314           1.31            1.262           1.268           1.302           1.271           1.308           1.268           1.311           1.327 (missed)
load_release_ring    1.199           1.199           1.199           1.199           1.199           1.199           1.2             1.199           1.199           1.199           1.199           1.199           1.199
load_rise            1.114           1.114           1.113           1.089           1.103           1.131           1.126           1.104           1.125           1.1             1.125           1.101           1.08
load_rise_ring       1.199           1.199           1.199           1.199           1.199           1.199           1.2             1.199           1.199           1.199           1.199           1.199           1.199
loop_gm              14.33           14.29           13.89           16.29           14.93           12.61           12.92           14.44           13.9            15.45           13.52           14.92           16.67
loop_pm              64.23           68.53           59.71           61.89           62.06           66.4            66.59           61.26           67.1            61.86           64.63           63.2            63.52
pd_comp_low          -0.0175         -0.01446        -0.0192         -0.01675        -0.01777        -0.01768        -0.01464        -0.01887        -0.01541        -0.01939        -0.01402        -0.0198         -0.01697
pd_fold_low          -0.02867        -0.02533        -0.02904        -0.02732        -0.02636        -0.02961        -0.02752        -0.02967        -0.02689        -0.02806        -0.02744        -0.02688        -0.02634
powerup_nodvdd       0.0003851       0.0003235       0.0004361       0.0004439       0.0003624       0.0002954       0.000307        0.0005205       0.0002558       0.0004485       0.0003223       0.0004376       0.0004449
powerup_ramp         9.859e-07       1.05e-06        1.02e-06        1.619e-06       1.199e-06       6.077e-07       9.64e-07        1.194e-06       7.772e-07       1.045e-06       1.05e-06        1.02e-06        1.619e-06
psrr                 73.06           72.27           72.74           71.83           72.47           73.07           73.59           71.67           73.38           71.8            74.24           70.26           71
ref_ramp_start       5.433           5.928           5.297           5.574           5.227           5.976           5.849           5.213           5.949           5.246           6.06            5.165           5.521
ref_start            0.3607          0.4436          0.2436          0.2894          0.1559          0.4112          0.3835          0.3332          0.3901          0.333           0.2976          0.4097          0.1993
vdd_good_fall        2.551           2.666           2.439           2.546           2.428           2.553           2.583           2.458           2.642           2.515           2.68            2.42            2.536
vdd_good_hysteresis  125.6           124.2           125.7           127.5           127.1           123             123.1           126.9           123.5           127.7           122.8           128.3           128.7
vdd_good_rise        2.676           2.79            2.564           2.673           2.556           2.676           2.706           2.585           2.765           2.643           2.803           2.548           2.665
vdd_good_start       30.09           36.38           27.67           39.64           25.73           22.09           26.99           27.93           33.9            32.98           55.35           23.59           36.3
vout_nominal         1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.2 to 1.2      1.199 to 1.2    1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199
wake                 2.273           2.507           2.071           2.3             2.289           2.25            2.263           2.283           2.272           2.288           2.115           2.513           2.534
wake_overshoot       7.232e-05       0.0003369       7.908e-07       0.0001075       3.067e-05       4.305e-05       5.131e-05       7.872e-05       6.506e-05       5.407e-05       4.702e-05       0.0003675       0.0005187
wake_stretch         2.273 (missed)  2.507 (missed)  2.071 (missed)  2.3 (missed)    2.289 (missed)  2.25 (missed)   2.263 (missed)  2.283 (missed)  2.272 (missed)  2.288 (missed)  2.115 (missed)  2.513 (missed)  2.534 (missed)
===================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============

The table marks a figure "missed" wherever it is outside its row's limit,
although some rows are set at one corner only. iq is limited at
tt_3v3_27 alone, as the specification sets it, so its figures elsewhere
(81.5 to 133.9 uA) are listed for the datasheet and miss nothing.
boost_peaking is open at every corner (failure note 20). The one miss of a
row that applies there is load_release at slow MOS with wcs passives,
3.0 V, 85 C, 1.327 V against 1.32 V, with load_rise at 1.080 V against
1.08 V at the same corner. Section 3.3 gives both with mismatch, and the
item is open in the list of pending rows. wake_stretch is a stretch row
that the design does not reach.

Every other row is met at every corner. The closest margins are loop_pm
at ff_3v6_85 with no load (59.7 degrees), loop_gm at ff_3v6_m40 and 5 mA
(12.6 dB, after the feed-forward capacitor of failure note 23), and ea_gain at
ss_3v0_85 (74.7 dB), where the 5 mA gate sits lowest. vdd_good_start is
slowest at ss_bcs_3v0_m40 (55 ns), where cap_cmim is at its largest. The
mismatch rows are run by ``signoff run`` at the corners they name and not
here. No operating point in this run needed ngspice's transient fallback.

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
     - 0.624 V
     - 1.008 V
     - 1.967 V
     - 0.870 V
   * - ss_3v0_m40
     - 0.752 V
     - 0.725 V
     - 2.080 V
     - 0.894 V
   * - ff_3v6_85
     - 0.498 V
     - 1.277 V
     - 1.866 V
     - 0.846 V
   * - ss_3v0_85
     - 0.614 V
     - 0.448 V
     - 2.076 V
     - 0.811 V
   * - ff_3v0_85
     - 0.494 V
     - 0.711 V
     - 1.984 V
     - 0.838 V
   * - ff_3v6_m40
     - 0.631 V
     - 1.536 V
     - 1.854 V
     - 0.921 V
   * - sf_3v0_m40
     - 0.664 V
     - 0.872 V
     - 1.921 V
     - 0.909 V
   * - sf_3v6_85
     - 0.521 V
     - 1.236 V
     - 1.933 V
     - 0.839 V
   * - fs_3v0_m40
     - 0.726 V
     - 0.775 V
     - 1.988 V
     - 0.902 V
   * - fs_3v6_85
     - 0.582 V
     - 1.138 V
     - 2.002 V
     - 0.830 V
   * - ss_bcs_3v0_m40
     - 0.762 V
     - 0.679 V
     - 1.928 V
     - 0.896 V
   * - ff_wcs_3v6_85
     - 0.485 V
     - 1.341 V
     - 1.988 V
     - 0.847 V
   * - ss_wcs_3v0_85
     - 0.608 V
     - 0.479 V
     - 2.148 V
     - 0.813 V

The gate is at least 0.49 V below vdd at no load (ff_wcs_3v6_85) and the
stack keeps at least 0.45 V at 5 mA (ss_3v0_85). A 10 ns edge is faster
than the load-edge boost can follow, and vout then reaches 2.15 V on a
fall at slow MOS with wcs passives, 85 C, and 0.81 V on a rise at
ss_3v0_85. The datasheet gives 100 ns as the fastest load edge.

3.3 Load edges with mismatch
==========================================================================

The rows load_release_mismatch and load_rise_mismatch judge 20 mismatch
samples at ss_3v0_m40 in CI. The load_step bench was also run once with
20 samples at two other corners, outside CI, with the commands below, on
the circuits of the sign-off run in the README (core extracted). The next
table gives the figures, with the held current at 1 mA as in the rows.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Release peak, nominal
     - Release peak, 20 samples
     - Rise dip, nominal
     - Rise dip, 20 samples
   * - ff_3v6_85
     - 1.295 V
     - 1.281 to 1.311 V, none above 1.32 V
     - 1.113 V
     - 1.105 to 1.119 V, none below 1.08 V
   * - ss_wcs_3v0_85
     - 1.327 V
     - 1.313 to 1.351 V, 14 above 1.32 V
     - 1.080 V
     - 1.064 to 1.091 V, 10 below 1.08 V

The commands were ``signoff sim signoff/regulator.toml load_step --corner
ff_3v6_85 --samples 20`` and ``signoff sim review/crossings.toml load_step
--corner ss_wcs_3v0_85 --samples 20``. At slow MOS with wcs passives,
3.0 V, 85 C the loop and the boost are both at their slowest, and the
release peak is set late in the edge, after the boost's first burst
(design review, B1). The miss stays open in the list of pending rows.
The ring figures (release_low_v and rise_high_v) stayed within the ring
rows' limits in every sample at both corners, at 1.191 V and 1.207 V at
worst, which is each sample's own vout at rest.
