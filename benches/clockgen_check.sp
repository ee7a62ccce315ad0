clockgen check, phases, gaps, supply current and power-down levels

xclk clk en rst chop ena enb p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb vdda 0 clockgen

* supplies
* the pmos gate loads return to their own supply, so vdda carries clockgen alone
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvload vload 0 {vdd}

* clock at the pin, falling edges at k + 0.5 us start the cycles
vclk clk_source 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clk_source clk 1k

* enable low to 4.25 us, high to 14.25 us, then low again
ven en_source 0 pwl(0 0 4.25u 0 4.255u {vdd} 14.25u {vdd} 14.255u 0)
ren en_source en 1k

* sequencer outputs, 2 ns after the falling clock edge, through the standard-cell buffers
* chop is high for the cycles from 2.5, 10.5 and 18.5 us, rst for those from 0.5, 3.5, 6.5 ... us
vchop chop_source 0 pulse(0 {vdd} 2.504u 1n 1n 4u 8u)
rchop chop_source chop_in 1k
xbuf_chop chop chop_in vddd 0 sg13g2_buf_2
vrst rst_source 0 pulse(0 {vdd} 0.504u 1n 1n 1u 3u)
rrst rst_source rst_in 1k
xbuf_rst rst rst_in vddd 0 sg13g2_buf_2

* switch gate loads
* p1e: four bottom-plate switches and the comparator clock
xload_p1e 0 p1e 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_cmp p1e 0 cap_cmim w=4.47u l=4.47u
* p2e: four bottom-plate switches
xload_p2e 0 p2e 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* p1d, p2d: ten 1 um switches each, p2d also gates the dac selects
xload_p1d 0 p1d 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload_p1db vload p1db vload vload sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload_p2d 0 p2d 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xload_p2db vload p2db vload vload sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* p1s, p1x: two input transmission gates each
xload_p1s 0 p1s 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_p1sb vload p1sb vload vload sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_p1x 0 p1x 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_p1xb vload p1xb vload vload sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* pr, prb: eight reset switches
xload_pr 0 pr 0 0 sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xload_prb vload prb vload vload sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* ena, enb: power-down gates of the other blocks
xload_ena ena 0 cap_cmim w=5.16u l=5.16u
xload_enb enb 0 cap_cmim w=5.16u l=5.16u

* wire estimates
cw_p1e p1e 0 10f
cw_p1d p1d 0 10f
cw_p1db p1db 0 10f
cw_p1s p1s 0 10f
cw_p1sb p1sb 0 10f
cw_p1x p1x 0 10f
cw_p1xb p1xb 0 10f
cw_p2e p2e 0 10f
cw_p2d p2d 0 10f
cw_p2db p2db 0 10f
cw_pr pr 0 10f
cw_prb prb 0 10f
cw_ena ena 0 10f
cw_enb enb 0 10f
cw_clk clk 0 10f
cw_en en 0 10f
cw_rst rst 0 10f
cw_chop chop 0 10f

.control
save clk p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb ena enb vdda i(vvdda)
tran 1n 20u 0 10n
let supply = v(vdda)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* gaps in the cycle from 10.5 us, measured at vdd/2
let gap_early21 = -1
let gap_early12 = -1
let gap_late21 = -1
let gap_late12 = -1
meas tran gap_early21 trig v(p2e) val=$&half fall=1 td=10.4u targ v(p1e) val=$&half rise=1 td=10.4u
meas tran gap_early12 trig v(p1e) val=$&half fall=1 td=10.4u targ v(p2e) val=$&half rise=1 td=10.4u
meas tran gap_late21 trig v(p2d) val=$&half fall=1 td=10.4u targ v(p1d) val=$&half rise=1 td=10.4u
meas tran gap_late12 trig v(p1d) val=$&half fall=1 td=10.4u targ v(p2d) val=$&half rise=1 td=10.4u
let gaps = vector(4)
let gaps[0] = gap_early21
let gaps[1] = gap_early12
let gaps[2] = gap_late21
let gaps[3] = gap_late12
let gap_ns = 1e9*vecmin(gaps)

* early to delayed falling edges, p1s in a straight cycle and p1x in a crossed one
let delay1d = -1
let delay2d = -1
let delay1s = -1
let delay1x = -1
meas tran delay1d trig v(p1e) val=$&half fall=1 td=10.4u targ v(p1d) val=$&half fall=1 td=10.4u
meas tran delay2d trig v(p2e) val=$&half fall=1 td=10.4u targ v(p2d) val=$&half fall=1 td=10.4u
meas tran delay1s trig v(p1e) val=$&half fall=1 td=7.4u targ v(p1s) val=$&half fall=1 td=7.4u
meas tran delay1x trig v(p1e) val=$&half fall=1 td=10.4u targ v(p1x) val=$&half fall=1 td=10.4u
let delays = vector(4)
let delays[0] = delay1d
let delays[1] = delay2d
let delays[2] = delay1s
let delays[3] = delay1x
let early_delay_ns = 1e9*vecmin(delays)

* time left to rst and chop after the falling clock edge
let window = -1
meas tran window trig v(clk) val=$&half fall=1 td=10.4u targ v(p1e) val=$&half rise=1 td=10.4u
let select_window_ns = 1e9*window

* transmission-gate gap, from both halves of delayed phase 1 off to either half of phase 2 on
let tg_off = -1
let tg_offb = -1
let tg_on = -1
let tg_onb = -1
meas tran tg_off when v(p1d)=$&half fall=1 td=11u
meas tran tg_offb when v(p1db)=$&half rise=1 td=11u
meas tran tg_on when v(p2d)=$&half rise=1 td=11u
meas tran tg_onb when v(p2db)=$&half fall=1 td=11u
let tg_gap_ns = 1e9*(min(tg_on, tg_onb) - max(tg_off, tg_offb))

* supply current, active over eight cycles and asleep before and after
let idd_on = -1e-3
let idd_off1 = -1e-3
let idd_off2 = -1e-3
meas tran idd_on avg i(vvdda) from=6.5u to=14.5u
meas tran idd_off1 avg i(vvdda) from=1.5u to=4.2u
meas tran idd_off2 avg i(vvdda) from=16.5u to=20u
let idd_active_ua = -1e6*idd_on
let idd_sleep_ua = 1e6*max(abs(idd_off1), abs(idd_off2))

* slowest 10 to 90 % edge in the cycle from 6.5 us, which has rst and the straight input
let edges = vector(6)
let index = 0
foreach node p1e p1s pr p2d
  let edge = 1
  meas tran edge trig v($node) val=$&low rise=1 td=6.4u targ v($node) val=$&high rise=1 td=6.4u
  let edges[index] = edge
  let index = index + 1
end
foreach node p1sb prb
  let edge = 1
  meas tran edge trig v($node) val=$&high fall=1 td=6.4u targ v($node) val=$&low fall=1 td=6.4u
  let edges[index] = edge
  let index = index + 1
end
let edge_ns = 1e9*vecmax(edges)

* overlap of the two phases anywhere, wake-up included
let both_early = (v(p1e) + v(p2e) - abs(v(p1e) - v(p2e)))/2
let both_late = (v(p1d) + v(p2d) - abs(v(p1d) - v(p2d)))/2
let phase_overlaps = 0
if vecmax(both_early) > half
  let phase_overlaps = phase_overlaps + 1
end
if vecmax(both_late) > half
  let phase_overlaps = phase_overlaps + 1
end

* phase levels in the middle of phase 1 and phase 2
let logic_bad = 0

* 6.8 us: rst and straight
foreach node p1e p1d p1s pr p1xb p2db
  let level = 0
  meas tran level find v($node) at=6.8u
  if level < high
    let logic_bad = logic_bad + 1
  end
end
foreach node p1x p2e p2d p1db p1sb prb
  let level = supply
  meas tran level find v($node) at=6.8u
  if level > low
    let logic_bad = logic_bad + 1
  end
end

* 7.8 us: straight, no reset
foreach node p1s prb
  let level = 0
  meas tran level find v($node) at=7.8u
  if level < high
    let logic_bad = logic_bad + 1
  end
end
foreach node p1x pr
  let level = supply
  meas tran level find v($node) at=7.8u
  if level > low
    let logic_bad = logic_bad + 1
  end
end

* 10.8 us: crossed, no reset
foreach node p1x p1sb
  let level = 0
  meas tran level find v($node) at=10.8u
  if level < high
    let logic_bad = logic_bad + 1
  end
end
foreach node p1s p1xb pr
  let level = supply
  meas tran level find v($node) at=10.8u
  if level > low
    let logic_bad = logic_bad + 1
  end
end

* 11.2 us: phase 2
foreach node p2e p2d p1db p1sb p1xb prb
  let level = 0
  meas tran level find v($node) at=11.2u
  if level < high
    let logic_bad = logic_bad + 1
  end
end
foreach node p1e p1d p1s p1x pr p2db
  let level = supply
  meas tran level find v($node) at=11.2u
  if level > low
    let logic_bad = logic_bad + 1
  end
end

* power-down levels over both sleep windows, clock running
let sleep_bad_levels = 0
foreach node p1e p1d p1s p1x p2e p2d pr ena
  let level = supply
  meas tran level max v($node) from=1.5u to=4.2u
  if level > low
    let sleep_bad_levels = sleep_bad_levels + 1
  end
  let level = supply
  meas tran level max v($node) from=15u to=20u
  if level > low
    let sleep_bad_levels = sleep_bad_levels + 1
  end
end
foreach node p1db p1sb p1xb p2db prb enb
  let level = 0
  meas tran level min v($node) from=1.5u to=4.2u
  if level < high
    let sleep_bad_levels = sleep_bad_levels + 1
  end
  let level = 0
  meas tran level min v($node) from=15u to=20u
  if level < high
    let sleep_bad_levels = sleep_bad_levels + 1
  end
end

print gap_ns early_delay_ns tg_gap_ns select_window_ns edge_ns
print idd_active_ua idd_sleep_ua
print logic_bad sleep_bad_levels phase_overlaps
.endc
.end
