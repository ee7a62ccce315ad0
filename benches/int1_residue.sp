int1_residue: reset residues of both integrators for the behavioural model
.include analog/int1.sp
.include analog/int2.sp
.include benches/clock_edges.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* pins through their source impedance
xclock clk_src 0 clock_edges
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
set num_threads=1
save vdda v1p v1n v2p v2n p2e
* keep the 2 ns largest step of int1_step, because 10 ns moved the first residue by 2.7 uV at slow
tran 1n 11.1u 9u 2n

* residues 2 ns before p2e reaches half the supply, in the cycles from 9 and 10 us
let half = v(vdda)[0]/2
let first = v(v1p)-v(v1n)
let second = v(v2p)-v(v2n)
let found = 0
let residue1 = 0
let residue2 = 0
foreach cycle 9 10
  let t = $cycle*1e-6 + 0.4e-6
  let edge = -1
  meas tran edge when v(p2e)=$&half rise=1 td=$&t
  if edge > 0
    let before = edge - 2e-9
    * a failed meas keeps its old value, so a value left at 1e9 means the read failed
    let value1 = 1e9
    meas tran value1 find first at=$&before
    let value2 = 1e9
    meas tran value2 find second at=$&before
    if abs(value1) < 1 & abs(value2) < 1
      let found = found + 1
      let residue1 = residue1 + value1/2
      let residue2 = residue2 + value2/2
    end
  end
end

* a p2e edge or a value that was not read leaves no residue
if found = 2
  let int1_reset_residue_uv = 1e6*residue1
  let int2_reset_residue_uv = 1e6*residue2
  echo "int1_reset_residue_uv = $&int1_reset_residue_uv"
  echo "int2_reset_residue_uv = $&int2_reset_residue_uv"
end
.endc
.end
