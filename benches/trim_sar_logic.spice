* trim_sar co-simulated in Icarus

* trim_sar held in reset until reset_at, enabled from the start, no fuses blown; its image
* trim_sar_cosim.vvp is compiled into the run folder
.param reset_at=107.65625n
vsarreset sar_reset_n 0 pwl(0 0 {reset_at} 0 {reset_at + 0.2n} {vdd})
vsarenable sar_enable 0 {vdd}
vsarfuse sar_fuse 0 0
asarinputs [clk sar_reset_n sar_enable too_long sar_fuse sar_fuse sar_fuse sar_fuse sar_fuse] [d_clk d_reset_n d_enable d_too_long d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0] sar_adc
asar [d_clk d_reset_n d_enable d_too_long d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0] [d_sar_trim4 d_sar_trim3 d_sar_trim2 d_sar_trim1 d_sar_trim0 d_sar_half d_sar_code4 d_sar_code3 d_sar_code2 d_sar_code1 d_sar_code0 d_sar_done] sar_logic
asaroutputs [d_sar_trim4 d_sar_trim3 d_sar_trim2 d_sar_trim1 d_sar_trim0 d_sar_half d_sar_code4 d_sar_code3 d_sar_code2 d_sar_code1 d_sar_code0 d_sar_done] [sar_trim4 sar_trim3 sar_trim2 sar_trim1 sar_trim0 sar_half sar_code4 sar_code3 sar_code2 sar_code1 sar_code0 sar_done] sar_dac
.model sar_adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
.model sar_logic d_cosim simulation="ivlng" sim_args=["trim_sar_cosim.vvp"] delay=0.1n
.model sar_dac dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
