int1_step: first integrator settling to a full-scale step
.include analog/int1.sp
.include analog/int2.sp
.include benches/clock_edges.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* pins through their source impedance
xclock cycles 0 clock_edges
* the high phase that starts at 12.5 us is held until 15 us, and the integrator's value at
* its end is the final value that the settling is judged against, so that a slow doublet shows
bclk clk_src 0 v = (time > 12.7u && time < 15u) ? vdd : v(cycles)
rclk clk_src clk 1k
* starts powered down, so the operating point is the sleep state and every latch is defined
ven en_src 0 pwl(0 0 0.2u 0 0.205u {vdd})
ren en_src en 1k
vrefp refp_src 0 0.9
rrefp refp_src refp 1k
vrefn refn_src 0 0.3
rrefn refn_src refn 1k

* full-scale negative input against a +1 dac gives a1 (vin + vref) = 0.24 v
vinp inp_src 0 0.3
rinp inp_src inp 1k
vinn inn_src 0 0.9
rinn inn_src inn 1k

* reset every phi1 and force the dac through kit cells
xhi high vddd 0 sg13g2_tiehi
xlo low vddd 0 sg13g2_tielo
xbrst rst high vddd 0 sg13g2_buf_2
xbchop chop low vddd 0 sg13g2_buf_2
xbforce force high vddd 0 sg13g2_buf_2

xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xclk clk en rst chop vbp vbn enb p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb vdda 0 clockgen
xint1 inp inn refp refn v1p v1n vbp vbpc vbnc
+ p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb dp dpb dn dnb enb vdda 0 int1
xint2 v1p v1n refp refn v2p v2n vbp vbpc vbnc
+ p1e p1d p1db p2e p2d p2db pr prb dp dpb dn dnb enb vdda 0 int2
xcmp v2p v2n p1e p2d force y dp dpb dn dnb enb vdda 0 comparator

* in sleep the nodes behind the power-down headers are held only by leakage, and at ss and
* 1.2 V the operating point found none for them. 100 Gohm to ground on every node fixes them
* and moves no figure of this bench.
.option rshunt=1e11

.control
save v(v1p) v(v1n) v(v2p) v(v2n) v(p2e)
tran 1n 15.1u 9u 2n
set wr_singlescale
set wr_vecnames
let v1p = v(v1p)
let v1n = v(v1n)
let v2p = v(v2p)
let v2n = v(v2n)
let p2e = v(p2e)
wrdata step.txt v1p v1n v2p v2n p2e
.endc
.end
