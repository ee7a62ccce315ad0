* converter top level
.include analog/int1.sp
.include analog/int2.sp
.include analog/digital.sp

.subckt adc_top inp inn refp refn clk en st rst_n
+ dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy vdda vddd vss

xbias en enb vbp vbpc vbnc vbn vdda vss bias
xclk clk en rst chop vbp vbn enb p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb vdda vss clockgen

xint1 inp inn refp refn v1p v1n vbp vbpc vbnc
+ p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb dp dpb dn dnb enb vdda vss int1
xint2 v1p v1n refp refn v2p v2n vbp vbpc vbnc
+ p1e p1d p1db p2e p2d p2db pr prb dp dpb dn dnb enb vdda vss int2
xcmp v2p v2n p1e p2d force y dp dpb dn dnb enb vdda vss comparator

xdig clk en st rst_n y rst chop force
+ dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy vddd vss digital

* wire estimates between blocks
cw_v1p v1p vss 10f
cw_v1n v1n vss 10f
cw_v2p v2p vss 10f
cw_v2n v2n vss 10f
cw_vbp vbp vss 10f
cw_vbpc vbpc vss 10f
cw_vbnc vbnc vss 10f
cw_vbn vbn vss 10f
cw_enb enb vss 10f
cw_p1e p1e vss 10f
cw_p1d p1d vss 10f
cw_p1db p1db vss 10f
cw_p1s p1s vss 10f
cw_p1sb p1sb vss 10f
cw_p1x p1x vss 10f
cw_p1xb p1xb vss 10f
cw_p2e p2e vss 10f
cw_p2d p2d vss 10f
cw_p2db p2db vss 10f
cw_pr pr vss 10f
cw_prb prb vss 10f
cw_dp dp vss 10f
cw_dpb dpb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
cw_y y vss 10f
cw_force force vss 10f
cw_rst rst vss 10f
cw_chop chop vss 10f
.ends adc_top
