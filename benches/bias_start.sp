bias start-up on a supply ramp

vsup vdda 0 pwl(0 0 10u {vdd})
ren en vdda 1k
venb enb_source 0 0
renb enb_source enb 1k

* gate loads of ota1 and ota2
xbias en enb vbp vbpc vbnc vbn vdda 0 bias
cl_1 vbp vdda 3p
cl_2 vbpc vdda 0.05p
cl_3 vbnc 0 0.01p
cl_4 vbn 0 0.4p

.save v(xbias.ra) v(xbias.rb) i(vsup)

.control
set num_threads=1
tran 20n 60u
let vr = v(xbias.ra)-v(xbias.rb)
meas tran vr_final find vr at=60u
meas tran idd_final find i(vsup) at=60u
let vr_mv = 1e3*vr_final
let idd_ua = -1e6*idd_final
let error = abs(vr/vr_final-1)
meas tran settle when error=0.02 cross=last
let start_us = 1e6*settle
* a bias left in its zero state reads a few millivolts and fails here
if vr_mv < 50
  let start_us = 1e3
end
echo "start_us = $&start_us"
echo "vr_mv = $&vr_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
