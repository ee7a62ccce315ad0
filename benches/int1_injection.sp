int1_injection: differential charge left on the first sampling capacitors with zero input
.include analog/int1.sp
.include analog/int2.sp
.include benches/clock_edges.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* pins through their source impedance
xclock clk_src 0 clock_edges
rclk clk_src clk 1k
* starts powered down, so the operating point is the sleep state and every latch is defined
ven en_src 0 pwl(0 0 2.2u 0 2.205u {vdd})
ren en_src en 1k
vrefp refp_src 0 0.9
rrefp refp_src refp 1k
vrefn refn_src 0 0.3
rrefn refn_src refn 1k

* zero differential input at the 0.6 V common mode
vinp inp_src 0 0.6
rinp inp_src inp 1k
vinn inn_src 0 0.6
rinn inn_src inn 1k

* reset every phi1 and the dac forced, through kit cells
* chop rises 4 ns after the falling clock edge at 9 us, as the sequencer moves it
xhi high vddd 0 sg13g2_tiehi
xbrst rst high vddd 0 sg13g2_buf_2
xbforce force high vddd 0 sg13g2_buf_2
vchop chop_src 0 pwl(0 0 9.004u 0 9.005u {vdd})
rchop chop_src chop_in 1k
xbchop chop chop_in vddd 0 sg13g2_buf_2

xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xclk clk en rst chop vbp vbn enb p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb vdda 0 clockgen
xint1 inp inn refp refn v1p v1n vbp vbpc vbnc
+ p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb dp dpb dn dnb enb vdda 0 int1
xint2 v1p v1n refp refn v2p v2n vbp vbpc vbnc
+ p1e p1d p1db p2e p2d p2db pr prb dp dpb dn dnb enb vdda 0 int2
xcmp v2p v2n p1e p2d force y dp dpb dn dnb enb vdda 0 comparator

* in sleep the nodes behind the power-down headers are held only by leakage, as in int1_step
.option rshunt=1e11

.control
set num_threads=1
save vdda p2e xint1.xsc.tp xint1.xsc.bp xint1.xsc.tn xint1.xsc.bn
tran 1n 12.6u 0 10n

* both plates of each sampling capacitor float between the delayed phi1 edge and p2e,
* so the charge is read as p2e starts to rise, before its switches conduct
* straight input in the cycles from 6 to 8 us, crossed from 10 to 12 us
let start = 0.1*v(vdda)[0]
let sampled = (v(xint1.xsc.tp)-v(xint1.xsc.bp))-(v(xint1.xsc.tn)-v(xint1.xsc.bn))
let straight = 0
let crossed = 0
foreach cycle 6 7 8 10 11 12
  let t = $cycle*1e-6
  let left = 1
  meas tran left find sampled when v(p2e)=$&start rise=1 td=$&t
  echo "sampled_v_$cycle = $&left"
  if $cycle < 9
    let straight = straight + left/3
  else
    let crossed = crossed + left/3
  end
end
let injection_straight_mv = 1e3*straight
let injection_crossed_mv = 1e3*crossed
let injection_offset_abs_mv = max(abs(injection_straight_mv), abs(injection_crossed_mv))
let injection_residue_uv = 1e6*(straight-crossed)/2
echo "injection_straight_mv = $&injection_straight_mv"
echo "injection_crossed_mv = $&injection_crossed_mv"
echo "injection_offset_abs_mv = $&injection_offset_abs_mv"
echo "injection_residue_uv = $&injection_residue_uv"
.endc
.end
