int1_agree: first integrator on a recorded input and bitstream, for the model comparison
.include analog/int1.sp
.include analog/int2.sp
.include tests/cases/int1_agree_sources.sp
.include benches/clock_edges.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

xclock clk_src 0 clock_edges
rclk clk_src clk 1k
* starts powered down, so the operating point is the sleep state and every latch is defined
ven en_src 0 pwl(0 0 2.2u 0 2.205u {vdd})
ren en_src en 1k
vrefp refp_src 0 0.9
rrefp refp_src refp 1k
vrefn refn_src 0 0.3
rrefn refn_src refn 1k

* recorded input and controls through their pins
rinp inp_src inp 1k
rinn inn_src inn 1k
rrst rst_src rst_pin 1k
rchop chop_src chop_pin 1k
rplus plus_src plus_pin 1k

* reset and chop through kit cells, as in digital
xdrive_rst rst rst_pin vddd 0 sg13g2_buf_2
xdrive_chop chop chop_pin vddd 0 sg13g2_buf_2

* dac selects from the recorded decision, gated by p2d as in the comparator
xdrive_plus plus plus_pin vddd 0 sg13g2_buf_2
xminus minus plus vddd 0 sg13g2_inv_1
xselect_pb dpb plus p2d vddd 0 sg13g2_nand2_2
xselect_p dp dpb vddd 0 sg13g2_inv_2
xselect_nb dnb minus p2d vddd 0 sg13g2_nand2_2
xselect_n dn dnb vddd 0 sg13g2_inv_2

xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xclk clk en rst chop vbp vbn enb p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb vdda 0 clockgen
xint1 inp inn refp refn v1p v1n vbp vbpc vbnc
+ p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb dp dpb dn dnb enb vdda 0 int1
xint2 v1p v1n refp refn v2p v2n vbp vbpc vbnc
+ p1e p1d p1db p2e p2d p2db pr prb dp dpb dn dnb enb vdda 0 int2

* wiring
cw_rst rst 0 2f
cw_chop chop 0 2f
cw_plus plus 0 2f
cw_minus minus 0 2f
cw_dp dp 0 10f
cw_dpb dpb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f

* in sleep the nodes behind the power-down headers are held only by leakage, and at ss the
* operating point found none for them without 100 Gohm to ground on every node (int1_step)
.option rshunt=1e11

.control
save v(v1p) v(v1n) v(p1e)
tran 10n 223.8u 20u 20n
set wr_singlescale
set wr_vecnames
let v1p = v(v1p)
let v1n = v(v1n)
let p1e = v(p1e)
wrdata trace.txt v1p v1n p1e
rusage all
.endc
.end
