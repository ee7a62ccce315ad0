.subckt digital clk en st rst_n y rst chop force dout19 dout18 dout17 dout16 dout15
+ dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2
+ dout1 dout0 drdy vddd vss

* input thresholds at half supply
ainputs [%vd(clk vss) %vd(en vss) %vd(st vss) %vd(rst_n vss) %vd(y vss)]
+ [clk_d en_d st_d rst_n_d y_d] pin_threshold
.model pin_threshold adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p

* sequencer
* d_cosim takes the module's ports in declaration order, inputs then outputs and
* buses most significant bit first, so these lists follow logic/sequencer.sv.
asequencer [clk_d en_d st_d rst_n_d y_d]
+ [rst_d chop_d force_d dout19_d dout18_d dout17_d dout16_d dout15_d dout14_d dout13_d
+ dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d
+ dout2_d dout1_d dout0_d drdy_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/logic/sequencer.vvp"]

* output levels
aoutputs [rst_d chop_d force_d dout19_d dout18_d dout17_d dout16_d dout15_d dout14_d
+ dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d
+ dout3_d dout2_d dout1_d dout0_d drdy_d]
+ [%vd(rst_l vss) %vd(chop_l vss) %vd(force_l vss) %vd(dout19 vss) %vd(dout18 vss)
+ %vd(dout17 vss) %vd(dout16 vss) %vd(dout15 vss) %vd(dout14 vss)
+ %vd(dout13 vss) %vd(dout12 vss) %vd(dout11 vss) %vd(dout10 vss)
+ %vd(dout9 vss) %vd(dout8 vss) %vd(dout7 vss) %vd(dout6 vss) %vd(dout5 vss)
+ %vd(dout4 vss) %vd(dout3 vss) %vd(dout2 vss) %vd(dout1 vss) %vd(dout0 vss)
+ %vd(drdy vss)] logic_level
.model logic_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n

* controls of the analog blocks through kit cells
* dout and drdy leave the block straight from the bridges, because 84 more
* devices would double the cost of every newton step in a conversion
xdrive_rst rst rst_l vddd vss sg13g2_buf_2
xdrive_chop chop chop_l vddd vss sg13g2_buf_2
xdrive_force force force_l vddd vss sg13g2_buf_2

* wiring
cw_rst rst_l vss 2f
cw_chop chop_l vss 2f
cw_force force_l vss 2f
.ends
