comparator check, decisions, decision time, supply current and dac selects

xcmp inp inn p1e p2d force y dp dpb dn dnb enb vdda 0 comparator

* supplies
* the pmos gate loads return to their own supply, so vdda carries the comparator alone
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvload vload 0 {vdd}

* phases of 1 us cycles starting at k us: p1e from k + 10 ns to k + 490 ns, p2d from k + 520 ns to k + 990 ns
vp1e p1e_source 0 pulse(0 {vdd} 10n 1n 1n 479n 1u)
rp1e p1e_source p1e 1k
vp2d p2d_source 0 pulse(0 {vdd} 520n 1n 1n 469n 1u)
rp2d p2d_source p2d 1k

* differential input about 0.6 V, changed at k + 700 ns for the decision of cycle k + 1
* cycles 0 to 8: 0 V, +1 mV, -1 mV, +0.45 V, -0.45 V, +1 mV, -1 mV (forced), 0 V, +0.45 V
* the input stays at +0.45 V through power-down from 8.7 us
vinp inp_source 0 pwl(0 0.6 0.7u 0.6 0.705u 0.6005 1.7u 0.6005 1.705u 0.5995
+ 2.7u 0.5995 2.705u 0.825 3.7u 0.825 3.705u 0.375 4.7u 0.375
+ 4.705u 0.6005 5.7u 0.6005 5.705u 0.5995 6.7u 0.5995 6.705u 0.6
+ 7.7u 0.6 7.705u 0.825)
vinn inn_source 0 pwl(0 0.6 0.7u 0.6 0.705u 0.5995 1.7u 0.5995 1.705u 0.6005
+ 2.7u 0.6005 2.705u 0.375 3.7u 0.375 3.705u 0.825 4.7u 0.825
+ 4.705u 0.5995 5.7u 0.5995 5.705u 0.6005 6.7u 0.6005 6.705u 0.6
+ 7.7u 0.6 7.705u 0.375)
rinp inp_source inp 1k
rinn inn_source inn 1k

* second integrator output capacitance, about 1 pf a side
xcinp inp 0 cap_cmim w=25.8u l=25.8u
xcinn inn 0 cap_cmim w=25.8u l=25.8u

* force for phase 2 of cycle 6, from the sequencer through its buffer
* the sequencer moves it 4 ns after the rising clock edge, which ends p1e here, so it changes
* 26 ns before p2d rises, while clockgen's p2d rises 30 to 50 ns after that edge
vforce force_source 0 pulse(0 {vdd} 6.494u 1n 1n 1u 20u)
rforce force_source force_in 1k
xbuf_force force force_in vddd 0 sg13g2_buf_2

* power-down from 8.7 us, clocks still running
venb enb_source 0 pwl(0 0 8.7u 0 8.705u {vdd})
renb enb_source enb 1k

* loads: the sequencer input, and six 2 um dac switches on each select
xbuf_y y_buffered y vddd 0 sg13g2_buf_2
xload_dp 0 dp 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xload_dn 0 dn 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xload_dpb vload dpb vload vload sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xload_dnb vload dnb vload vload sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* wire estimates
cw_y y 0 10f
cw_dp dp 0 10f
cw_dpb dpb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_p1e p1e 0 10f
cw_p2d p2d 0 10f
cw_force force 0 10f
cw_enb enb 0 10f

.control
save vdda p1e p2d y dp dn dpb dnb xcmp.side_p xcmp.side_n i(vvdda)
tran 1n 11u 0 10n
let supply = v(vdda)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* decisions at mid-cycle, when the sequencer samples y
* expected y for cycles 1 to 6 and 8; the 0 V cycles 0 and 7 only need a valid level
let wrong_decisions = 0
let expect = vector(9)
let expect[0] = -1
let expect[1] = 1
let expect[2] = 0
let expect[3] = 1
let expect[4] = 0
let expect[5] = 1
let expect[6] = 0
let expect[7] = -1
let expect[8] = 1
let cycle = 0
while cycle < 9
  let t = cycle*1e-6 + 0.5e-6
  let level = -1
  meas tran level find v(y) at=$&t
  if expect[cycle] = 1
    if level < high
      let wrong_decisions = wrong_decisions + 1
    end
  end
  if expect[cycle] = 0
    if level > low
      let wrong_decisions = wrong_decisions + 1
    end
  end
  if expect[cycle] = -1
    if level > low
      if level < high
        let wrong_decisions = wrong_decisions + 1
      end
    end
  end
  let cycle = cycle + 1
end

* dac selects early in phase 2: plus for y = 1 or force (cycle 6), minus otherwise
let select_p = vector(9)
let select_p = expect
let select_p[6] = 1
let cycle = 0
while cycle < 9
  let t = cycle*1e-6 + 0.6e-6
  let level_p = -1
  let level_n = -1
  meas tran level_p find v(dp) at=$&t
  meas tran level_n find v(dn) at=$&t
  if select_p[cycle] = 1
    if level_p < high
      let wrong_decisions = wrong_decisions + 1
    end
    if level_n > low
      let wrong_decisions = wrong_decisions + 1
    end
  end
  if select_p[cycle] = 0
    if level_n < high
      let wrong_decisions = wrong_decisions + 1
    end
    if level_p > low
      let wrong_decisions = wrong_decisions + 1
    end
  end
  let cycle = cycle + 1
end

* decision time in cycles 2 to 6, where y changes every cycle
let decide = vector(5)
let cycle = 2
while cycle < 7
  let t = cycle*1e-6 - 0.1e-6
  let delay = 1
  meas tran delay trig v(p1e) val=$&half rise=1 td=$&t targ v(y) val=$&half cross=1 td=$&t
  let decide[cycle - 2] = delay
  let cycle = cycle + 1
end
let decide_ns = 1e9*vecmax(decide)

* 0 V input, time for the strongarm sides to split by 90 % of the supply, after the op point and in cycle 7
let split = abs(v(xcmp.side_p) - v(xcmp.side_n))
let split_level = 0.9*supply
let zero0 = 1
let zero7 = 1
meas tran zero0 trig v(p1e) val=$&half rise=1 targ split val=$&split_level rise=1
meas tran zero7 trig v(p1e) val=$&half rise=1 td=6.9u targ split val=$&split_level rise=1 td=6.9u
let zero_decide_ns = 1e9*max(zero0, zero7)

* both selects on at once
let both = (v(dp) + v(dn) - abs(v(dp) - v(dn)))/2
let both_on = 0
if vecmax(both) > half
  let both_on = 1
end

* supply current over cycles 1 to 8
let idd = 1
meas tran idd avg i(vvdda) from=1u to=8u
let idd_ua = abs(1e6*idd)

* power-down levels with the clocks running and inp above inn
let sleep_bad_levels = 0
foreach node y dp dn
  let level = supply
  meas tran level max v($node) from=9u to=11u
  if level > low
    let sleep_bad_levels = sleep_bad_levels + 1
  end
end
foreach node dpb dnb
  let level = 0
  meas tran level min v($node) from=9u to=11u
  if level < high
    let sleep_bad_levels = sleep_bad_levels + 1
  end
end

print wrong_decisions decide_ns zero_decide_ns idd_ua both_on sleep_bad_levels
.endc
.end
