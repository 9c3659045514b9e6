* ---------------------------------------------------------------------------
* ldo_top.sp   regulator macro with its wake sequencer
* ---------------------------------------------------------------------------

.include sequencer.sp
.include ldo.sp

.subckt ldo_top vdd vss dvdd vref clk rst_n en ready vout
xseq dvdd vss clk rst_n en vdd_ok ready bias_en amp_en pass_en sequencer
xldo vdd vss dvdd vref en bias_en amp_en pass_en fb fb vout vdd_ok ldo

* wire loads
xw1 bias_en vss cparasitic c=5f
xw2 amp_en  vss cparasitic c=5f
xw3 pass_en vss cparasitic c=5f
xw4 vdd_ok  vss cparasitic c=5f
.ends ldo_top
