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
``make corners`` on commit ebdf719, which runs the benches dc_out, iq,
ipd, wake, loop, psrr, ea_ol, ref_start, powerup, load_step, vdd_good and
boost_loop through ``signoff sim`` without mismatch and types the table
out with ``scripts/corner_table.py``. Every bench simulates the extracted
error amplifier core and the other blocks from their schematics. Units
are those of the locked rows (dB, MHz, V, uA, us, deg, mV and ns).

===================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
Row                  tt_3v3_27       ss_3v0_m40      ff_3v6_85       ss_3v0_85       ff_3v0_85       ff_3v6_m40      sf_3v0_m40      sf_3v6_85       fs_3v0_m40      fs_3v6_85       ss_bcs_3v0_m40  ff_wcs_3v6_85   ss_wcs_3v0_85
===================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
boost_peaking        13.97 (missed)  13.41 (missed)  12.79 (missed)  11.71 (missed)  10.34 (missed)  19.3 (missed)   17.36 (missed)  13.24 (missed)  14.97 (missed)  11.53 (missed)  22.97 (missed)  9.926 (missed)  9.767 (missed)
ea_gain              83.43           84.37           80.7            74.71           78.78           87.82           88.3            83.19           79.94           80.59           88.52           81.93           75.42
ea_ugbw              5.709           5.515           6.163           5.307           5.398           6.352           6.252           5.625           5.972           5.371           6.733           5.032           4.822
function             1.199 to 1.199  1.198 to 1.198  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.198 to 1.198  1.197 to 1.197
function_typical     1.199 to 1.199  1.198 to 1.198  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.198 to 1.198  1.197 to 1.197
ipd                  0.0002434       0.0001207       0.005416        0.0005371       0.003638        0.0005228       0.002048        0.002343        0.0001227       0.001221        0.0001305       0.005431        0.0005329
iq                   103.8           81.52           133.9 (missed)  115.1           112.1           94.27           93.05           118             91.26           115.6           108.3           101.1           100.5
load_release         1.288           1.274           1.294           1.313           1.309           1.262           1.268           1.302           1.27            1.307           1.268           1.31            1.327 (missed)
load_release_ring    1.199           1.199           1.199           1.199           1.199           1.199           1.2             1.199           1.199           1.199           1.199           1.199           1.199
load_rise            1.113           1.114           1.112           1.09            1.103           1.13            1.126           1.103           1.124           1.099           1.125           1.1             1.08
load_rise_ring       1.199           1.199           1.199           1.199           1.199           1.199           1.2             1.199           1.199           1.199           1.199           1.199           1.199
loop_gm              14.43           14.4            13.96           16.36           15.02           12.73           13.04           14.54           14              15.53           13.6            15.02           16.76
loop_pm              64.09           68.38           59.54           61.74           61.92           66.22           66.39           61.11           66.93           61.73           64.4            63.1            63.4
pd_comp_low          -0.01763        -0.01462        -0.01929        -0.01689        -0.01788        -0.01781        -0.01481        -0.01898        -0.01557        -0.01948        -0.01421        -0.01987        -0.0171
pd_fold_low          -0.02999        -0.02637        -0.03063        -0.02846        -0.02767        -0.03114        -0.02855        -0.03124        -0.02793        -0.0296         -0.02835        -0.02852        -0.02748
powerup_nodvdd       0.0003851       0.0003235       0.0004361       0.0004439       0.0003624       0.0002954       0.000307        0.0005205       0.0002558       0.0004485       0.0003223       0.0004376       0.0004449
powerup_ramp         9.859e-07       1.05e-06        1.02e-06        1.619e-06       1.199e-06       6.077e-07       9.64e-07        1.194e-06       7.772e-07       1.045e-06       1.05e-06        1.02e-06        1.619e-06
psrr                 78.44           77.56           77.09           76.16           77.4            78.04           79.41           76.03           78.77           76.12           79.38           74.11           75.45
ready_after_settle   0.3808          0.4244          0.2776          0.3573          0.2346          0.3285          0.5489          0.2474          0.5393          0.3026          0.4144          0.2374          0.2868
ref_ramp_start       5.428           5.938           5.281           5.615           5.25            5.951           5.838           5.199           5.942           5.237           6.055           5.147           5.574
ref_start            0.3937          0.4755          0.2855          0.2489          0.1723          0.4378          0.4151          0.3669          0.4219          0.3683          0.3362          0.4413          0.2238
vdd_good_fall        2.551           2.666           2.439           2.546           2.428           2.553           2.583           2.458           2.642           2.515           2.68            2.42            2.536
vdd_good_hysteresis  125.6           124.2           125.7           127.5           127.1           123             123.1           126.9           123.5           127.7           122.8           128.3           128.7
vdd_good_rise        2.676           2.79            2.564           2.673           2.556           2.676           2.706           2.585           2.765           2.643           2.803           2.548           2.665
vdd_good_start       30.09           36.38           27.67           39.64           25.73           22.09           26.99           27.93           33.9            32.98           55.35           23.59           36.3
vout_nominal         1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.2 to 1.2      1.199 to 1.2    1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199  1.199 to 1.199
wake                 0.5111          0.6267          0.3953          0.6938          0.5461          0.441           0.4616          0.5092          0.5117          0.5357          0.4772          0.584           0.7643
wake_dip             24.35 (missed)  14.37 (missed)  40.1 (missed)   15.35 (missed)  27.74 (missed)  27.09 (missed)  22.48 (missed)  30.03 (missed)  19.81 (missed)  27.41 (missed)  27.16 (missed)  24.91 (missed)  11.18 (missed)
wake_fast            0.5111          0.6267          0.3953          0.6938          0.5461          0.441           0.4616          0.5092          0.5117          0.5357          0.4772          0.584           0.7643
wake_overshoot       26.83           4.887           59.63           0.0005959       39.63           40.05           27.23           40.81           19.49           31.77           35.98           33.52           0.002623
wake_slow_clock      0.6754          0.7488          0.6407          0.6845          0.66            0.6939          0.7026          0.6737          0.7066          0.6801          0.6605          0.7157          0.7304
wake_stretch         0.5111          0.6267          0.3953          0.6938          0.5461          0.441           0.4616          0.5092          0.5117          0.5357          0.4772          0.584           0.7643
===================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============

The table marks a figure "missed" wherever it is outside its row's limit,
although some rows are set at one corner only. iq is limited at
tt_3v3_27 alone, as the specification sets it, so its figures elsewhere
(81.5 to 133.9 uA) are listed for the datasheet and miss nothing.
boost_peaking is open at every corner (failure note 20). The one miss of a
row that applies there is load_release at slow MOS with wcs passives,
3.0 V, 85 C, 1.327 V against 1.32 V, with load_rise at 1.080 V against
1.08 V at the same corner. Section 3.3 gives both with mismatch, and the
item is open in the list of pending rows. wake_dip misses at every corner,
11.2 to 40.1 mV against 10 mV, and is open too (failure note 27).

Every other row is met at every corner, the wake rows included. The wake
to 1% is 0.395 to 0.764 us at 20 MHz, longest at slow MOS with wcs
passives, 3.0 V, 85 C, and 0.641 to 0.749 us at 10 MHz, so wake_stretch
and wake_fast hold at every crossing. ready follows the 1% point by at
least 0.235 us (ff_3v0_85, no load). With no load vout overshoots its
final value by up to 59.6 mV at ff_3v6_85 (wake_overshoot, 120 mV). The
closest other margins are loop_pm at ff_3v6_85 with no load (59.5
degrees), loop_gm at ff_3v6_m40 and 5 mA (12.7 dB, after the feed-forward
capacitor of failure note 23), and ea_gain at ss_3v0_85 (74.7 dB), where
the 5 mA gate sits lowest. vdd_good_start is
slowest at ss_bcs_3v0_m40 (55 ns), where cap_cmim is at its largest. The
mismatch rows are run by ``signoff run`` at the corners they name and not
here. One operating point in this run needed ngspice's transient
fallback, ipd at sf_3v0_m40, whose figure (0.0020 uA) is ten times that of
the run before the fast wake (0.00017 uA) and still far under 1 uA. The
cause was not traced.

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
     - 1.976 V
     - 0.867 V
   * - ss_3v0_m40
     - 0.752 V
     - 0.725 V
     - 2.089 V
     - 0.892 V
   * - ff_3v6_85
     - 0.498 V
     - 1.277 V
     - 1.874 V
     - 0.843 V
   * - ss_3v0_85
     - 0.614 V
     - 0.448 V
     - 2.084 V
     - 0.808 V
   * - ff_3v0_85
     - 0.494 V
     - 0.711 V
     - 1.992 V
     - 0.836 V
   * - ff_3v6_m40
     - 0.631 V
     - 1.536 V
     - 1.862 V
     - 0.919 V
   * - sf_3v0_m40
     - 0.664 V
     - 0.872 V
     - 1.929 V
     - 0.907 V
   * - sf_3v6_85
     - 0.521 V
     - 1.236 V
     - 1.941 V
     - 0.836 V
   * - fs_3v0_m40
     - 0.726 V
     - 0.775 V
     - 1.997 V
     - 0.900 V
   * - fs_3v6_85
     - 0.582 V
     - 1.138 V
     - 2.010 V
     - 0.827 V
   * - ss_bcs_3v0_m40
     - 0.762 V
     - 0.679 V
     - 1.937 V
     - 0.894 V
   * - ff_wcs_3v6_85
     - 0.485 V
     - 1.341 V
     - 1.996 V
     - 0.845 V
   * - ss_wcs_3v0_85
     - 0.608 V
     - 0.479 V
     - 2.157 V
     - 0.810 V

The gate is at least 0.48 V below vdd at no load (ff_wcs_3v6_85) and the
stack keeps at least 0.45 V at 5 mA (ss_3v0_85). A 10 ns edge is faster
than the load-edge boost can follow, and vout then reaches 2.16 V on a
fall at slow MOS with wcs passives, 85 C, and 0.81 V on a rise at
ss_3v0_85. The datasheet gives 100 ns as the fastest load edge.

3.3 Load edges with mismatch
==========================================================================

The rows load_release_mismatch and load_rise_mismatch judge 20 mismatch
samples at ss_3v0_m40 in CI. The load_step bench was also run once with
20 samples at two other corners, outside CI, with the commands below, on
the circuits of commit 83d5828 (core extracted), before the fast wake.
They were not run again after it. The next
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
