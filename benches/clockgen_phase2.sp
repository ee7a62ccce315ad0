clockgen_phase2: phi2 window of the clock generator for the behavioural model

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

* enable low to 2.25 us, then high
* the window is read from 11.5 us on, after the bias has settled at every corner
ven en_source 0 pwl(0 0 2.25u 0 2.255u {vdd})
ren en_source en 1k

* sequencer outputs, 4 ns after the falling clock edge, through the standard-cell buffers
* the cycle from 12.5 us resets and has chop high
vchop chop_source 0 pwl(0 0 12.504u 0 12.505u {vdd})
rchop chop_source chop_in 1k
xbuf_chop chop chop_in vddd 0 sg13g2_buf_2
vrst rst_source 0 pwl(0 0 12.504u 0 12.505u {vdd} 13.504u {vdd} 13.505u 0)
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
save p2e p2d p2db vdda
tran 1n 13.6u 0 10n
let half = v(vdda)[0]/2

* time in which every phase 2 switch conducts, in the cycle from 11.5 us with chop low
* and in the one from 12.5 us with chop high
let missing = 0
let phase2_ns = 1e3
foreach start 11.5 12.5
  let begin1 = $start*1e-6 + 0.5e-6
  let on2e = -1
  meas tran on2e when v(p2e)=$&half rise=1 td=$&begin1
  let on2d = -1
  meas tran on2d when v(p2d)=$&half rise=1 td=$&begin1
  let on2db = -1
  meas tran on2db when v(p2db)=$&half fall=1 td=$&begin1
  let missing = missing + (on2e lt 0) + (on2d lt 0) + (on2db lt 0)
  let last2 = max(on2e, max(on2d, on2db))
  let next2e = -1
  meas tran next2e when v(p2e)=$&half fall=1 td=$&last2
  let next2d = -1
  meas tran next2d when v(p2d)=$&half fall=1 td=$&last2
  let next2db = -1
  meas tran next2db when v(p2db)=$&half rise=1 td=$&last2
  let missing = missing + (next2e lt 0) + (next2d lt 0) + (next2db lt 0)
  let window2 = 1e9*(min(next2e, min(next2d, next2db)) - last2)
  echo "phase2_ns_$start = $&window2"
  let phase2_ns = phase2_ns + (window2 - phase2_ns)*(window2 lt phase2_ns)
end

* a crossing that was not found leaves no window
if missing > 0
  let phase2_ns = -1
end
echo "phase2_ns = $&phase2_ns"
.endc
.end
