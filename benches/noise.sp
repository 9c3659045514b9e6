noise: output noise density and integrated noise, 1 mA, enables held high
* ---------------------------------------------------------------------------
* noise.sp   output noise from .noise, 10 Hz to 10 MHz
* ---------------------------------------------------------------------------

.include ../circuits/ldo.sp

.param iload=0.001
.param large_cap=0

* supplies, reference, enables
* The reference is taken as quiet, so the figures are the regulator's own.
vvdd   vdd   0 {vdd} ac 1
vdvdd  dvdd  0 {dvdd}
vref   vref0 0 0.6
rref   vref0 vref 1k
xldo   vdd 0 dvdd vref dvdd dvdd dvdd dvdd fb fb vout vdd_ok ldo

* load
iload  vout 0 {iload}
cload  vout 0 10p

.control
noise v(vout) vvdd dec 20 10 10meg
setplot noise1
* 20 points a decade from 10 Hz, so 10 kHz is point 60
let f_10k = frequency[60]
let noise_10k_nv = onoise_spectrum[60] * 1e9
print f_10k
setplot noise2
let noise_rms_uv = onoise_total * 1e6
print noise_rms_uv
setplot noise1
print noise_10k_nv
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum

* resistors off the output path
* The boost's fb_copy bias and the detector's divider carry no signal to
* vout, so their thermal noise is read at their own nodes, at 10 kHz.
noise v(xldo.xpass.fb_copy, fb) vvdd lin 2 10k 11k
setplot noise3
let fb_copy_10k_nv = onoise_spectrum[0] * 1e9
print fb_copy_10k_nv
noise v(xldo.xgood.tap) vvdd lin 2 10k 11k
setplot noise5
let tap_10k_nv = onoise_spectrum[0] * 1e9
print tap_10k_nv
.endc

.end
