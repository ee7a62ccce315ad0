int2_sc_ratio: sampling and dac to integrating capacitance of the second network

* two copies with their switches held by kit tie cells, each pin on its own source
* In phi2 the top plates of Cs2 are shorted to each other and reach no pin, so Cs2 of each
* half is taken in phi1, driving the sampling input and reading the bottom-plate current into
* refn. Cd2 and Ci2 are taken in phi2 with the dac at +1, driving the ota side and reading
* the currents into the reference and output pins.
vsup vdda 0 {vdd}
xhigh high vdda 0 sg13g2_tiehi
xlow low vdda 0 sg13g2_tielo

* phi1: p1 high, p2 low, dac idle
xsample inp1 inn1 refp1 refn1 outp1 outn1 ota_inp1 ota_inn1 cmc1 vbn1
+ high high low low low high low high low high low high low vdda 0 int2_sc
vinp1 inp1 0 dc 0.6 ac 1
vinn1 inn1 0 dc 0.6 ac 0
vrefp1 refp1 0 0.9
vrefn1 refn1 0 0.3
voutp1 outp1 0 0.6
voutn1 outn1 0 0.6
vota_inp1 ota_inp1 0 0.3
vota_inn1 ota_inn1 0 0.3
vcmc1 cmc1 0 0.3
vvbn1 vbn1 0 0.3

* phi2 with the dac at +1: p2 high, p1 low, dp high
xtransfer inp2 inn2 refp2 refn2 outp2 outn2 ota_inp2 ota_inn2 cmc2 vbn2
+ low low high high high low low high high low low high low vdda 0 int2_sc
vinp2 inp2 0 0.6
vinn2 inn2 0 0.6
vrefp2 refp2 0 0.9
vrefn2 refn2 0 0.3
voutp2 outp2 0 0.6
voutn2 outn2 0 0.6
vota_inp2 ota_inp2 0 dc 0.3 ac 0
vota_inn2 ota_inn2 0 dc 0.3 ac 1
vcmc2 cmc2 0 0.3
vvbn2 vbn2 0 0.3

.control
set num_threads=1
op

* half p
ac lin 1 10k 10k
let cs_p_pf = abs(i(vrefn1))/(2*pi*10e3)*1e12
let cd_p_pf = abs(i(vrefp2))/(2*pi*10e3)*1e12
let ci_p_pf = abs(i(voutp2))/(2*pi*10e3)*1e12

* half n
alter @vinp1[acmag]=0
alter @vinn1[acmag]=1
alter @vota_inn2[acmag]=0
alter @vota_inp2[acmag]=1
ac lin 1 10k 10k
let cs_n_pf = abs(i(vrefn1))/(2*pi*10e3)*1e12
let cd_n_pf = abs(i(vrefn2))/(2*pi*10e3)*1e12
let ci_n_pf = abs(i(voutn2))/(2*pi*10e3)*1e12

let c2_p = ac1.cs_p_pf/ac1.ci_p_pf
let c2_n = cs_n_pf/ci_n_pf
let d2_p = ac1.cd_p_pf/ac1.ci_p_pf
let d2_n = cd_n_pf/ci_n_pf
let c2 = (c2_p+c2_n)/2
let d2 = (d2_p+d2_n)/2
let c2_mismatch_pct = 100*(c2_p-c2_n)/c2
let d2_mismatch_pct = 100*(d2_p-d2_n)/d2
echo "cs_p_pf = $&ac1.cs_p_pf"
echo "cd_p_pf = $&ac1.cd_p_pf"
echo "ci_p_pf = $&ac1.ci_p_pf"
echo "cs_n_pf = $&cs_n_pf"
echo "cd_n_pf = $&cd_n_pf"
echo "ci_n_pf = $&ci_n_pf"
echo "c2 = $&c2"
echo "d2 = $&d2"
echo "c2_mismatch_pct = $&c2_mismatch_pct"
echo "d2_mismatch_pct = $&d2_mismatch_pct"
.endc
.end
