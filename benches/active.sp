active: analog and reference power while converting
.include analog/adc_top.sp
.include benches/clock_edges.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

xclock clk_src 0 clock_edges
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 2.2u 0 2.205u {vdd})
ren en_src en 1k
vst st_src 0 {vdd}
rst st_src st 1k
vrstn rstn_src 0 pwl(0 0 0.3u 0 0.305u {vdd})
rrstn rstn_src rst_n 1k
vrefp refp_src 0 0.9
rrefp refp_src refp 1k
vrefn refn_src 0 0.3
rrefn refn_src refn 1k
vinp inp_src 0 0.725
rinp inp_src inp 1k
vinn inn_src 0 0.475
rinn inn_src inn 1k

xdut inp inn refp refn clk en st rst_n
+ dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy vdda vddd 0 adc_top

.control
save i(vdda) i(vrefp) i(vrefn) v(vdda)
* xspice devices would cut trtol to 1 and triple the time steps, so the analog default is kept
set xtrtol=7
tran 10n 46u 0 20n
meas tran idd avg i(vdda) from=30u to=46u
meas tran irefp avg i(vrefp) from=30u to=46u
meas tran irefn avg i(vrefn) from=30u to=46u
meas tran supply avg v(vdda) from=30u to=46u
let power_mw = (abs(idd) * supply + abs(irefp) * 0.9 + abs(irefn) * 0.3) * 1e3
let idd_ua = abs(idd) * 1e6
let iref_ua = (abs(irefp) + abs(irefn)) * 1e6
print power_mw idd_ua iref_ua
.endc
.end
