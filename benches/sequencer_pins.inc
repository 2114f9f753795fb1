* CLOCK, RESET AND COUNT PINS
vclk clk_source 0 pulse(0 {vddd} 25n 2n 2n 48n 100n)
rclk clk_source clk 1k
rrst rst_n vddd 10k
vcount6 count6 0 {vddd*(floor(cycles/64)-2*floor(cycles/128))}
vcount5 count5 0 {vddd*(floor(cycles/32)-2*floor(cycles/64))}
vcount4 count4 0 {vddd*(floor(cycles/16)-2*floor(cycles/32))}
vcount3 count3 0 {vddd*(floor(cycles/8)-2*floor(cycles/16))}
vcount2 count2 0 {vddd*(floor(cycles/4)-2*floor(cycles/8))}
vcount1 count1 0 {vddd*(floor(cycles/2)-2*floor(cycles/4))}
vcount0 count0 0 {vddd*(cycles-2*floor(cycles/2))}

* SEQUENCER
* The deck that includes this defines sequencer_model, the d_cosim image.
* One threshold and no band between in_low and in_high: an unknown state on a
* slow clock edge reads as a second rising edge in the Verilog.
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model to_level dac_bridge(out_low=0 out_high={vddd} t_rise=0.1n t_fall=0.1n)
ain [clk rst_n pd count6 count5 count4 count3 count2 count1 count0]
+ [clk_d rst_n_d pd_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d] to_logic
aseq [clk_d rst_n_d pd_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [kick_d fastchg_d ready_d] sequencer_model
aout [kick_d fastchg_d ready_d] [kick_raw fastchg_raw ready_raw] to_level
xkick_driver kick kick_raw vddd 0 sg13g2_buf_1
xfastchg_driver fastchg fastchg_raw vddd 0 sg13g2_buf_1
xready_driver ready ready_raw vddd 0 sg13g2_buf_1
cready ready 0 5f
