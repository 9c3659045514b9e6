* ---------------------------------------------------------------------------
* sequencer.sp   wake_seq in d_cosim with dvdd output buffers
* ---------------------------------------------------------------------------

.subckt sequencer dvdd vss clk rst_n en vdd_ok ready bias_en amp_en pass_en

* ---------------------------------------------------------------------------
* Input cells
* ---------------------------------------------------------------------------

xin_clk    clk_b    clk    dvdd vss sg13g2_buf_1
xin_rst    rst_n_b  rst_n  dvdd vss sg13g2_buf_1
xin_en     en_b     en     dvdd vss sg13g2_buf_1
xin_vddok  vdd_ok_b vdd_ok dvdd vss sg13g2_buf_1

xc_clk_b    clk_b    vss cparasitic c=2f
xc_rst_n_b  rst_n_b  vss cparasitic c=2f
xc_en_b     en_b     vss cparasitic c=2f
xc_vdd_ok_b vdd_ok_b vss cparasitic c=2f

* ---------------------------------------------------------------------------
* Inputs to the event domain
* ---------------------------------------------------------------------------

* One threshold at mid-rail, so a slow edge never shows the logic an unknown
aclk   [clk_b rst_n_b en_b vdd_ok_b] [clk_d rst_n_d en_d vdd_ok_d] sequencer_in
.model sequencer_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}

* ---------------------------------------------------------------------------
* wake_seq (Icarus)
* ---------------------------------------------------------------------------

* The first node of each vector is its most significant bit
alogic [vdd_ok_d en_d rst_n_d clk_d] [ready_d pass_en_d amp_en_d bias_en_d] wake_seq_icarus

* The build follows the deck's large_cap when the deck is read: the
* large-capacitor variant counts its own, longer release (make rtl).
.param seq_large={large_cap}
.if (seq_large == 1)
.model wake_seq_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_seq_large.vvp"]
.else
.model wake_seq_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_seq.vvp"]
.endif

* ---------------------------------------------------------------------------
* Outputs at dvdd
* ---------------------------------------------------------------------------

* An output is unknown until the first clock edge clears the state, and
* out_undef low keeps the enables off through that time instead of mid-rail.
aout   [ready_d pass_en_d amp_en_d bias_en_d] [ready_a pass_en_a amp_en_a bias_en_a] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={dvdd} out_undef=0

xbuf_ready   ready   ready_a   dvdd vss sg13g2_buf_2
xbuf_pass    pass_en pass_en_a dvdd vss sg13g2_buf_2
xbuf_amp     amp_en  amp_en_a  dvdd vss sg13g2_buf_2
xbuf_bias    bias_en bias_en_a dvdd vss sg13g2_buf_2

* Wire loads
xc_ready_a   ready_a   vss cparasitic c=2f
xc_pass_en_a pass_en_a vss cparasitic c=2f
xc_amp_en_a  amp_en_a  vss cparasitic c=2f
xc_bias_en_a bias_en_a vss cparasitic c=2f

.ends sequencer
