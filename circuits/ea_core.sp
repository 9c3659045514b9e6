* ---------------------------------------------------------------------------
* ea_core.sp   error amplifier with its cascode bias
* ---------------------------------------------------------------------------

.subckt ea_core vdd vss iref amp_en amp_en_b inp inn out comp
xbias vdd vss iref amp_en amp_en_b vbp_tail vbp_cas vbn_cas vbn_sink bias_cascode
xamp  vdd vss amp_en_b vbp_tail vbp_cas vbn_cas vbn_sink inp inn out comp ea_fc
.ends ea_core
