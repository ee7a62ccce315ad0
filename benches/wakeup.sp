wakeup: enable to bias and integrator common modes settled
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
vinp inp_src 0 0.65
rinp inp_src inp 1k
vinn inn_src 0 0.55
rinn inn_src inn 1k

xdut inp inn refp refn clk en st rst_n
+ dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy vdda vddd 0 adc_top
cload_drdy drdy 0 10f

.control
save v(clk) v(en) v(refp) v(refn) v(xdut.xbias.ra) v(xdut.xbias.rb) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
* xspice devices would cut trtol to 1 and triple the time steps, so the analog default is kept
set xtrtol=7
tran 10n 40u 0 10n
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let en = v(en)
let vr = v(xdut.xbias.ra) - v(xdut.xbias.rb)
let cm1 = (v(xdut.v1p) + v(xdut.v1n)) / 2
let cm2 = (v(xdut.v2p) + v(xdut.v2n)) / 2
* both sc-cmfb loops refresh from refp and refn, so the pins' midpoint is the target of both
let cmref = (v(refp) + v(refn)) / 2
wrdata wake.txt clk en vr cm1 cm2 cmref
.endc
.end
