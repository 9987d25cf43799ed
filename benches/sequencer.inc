* sequencer in the loop: Icarus through d_cosim, bridged to the shifter inputs
* each deck drives seq_start_s and seq_test_s itself, changing them mid-cycle (odd multiples of 100 ns)

* clock and reset
vseq_clk seq_clk_s 0 pulse(0 {vddd} 0 2n 2n 98n 200n)
vseq_rstn seq_rstn_s 0 pwl(0 0 100n 0 102n {vddd})
rseq_clk seq_clk_s seq_clk_a 1k
rseq_rstn seq_rstn_s seq_rstn_a 1k
rseq_start seq_start_s seq_start_a 1k
rseq_test seq_test_s seq_test_a 1k
aseq_in [seq_clk_a seq_rstn_a seq_start_a seq_test_a] [seq_clk seq_rstn seq_start seq_test] seq_adc
.model seq_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}

* the sequencer, whose build each deck names as the model seq_rtl; port order follows the module's declaration
aseq [seq_clk seq_rstn seq_start seq_test]
+ [seq_en seq_sel seq_rst seq_tx seq_selt seq_rstt seq_shr seq_shs seq_busy seq_valid] seq_rtl

* outputs at vddd levels
aseq_out [seq_en seq_sel seq_rst seq_tx seq_selt seq_rstt seq_shr seq_shs seq_busy seq_valid]
+ [seq_en_a seq_sel_a seq_rst_a seq_tx_a seq_selt_a seq_rstt_a seq_shr_a seq_shs_a BUSY VALID] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=2n t_fall=2n
rseq_en seq_en_a EN_I 1k
rseq_sel seq_sel_a SEL_I 1k
rseq_rst seq_rst_a RST_I 1k
rseq_tx seq_tx_a TX_I 1k
rseq_selt seq_selt_a SELT_I 1k
rseq_rstt seq_rstt_a RSTT_I 1k
rseq_shr seq_shr_a SHR_I 1k
rseq_shs seq_shs_a SHS_I 1k
