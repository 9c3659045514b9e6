* ---------------------------------------------------------------------------
* ldo.sp   analog top: shifters, reference, amplifier, pass stage
* ---------------------------------------------------------------------------
* fb and inn are separate pins so that the loop bench can open the loop at
* the amplifier input. Every other user ties them together.

.subckt ldo vdd vss dvdd vref en_in bias_in amp_in pass_in fb inn vout vdd_ok

* level shifters
xls_en   dvdd vdd vss en_in   en_vdd  en_vdd_b  level_up
xls_bias dvdd vdd vss bias_in bias_en bias_en_b level_up
xls_amp  dvdd vdd vss amp_in  amp_en  amp_en_b  level_up
xls_pass dvdd vdd vss pass_in pass_en pass_en_b level_up

* reference, soft start, amplifier, pass stage
xref  vdd vss bias_en bias_en_b iref ibst iramp ref_beta
xss   vdd vss vref iramp comp vout bias_en bias_en_b pass_en pass_en_b vref_ss ramp soft_start
xea   vdd vss iref amp_en amp_en_b vref_ss inn gate comp ea_core
xpass vdd vss gate comp fb vout bias_en bias_en_b pass_en pass_en_b vref_ss ibst ramp pass_stage

* large-capacitor variant, chosen when the deck is read
.param bank={large_cap}
.if (bank == 1)
xout  vdd vss vout comp vref_ss iramp ramp bias_en amp_en_b pass_en_b out_cap
.endif

* vdd-good detector, back to dvdd
xgood vdd vss vref en_vdd en_vdd_b ok_vdd vdd_good
xok   dvdd vss ok_vdd vdd_ok level_down

* wire loads
xw1 iref vss cparasitic c=20f
xw2 gate vss cparasitic c=30f
xw3 comp vss cparasitic c=30f
xw4 inn  vss cparasitic c=10f
xw5 vref_ss vss cparasitic c=10f
xw6 ibst vss cparasitic c=20f
xw7 ok_vdd vss cparasitic c=5f
xw8 iramp vss cparasitic c=10f
xw9 ramp vss cparasitic c=10f

.ends ldo
