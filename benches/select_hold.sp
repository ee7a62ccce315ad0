select_hold: dac select held through the delayed phase 2 at the start of each half
.include analog/adc_top.sp
.include benches/clock_edges.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

xclock clk_src 0 clock_edges
rclk clk_src clk 1k
* starts powered down, so the operating point is the sleep state and every latch is defined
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

* -0.46 v ends half a on y = 0, so force turns a -1 select into +1 at the start of half b.
* the wake-up's forced +1 leaves the second integrator below the threshold, so the decision of
* cycle 0 of half a is y = 0 and force turns +1 into -1 at the end of that cycle.
vinp inp_src 0 0.37
rinp inp_src inp 1k
vinn inn_src 0 0.83
rinn inn_src inn 1k

xdut inp inn refp refn clk en st rst_n
+ dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy vdda vddd 0 adc_top
cload_drdy drdy 0 10f

.control
set num_threads=1
save v(vdda) v(xdut.rst) v(xdut.y) v(xdut.p1e) v(xdut.p2e) v(xdut.p2d) v(xdut.dp) v(xdut.dn)
+ v(xdut.xint1.xsc.bp) v(xdut.xint1.xsc.bn)
* xspice devices would cut trtol to 1 and triple the time steps, so the analog default is kept
set xtrtol=7
* wake-up, half a and the first three cycles of half b
tran 10n 58u 0 20n

let supply = v(vdda)[0]
let half = supply / 2

* half starts
* rst falls on the edge that ends cycle 0 of each half
let start_a = -1
let start_b = -1
meas tran start_a when v(xdut.rst)=$&half fall=1
meas tran start_b when v(xdut.rst)=$&half fall=2
let start_a = start_a - 1u
let start_b = start_b - 1u

* decisions that make the select differ from the forced +1
* y = 0 in cycle 0 of half a, and in the last cycle of half a
let moment = start_a + 0.7u
let decision_a = 9
meas tran decision_a find v(xdut.y) at=$&moment
let moment = start_b - 0.3u
let decision_last = 9
meas tran decision_last find v(xdut.y) at=$&moment

* lowest floating bottom plate of cs1
* read while p1e and p2e are both low, from phi2 of the cycle before each half to the end
* of its cycle 2, so the dip of the normal charge transfer through p2e is left out
let plate_p = v(xdut.xint1.xsc.bp)
let plate_n = v(xdut.xint1.xsc.bn)
let plate = (plate_p + plate_n - abs(plate_p - plate_n)) / 2
let floating = (v(xdut.p1e) lt half) * (v(xdut.p2e) lt half)
let plate_floating = plate + 10 * (1 - floating)
let plate_a = 9
let plate_b = 9
let window_start = start_a - 0.5u
let window_stop = start_a + 3u
meas tran plate_a min plate_floating from=$&window_start to=$&window_stop
let window_start = start_b - 0.5u
let window_stop = start_b + 3u
meas tran plate_b min plate_floating from=$&window_start to=$&window_stop
let plate_low_mv = 1e3 * (plate_a + plate_b - abs(plate_a - plate_b)) / 2

* select edges inside p2d
* an edge counts when p2d is above half the supply at the edge and 3 ns before it, which
* leaves out the select's own rise behind p2d (under 1 ns) and its fall after p2d
let select_edges = 0
let crossings = 0
let last = length(time) - 1
foreach node dp dn
  let high = v(xdut.$node) gt half
  let changes = abs(high[1,last] - high[0,last - 1])
  let node_crossings = mean(changes) * length(changes)
  let crossings = crossings + node_crossings
  let crossing = 1
  while crossing le node_crossings
    let edge = -1
    meas tran edge when v(xdut.$node)=$&half cross=$&crossing
    let earlier = edge - 3n
    let gate_now = -1
    let gate_before = -1
    meas tran gate_now find v(xdut.p2d) at=$&edge
    meas tran gate_before find v(xdut.p2d) at=$&earlier
    if gate_now gt half
      if gate_before gt half
        let select_edges = select_edges + 1
      end
    end
    let crossing = crossing + 1
  end
end

* a run that missed a half start, decided y = 1 where the hazard needs y = 0, or whose
* selects never moved has not tested the hazard, so its figure fails
if start_a lt 0 | start_b lt 0 | plate_a gt 8 | plate_b gt 8 | crossings lt 40
  let plate_low_mv = -1000
end
if decision_a gt half | decision_last gt half
  let plate_low_mv = -1000
end

print start_a start_b decision_a decision_last plate_a plate_b crossings plate_low_mv select_edges
.endc
.end
