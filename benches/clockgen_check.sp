clockgen check, phases, gaps, supply current and power-down levels

xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xclk clk en rst chop vbp vbn enb p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb vdda 0 clockgen

* supplies
* the pmos gate loads return to their own supply, so vdda carries the bias and clockgen alone
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvload vload 0 {vdd}

* clock at the pin, falling edges at k + 0.5 us start phase 1
vclk clk_source 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clk_source clk 1k

* enable low to 2.25 us, high to 22.25 us, then low again
* the gaps are read from 12.5 us on, after the bias has settled at every corner
ven en_source 0 pwl(0 0 2.25u 0 2.255u {vdd} 22.25u {vdd} 22.255u 0)
ren en_source en 1k

* sequencer outputs, 4 ns after the falling clock edge, through the standard-cell buffers
* the cycles from 12.5 and 16.5 us reset, chop is high for those from 14.5 to 17.5 us
vchop chop_source 0 pwl(0 0 14.504u 0 14.505u {vdd} 18.504u {vdd} 18.505u 0)
rchop chop_source chop_in 1k
xbuf_chop chop chop_in vddd 0 sg13g2_buf_2
vrst rst_source 0 pwl(0 0 12.504u 0 12.505u {vdd} 13.504u {vdd} 13.505u 0
+ 16.504u 0 16.505u {vdd} 17.504u {vdd} 17.505u 0)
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
* enb: power-down gates of the other blocks
xload_enb enb 0 cap_cmim w=5.16u l=5.16u
* vbp, vbn: the current-source gates of both otas
xload_vbp vbp vdda cap_cmim w=10u l=10u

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
cw_enb enb 0 10f
cw_vbp vbp 0 10f
cw_vbn vbn 0 10f
cw_clk clk 0 10f
cw_en en 0 10f
cw_rst rst 0 10f
cw_chop chop 0 10f

.control
set num_threads=1
save clk p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb enb vdda i(vvdda)
tran 1n 26u 0 10n
let supply = v(vdda)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let missing = 0

* gaps, measured at half the supply from the last phase 1 switch off to the first phase 2
* switch on, and back. early_lead_ns is the time by which each early phase turns on ahead of
* the delayed ones of its own phase. p1db and p2db are left out of it, because they are the
* ramps themselves and their pmos switches turn on well below half the supply. the cycles from 12.5 us (straight input, reset) and 16.5 us
* (crossed input, reset) have every output of their phase switching.
let gap_ns = 1e3
let phase2_ns = 1e3
let early_delay_ns = 1e3
let early_lead_ns = 1e3
foreach start 12.5 16.5
  if $start = 12.5
    set high1 = ( p1e p1d p1s pr )
    set delayed1 = ( p1d p1s pr )
    set delayedlow1 = ( p1db p1sb prb )
    set low1 = ( p1db p1sb prb )
  else
    set high1 = ( p1e p1d p1x pr )
    set delayed1 = ( p1d p1x pr )
    set delayedlow1 = ( p1db p1xb prb )
    set low1 = ( p1db p1xb prb )
  end
  let begin2 = $start*1e-6
  let begin1 = begin2 + 0.5e-6

  * phase 2 off, then phase 1 on
  let off2e = -1
  meas tran off2e when v(p2e)=$&half fall=1 td=$&begin2
  let off2d = -1
  meas tran off2d when v(p2d)=$&half fall=1 td=$&begin2
  let off2db = -1
  meas tran off2db when v(p2db)=$&half rise=1 td=$&begin2
  let missing = missing + (off2e lt 0) + (off2d lt 0) + (off2db lt 0)
  let off2 = max(off2e, max(off2d, off2db))
  let delay = 1e9*(min(off2d, off2db) - off2e)
  let early_delay_ns = early_delay_ns + (delay - early_delay_ns)*(delay lt early_delay_ns)
  let on1 = 1
  foreach node $high1
    let edge = -1
    meas tran edge when v($node)=$&half rise=1 td=$&begin2
    let missing = missing + (edge lt 0)
    let on1 = on1 + (edge - on1)*(edge lt on1)
  end
  foreach node $low1
    let edge = -1
    meas tran edge when v($node)=$&half fall=1 td=$&begin2
    let missing = missing + (edge lt 0)
    let on1 = on1 + (edge - on1)*(edge lt on1)
  end
  let on1e = -1
  meas tran on1e when v(p1e)=$&half rise=1 td=$&begin2
  foreach node $delayed1
    let edge = -1
    meas tran edge when v($node)=$&half rise=1 td=$&begin2
    let lead = 1e9*(edge - on1e)
    let early_lead_ns = early_lead_ns + (lead - early_lead_ns)*(lead lt early_lead_ns)
  end
  let gap21 = 1e9*(on1 - off2)
  echo "gap_2to1_ns_$start = $&gap21"
  let gap_ns = gap_ns + (gap21 - gap_ns)*(gap21 lt gap_ns)

  * phase 1 off, then phase 2 on
  let off1e = -1
  meas tran off1e when v(p1e)=$&half fall=1 td=$&begin1
  let missing = missing + (off1e lt 0)
  let off1 = off1e
  foreach node $high1
    let edge = -1
    meas tran edge when v($node)=$&half fall=1 td=$&begin1
    let missing = missing + (edge lt 0)
    let off1 = off1 + (edge - off1)*(edge gt off1)
  end
  foreach node $delayed1
    let edge = -1
    meas tran edge when v($node)=$&half fall=1 td=$&begin1
    let delay = 1e9*(edge - off1e)
    let early_delay_ns = early_delay_ns + (delay - early_delay_ns)*(delay lt early_delay_ns)
  end
  foreach node $low1
    let edge = -1
    meas tran edge when v($node)=$&half rise=1 td=$&begin1
    let missing = missing + (edge lt 0)
    let off1 = off1 + (edge - off1)*(edge gt off1)
  end
  foreach node $delayedlow1
    let edge = -1
    meas tran edge when v($node)=$&half rise=1 td=$&begin1
    let delay = 1e9*(edge - off1e)
    let early_delay_ns = early_delay_ns + (delay - early_delay_ns)*(delay lt early_delay_ns)
  end
  let on2e = -1
  meas tran on2e when v(p2e)=$&half rise=1 td=$&begin1
  let on2d = -1
  meas tran on2d when v(p2d)=$&half rise=1 td=$&begin1
  let on2db = -1
  meas tran on2db when v(p2db)=$&half fall=1 td=$&begin1
  let missing = missing + (on2e lt 0) + (on2d lt 0) + (on2db lt 0)
  let on2 = min(on2e, min(on2d, on2db))
  let lead = 1e9*(on2d - on2e)
  let early_lead_ns = early_lead_ns + (lead - early_lead_ns)*(lead lt early_lead_ns)
  let gap12 = 1e9*(on2 - off1)
  echo "gap_1to2_ns_$start = $&gap12"
  let gap_ns = gap_ns + (gap12 - gap_ns)*(gap12 lt gap_ns)

  * time in which every phase 2 switch conducts, the integrators' settling window
  let last2 = max(on2e, max(on2d, on2db))
  let next2e = -1
  meas tran next2e when v(p2e)=$&half fall=1 td=$&last2
  let next2d = -1
  meas tran next2d when v(p2d)=$&half fall=1 td=$&last2
  let next2db = -1
  meas tran next2db when v(p2db)=$&half rise=1 td=$&last2
  let missing = missing + (next2e lt 0) + (next2d lt 0) + (next2db lt 0)
  let window2 = 1e9*(min(next2e, min(next2d, next2db)) - last2)
  let phase2_ns = phase2_ns + (window2 - phase2_ns)*(window2 lt phase2_ns)
end

* a crossing that was not found leaves no gap
if missing > 0
  let gap_ns = -1
  let early_delay_ns = -1
  let phase2_ns = -1
end

* time left to rst and chop after the falling clock edge
let window = -1
meas tran window trig v(clk) val=$&half fall=1 td=12.4u targ v(p1e) val=$&half rise=1 td=12.4u
let select_window_ns = 1e9*window

* supply current, active over eight cycles and asleep before and after
let idd_on = -1e-3
let idd_off1 = -1e-3
let idd_off2 = -1e-3
meas tran idd_on avg i(vvdda) from=12.5u to=20.5u
meas tran idd_off1 avg i(vvdda) from=0.5u to=2.2u
meas tran idd_off2 avg i(vvdda) from=23u to=26u
let idd_active_ua = -1e6*idd_on
let idd_sleep_ua = 1e6*max(abs(idd_off1), abs(idd_off2))

* slowest 10 to 90 % edge of the driven outputs, and of the starved ones
let edges = vector(6)
let index = 0
foreach node p1d p1s pr p2d
  let edge = 1
  meas tran edge trig v($node) val=$&low rise=1 td=12.4u targ v($node) val=$&high rise=1 td=12.4u
  let edges[index] = edge
  let index = index + 1
end
foreach node p1sb prb
  let edge = 1
  meas tran edge trig v($node) val=$&high fall=1 td=12.4u targ v($node) val=$&low fall=1 td=12.4u
  let edges[index] = edge
  let index = index + 1
end
let edge_ns = 1e9*vecmax(edges)
let ramps = vector(4)
let index = 0
foreach node p1e p2e p1db p2db
  let edge = 1
  meas tran edge trig v($node) val=$&low rise=1 td=12.4u targ v($node) val=$&high rise=1 td=12.4u
  let ramps[index] = edge
  let index = index + 1
end
let ramp_ns = 1e9*vecmax(ramps)

* overlap of the two phases anywhere, wake-up included
let both_early = (v(p1e) + v(p2e) - abs(v(p1e) - v(p2e)))/2
let both_late = (v(p1d) + v(p2d) - abs(v(p1d) - v(p2d)))/2
let both_cross = (v(p1d) + v(p2e) - abs(v(p1d) - v(p2e)))/2
let phase_overlaps = 0
if vecmax(both_early) > half
  let phase_overlaps = phase_overlaps + 1
end
if vecmax(both_late) > half
  let phase_overlaps = phase_overlaps + 1
end
if vecmax(both_cross) > half
  let phase_overlaps = phase_overlaps + 1
end

* phase levels in the middle of phase 1 and phase 2
let logic_bad = 0

* 12.8 us: rst and straight
foreach node p1e p1d p1s pr p1xb p2db
  let level = 0
  meas tran level find v($node) at=12.8u
  if level < high
    let logic_bad = logic_bad + 1
  end
end
foreach node p1x p2e p2d p1db p1sb prb
  let level = supply
  meas tran level find v($node) at=12.8u
  if level > low
    let logic_bad = logic_bad + 1
  end
end

* 13.8 us: straight, no reset
foreach node p1s prb
  let level = 0
  meas tran level find v($node) at=13.8u
  if level < high
    let logic_bad = logic_bad + 1
  end
end
foreach node p1x pr
  let level = supply
  meas tran level find v($node) at=13.8u
  if level > low
    let logic_bad = logic_bad + 1
  end
end

* 15.8 us: crossed, no reset
foreach node p1x p1sb prb
  let level = 0
  meas tran level find v($node) at=15.8u
  if level < high
    let logic_bad = logic_bad + 1
  end
end
foreach node p1s p1xb pr
  let level = supply
  meas tran level find v($node) at=15.8u
  if level > low
    let logic_bad = logic_bad + 1
  end
end

* 16.2 us: phase 2
foreach node p2e p2d p1db p1sb p1xb prb
  let level = 0
  meas tran level find v($node) at=16.2u
  if level < high
    let logic_bad = logic_bad + 1
  end
end
foreach node p1e p1d p1s p1x pr p2db
  let level = supply
  meas tran level find v($node) at=16.2u
  if level > low
    let logic_bad = logic_bad + 1
  end
end

* power-down levels over both sleep windows, clock running
let sleep_bad_levels = 0
foreach node p1e p1d p1s p1x p2e p2d pr
  let level = supply
  meas tran level max v($node) from=0.5u to=2.2u
  if level > low
    let sleep_bad_levels = sleep_bad_levels + 1
  end
  let level = supply
  meas tran level max v($node) from=23u to=26u
  if level > low
    let sleep_bad_levels = sleep_bad_levels + 1
  end
end
foreach node p1db p1sb p1xb p2db prb enb
  let level = 0
  meas tran level min v($node) from=0.5u to=2.2u
  if level < high
    let sleep_bad_levels = sleep_bad_levels + 1
  end
  let level = 0
  meas tran level min v($node) from=23u to=26u
  if level < high
    let sleep_bad_levels = sleep_bad_levels + 1
  end
end

print gap_ns early_delay_ns early_lead_ns phase2_ns select_window_ns edge_ns ramp_ns missing
print idd_active_ua idd_sleep_ua
print logic_bad sleep_bad_levels phase_overlaps
.endc
.end
