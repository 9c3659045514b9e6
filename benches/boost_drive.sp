boost_drive: gate current of the load-edge boost on 30 mV steps of vout
* ---------------------------------------------------------------------------
* boost_drive.sp   pass stage alone, vout and gate held by sources
* ---------------------------------------------------------------------------
* Three copies of the pass stage, each on its own vdd source. vout steps by
* 30 mV in 10 ns, up in the first copy and down in the second, with the gate
* held where that direction matters most (near full load for the pull-up,
* near no load for the pull-down), and vref_ss at 0.6 V. The third copy
* holds the gate at vdd, so that its vdd current is the boost's own.

.param large_cap=0
.param step=0.03

* ---------------------------------------------------------------------------
* Copies
* ---------------------------------------------------------------------------

vdd_up   vdd_up   0  {vdd}
vgate_up gate_up  0  {vdd - 2.0}
vout_up  vout_up  0  pwl(0 1.2 2u 1.2 2.01u {1.2 + step})
vcomp_up comp_up  0  0.3
vref_up  ref_up   0  0.6
iref_up  ibst_up  0  1u
xup      vdd_up 0 gate_up comp_up fb_up vout_up vdd_up 0 vdd_up 0 ref_up ibst_up 0 pass_stage

vdd_dn   vdd_dn   0  {vdd}
vgate_dn gate_dn  0  {vdd - 0.6}
vout_dn  vout_dn  0  pwl(0 1.2 2u 1.2 2.01u {1.2 - step})
vcomp_dn comp_dn  0  0.3
vref_dn  ref_dn   0  0.6
iref_dn  ibst_dn  0  1u
xdn      vdd_dn 0 gate_dn comp_dn fb_dn vout_dn vdd_dn 0 vdd_dn 0 ref_dn ibst_dn 0 pass_stage

vdd_st   vdd_st   0  {vdd}
vout_st  vout_st  0  1.2
vcomp_st comp_st  0  0.3
vref_st  ref_st   0  0.6
iref_st  ibst_st  0  1u
xst      vdd_st 0 vdd_st comp_st fb_st vout_st vdd_st 0 vdd_st 0 ref_st ibst_st 0 pass_stage

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* The peaks are read from the end of the step, after the current through the
* loop and output capacitors has stopped.

.control
save i(vgate_up) i(vgate_dn) i(vdd_st)
tran 0.2n 3u 0 0.2n
meas tran up_rest avg i(vgate_up) from=1.5u to=2u
meas tran up_max max i(vgate_up) from=2.012u to=3u
meas tran down_rest avg i(vgate_dn) from=1.5u to=2u
meas tran down_min min i(vgate_dn) from=2.012u to=3u
meas tran vdd_rest avg i(vdd_st) from=1.5u to=2u
let pull_up_ua = (up_max - up_rest) * 1e6
let pull_down_ua = (down_rest - down_min) * 1e6
let standing_ua = -vdd_rest * 1e6
print pull_up_ua pull_down_ua standing_ua
.endc

.end
