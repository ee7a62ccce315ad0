powerdown: analog supply current with enable low and the clock running
.include analog/adc_top.sp
.include benches/clock_edges.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

xclock clk_src 0 clock_edges
rclk clk_src clk 1k
ven en_src 0 0
ren en_src en 1k
vst st_src 0 0
rst st_src st 1k
vrstn rstn_src 0 {vdd}
rrstn rstn_src rst_n 1k
vrefp refp_src 0 0.9
rrefp refp_src refp 1k
vrefn refn_src 0 0.3
rrefn refn_src refn 1k

* full-scale input, so the sensor would see any path through the chopper
vinp inp_src 0 0.9
rinp inp_src inp 1k
vinn inn_src 0 0.3
rinn inn_src inn 1k

xdut inp inn refp refn clk en st rst_n
+ dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy vdda vddd 0 adc_top

* KLU: with the sparse solver the operating point of the sleeping converter fails at
* slow_mos_fast_rc (every node NaN after gmin and source stepping); with KLU it converges
.option klu

.control
save i(vdda) i(vrefp) i(vrefn) i(vinp) i(vinn)
tran 10n 20u 0 20n
meas tran idd avg i(vdda) from=10u to=20u
meas tran irefp avg i(vrefp) from=10u to=20u
meas tran irefn avg i(vrefn) from=10u to=20u
meas tran iinp avg i(vinp) from=10u to=20u
meas tran iinn avg i(vinn) from=10u to=20u
let idd_ua = abs(idd) * 1e6
let iref_na = (abs(irefp) + abs(irefn)) * 1e9
let iin_na = (abs(iinp) + abs(iinn)) * 1e9
print idd_ua iref_na iin_na
.endc
.end
