wake: sequenced wake of the regulator from the en edge, 1 mA
* ---------------------------------------------------------------------------
* wake.sp   sequenced wake, settling time and output at ready
* ---------------------------------------------------------------------------

.include ../circuits/ldo_top.sp

.param iload=0.001
.param fclk=20e6
.param large_cap=0

* The variant's ready comes 40 cycles after pass_en, 4.7 us after en at
* 10 MHz, and the run must reach past it.
.csparam tstop={2.5u + large_cap * 30 / fclk}

* ---------------------------------------------------------------------------
* Supplies, reference, control
* ---------------------------------------------------------------------------
* rst_n starts high and pulses low: the cosim outputs are unknown until the
* logic sees a reset edge, and a reset held low from time 0 has none.
* en rises 2 ns after a clock edge at 10 and 20 MHz, which the synchroniser
* just misses, so the wake includes its longest wait.

vvdd    vdd    0  {vdd}
vdvdd   dvdd   0  {dvdd}
vref    vref0  0  0.6
rref    vref0  vref  1k

vclk    clk0   0  pulse(0 {dvdd} 0 1n 1n {0.5/fclk - 1n} {1/fclk})
vrst    rst0   0  pwl(0 {dvdd} 20n {dvdd} 21n 0 80n 0 81n {dvdd})
ven     en0    0  pwl(0 0 202n 0 203n {dvdd})

* host drivers
rclk    clk0   clk    500
rrst    rst0   rst_n  500
ren     en0    en     500
cclk    clk    0  0.5p
crst    rst_n  0  0.5p
cen     en     0  0.5p

xtop    vdd 0 dvdd vref clk rst_n en ready vout  ldo_top

* ---------------------------------------------------------------------------
* Load
* ---------------------------------------------------------------------------

* The sink needs 100 mV of headroom, like the front end it stands for, so it
* does not pull vout below ground through the discharge switch before release.
bload   vout   0  i = {iload} * min(1, max(v(vout), 0) / 0.1)
cload   vout   0  10p

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* The waveform goes to wake.txt for scripts/settle.py, which prints the
* settling figures. The enable edges are printed here for the phase lengths.
* The step limit is 0.5 ns because the overshoot at pass release still moved
* by 80 mV from a 2 ns to a 0.25 ns step; 0.5 ns and 0.25 ns agree within 5 mV.

* Every node gets 1 TOhm to ground, because with the blocks disabled the
* operating point failed in some samples and under the soft-start fault.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(dvdd) v(en) v(ready) v(vout) v(xtop.bias_en) v(xtop.amp_en) v(xtop.pass_en)
tran 0.5n $&tstop 0 0.5n

wrdata wake.txt v(en) v(ready) v(vout) v(xtop.bias_en) v(xtop.amp_en) v(xtop.pass_en)

* enable edges after en
let half_dvdd = v(dvdd)[0] / 2
meas tran edge_en   when v(en)=$&half_dvdd rise=1
meas tran edge_bias when v(xtop.bias_en)=$&half_dvdd rise=1
meas tran edge_amp  when v(xtop.amp_en)=$&half_dvdd rise=1
meas tran edge_pass when v(xtop.pass_en)=$&half_dvdd rise=1
meas tran edge_rdy  when v(ready)=$&half_dvdd rise=1

let t_bias_us  = (edge_bias - edge_en) * 1e6
let t_amp_us   = (edge_amp - edge_en) * 1e6
let t_pass_us  = (edge_pass - edge_en) * 1e6
let t_ready_us = (edge_rdy - edge_en) * 1e6
print t_bias_us t_amp_us t_pass_us t_ready_us
.endc

.end
