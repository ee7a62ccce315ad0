comparator_offset: input-referred offset of the comparator by a bisection of its decisions

xcmp inp inn p1e p2d force y dp dpb dn dnb enb vdda 0 comparator

* supplies
* the pmos gate loads return to their own supply, so vdda carries the comparator alone
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvload vload 0 {vdd}

* converter phases, p1e from k + 10 ns to k + 490 ns and p2d from k + 520 ns to k + 990 ns
vp1e p1e_source 0 pulse(0 {vdd} 10n 1n 1n 479n 1u)
rp1e p1e_source p1e 1k
vp2d p2d_source 0 pulse(0 {vdd} 520n 1n 1n 469n 1u)
rp2d p2d_source p2d 1k

* bisection
* The decision taken at k + 10 ns moves the differential input against itself by 64 mV / 2^k,
* in a window late in phi2 as the second integrator would. The search spans +-128 mV, and an
* offset beyond that leaves the input at the end of the span.
vwindow window 0 pulse(0 1 600n 10n 10n 280n 1u)
btrim 0 trim i=v(window)*(64m/290n)*pow(0.5, floor(time/1u))*(v(y) > {vdd/2} ? -1 : 1)
ctrim trim 0 1
rtrim trim 0 1e15

* input about 0.6 V common mode
binp inp_source 0 v=0.6+v(trim)/2
binn inn_source 0 v=0.6-v(trim)/2
rinp inp_source inp 1k
rinn inn_source inn 1k

* second integrator output capacitance, about 1 pf a side
xcinp inp 0 cap_cmim w=25.8u l=25.8u
xcinn inn 0 cap_cmim w=25.8u l=25.8u

* force held low through the sequencer's buffer
vforce force_source 0 0
rforce force_source force_in 1k
xbuf_force force force_in vddd 0 sg13g2_buf_2

venb enb_source 0 0
renb enb_source enb 1k

* loads, the sequencer input and six 2 um dac switches on each select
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
set num_threads=1
save trim y vdda
tran 1n 18u 0 10n

* 18 decisions leave a last step of 0.5 uV
meas tran trim_end find v(trim) at=17.95u
let comparator_offset_mv = 1e3*trim_end
let comparator_offset_abs_mv = abs(comparator_offset_mv)

* decisions of both signs, or the search ran to the end of its span
let half = v(vdda)[0]/2
let ones = 0
let zeros = 0
let cycle = 1
while cycle < 18
  let t = cycle*1e-6 + 0.5e-6
  let level = -1
  meas tran level find v(y) at=$&t
  if level > half
    let ones = ones + 1
  else
    let zeros = zeros + 1
  end
  let cycle = cycle + 1
end
echo "comparator_offset_mv = $&comparator_offset_mv"
echo "comparator_offset_abs_mv = $&comparator_offset_abs_mv"
echo "decisions_high = $&ones"
echo "decisions_low = $&zeros"
.endc
.end
