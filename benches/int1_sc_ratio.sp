int1_sc_ratio: sampling to integrating capacitance of the first network

* the switches are held in phi2 with the dac at +1 by kit tie cells, the ota side is driven
* and the currents into the output and reference pins give Ci1 and Cs1 of each half
* an output driven alone gives its whole load, Ci1 and the cmfb capacitors with the wiring
vsup vdda 0 {vdd}
xhigh high vdda 0 sg13g2_tiehi
xlow low vdda 0 sg13g2_tielo

xsc inp inn refp refn outp outn ota_inp ota_inn cmc vbn
+ low low high low high low high high high low low high high low low high low vdda 0 int1_sc

vinp inp 0 0.6
vinn inn 0 0.6
vrefp refp 0 0.9
vrefn refn 0 0.3
voutp outp 0 dc 0.6 ac 0
voutn outn 0 dc 0.6 ac 0
vcmc cmc 0 0.3
vvbn vbn 0 0.3
vdrive_p ota_inp 0 dc 0.3 ac 0
vdrive_n ota_inn 0 dc 0.3 ac 1

.control
set num_threads=1
op
ac lin 1 10k 10k
let ci_p_pf = abs(i(voutp))/(2*pi*10e3)*1e12
let cs_p_pf = abs(i(vrefp))/(2*pi*10e3)*1e12
alter @vdrive_n[acmag]=0
alter @vdrive_p[acmag]=1
ac lin 1 10k 10k
let ci_n_pf = abs(i(voutn))/(2*pi*10e3)*1e12
let cs_n_pf = abs(i(vrefn))/(2*pi*10e3)*1e12
alter @vdrive_p[acmag]=0
alter @voutp[acmag]=1
ac lin 1 10k 10k
let out_p_pf = abs(i(voutp))/(2*pi*10e3)*1e12
alter @voutp[acmag]=0
alter @voutn[acmag]=1
ac lin 1 10k 10k
let out_n_pf = abs(i(voutn))/(2*pi*10e3)*1e12
let a1_p = ac1.cs_p_pf/ac1.ci_p_pf
let a1_n = ac2.cs_n_pf/ac2.ci_n_pf
let a1 = (a1_p+a1_n)/2
let a1_mismatch_pct = 100*(a1_p-a1_n)/a1
echo "cs_p_pf = $&ac1.cs_p_pf"
echo "ci_p_pf = $&ac1.ci_p_pf"
echo "cs_n_pf = $&ac2.cs_n_pf"
echo "ci_n_pf = $&ac2.ci_n_pf"
echo "out_p_pf = $&ac3.out_p_pf"
echo "out_n_pf = $&out_n_pf"
echo "a1 = $&a1"
echo "a1_mismatch_pct = $&a1_mismatch_pct"
.endc
.end
