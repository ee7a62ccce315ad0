ota2 loop gain in the second integrator's own network

* each copy has its own bias, ota2, int2_sc and comparator, with the switches held by kit tie
* cells. The loop is broken at both ota outputs with Middlebrook's voltage and current
* injection, because the ota output and the capacitive network are both high impedance and a
* single injection there would misread the low-frequency gain.
* Copies: a integrating (phi2, dac at +1), b hold (phi1, Ci2 alone in the feedback, strongarm
* evaluating). The row takes the smaller of the two margins.

vsup vdda 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
venb enb_source 0 0
renb enb_source enb 1k

* static switch levels
xhigh high vdda 0 sg13g2_tiehi
xlow low vdda 0 sg13g2_tielo

.subckt copy en enb vdda netp netn p1e p1d p1db p2e p2d p2db pr prb dp dpb dn dnb force
+ target=0
xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xota ota_inp ota_inn outp outn cmc vbp vbpc vbnc enb vdda 0 ota2
xsc inp inn refp refn netp netn ota_inp ota_inn cmc vbn
+ p1e p1d p1db p2e p2d p2db pr prb dp dpb dn dnb enb vdda 0 int2_sc
xcmp netp netn p1e p2d force y cmp_dp cmp_dpb cmp_dn cmp_dnb enb vdda 0 comparator

* pins of this copy, the first integrator's outputs at the common mode
vrefp refp_source 0 0.9
rrefp refp_source refp 1k
vrefn refn_source 0 0.3
rrefn refn_source refn 1k
vinp inp_source 0 0.6
rinp inp_source inp 1k
vinn inn_source 0 0.6
rinn inn_source inn 1k

* loop break
vinjp netp outp dc 0 ac 0
vinjn netn outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* wire estimates of int2 and of the comparator input
cw_ota_inp ota_inp 0 10f
cw_ota_inn ota_inn 0 10f
cw_outp outp 0 10f
cw_outn outn 0 10f
cw_cmc cmc 0 10f
cw_v2p netp 0 10f
cw_v2n netn 0 10f

* the integrator has no dc path, so bench servos set the operating point through 1 kohm and
* 1 TH, which open both servo loops in the ac analysis. The common-mode servo drives cmc to
* hold 0.6 V, the differential one moves the inputs to hold the output at the target.
bcm cm_drive 0 v=max(0,min(0.8,v(vbn)+100*((v(outp)+v(outn))/2-0.6)))
rcm cm_drive cm_r 1k
lcm cm_r cmc 1e12
bdm dm_drive 0 v=max(-0.1,min(0.1,10*(v(outp)-v(outn)-target)))
bip ip_drive 0 v=0.3-v(dm_drive)/2
bin in_drive 0 v=0.3+v(dm_drive)/2
rip ip_drive ip_r 1k
rin in_drive in_r 1k
lip ip_r ota_inp 1e12
lin in_r ota_inn 1e12
.ends

* phi2 with the dac at +1: p2 high, p1 low, no reset, dp high
xa en enb vdda neta_p neta_n low low high high high low low high high low low high low copy

* phi1, dac idle: p1 high, p2 low
xb en enb vdda netb_p netb_n high high low low low high low high low high low high low copy

* both outputs sit at 0 V differential, so the comparator's latches are set to one side
* to keep the operating point off their metastable balance
.nodeset v(xa.vbp)=0.7 v(xb.vbp)=0.7 v(xa.xbias.kick)=0 v(xb.xbias.kick)=0
.nodeset v(xa.y)=1 v(xb.y)=1 v(xb.xcmp.side_p)=1 v(xb.xcmp.side_n)=0

.save v(xa.outp) v(xa.outn) v(neta_p) v(neta_n) v(xa.ota_inp) v(xa.ota_inn)
.save v(xb.outp) v(xb.outn) v(netb_p) v(netb_n) v(xb.ota_inp) v(xb.ota_inn)
.save v(xa.y) v(xb.y) v(xb.xcmp.side_p) v(xb.xcmp.side_n)
.save i(v.xa.vinjp) i(v.xa.vinjn) i(v.xb.vinjp) i(v.xb.vinjn)

.control
set num_threads=1
op
let out_a = v(xa.outp)-v(xa.outn)
let out_b = v(xb.outp)-v(xb.outn)
let cm_a = (v(xa.outp)+v(xa.outn))/2
let cm_b = (v(xb.outp)+v(xb.outn))/2
echo "dc outputs and common modes a and b, comparator states"
print out_a out_b cm_a cm_b v(xa.y) v(xb.y) v(xb.xcmp.side_p) v(xb.xcmp.side_n)

* differential voltage injection
alter @v.xa.vinjp[acmag]=0.5
alter @v.xa.vinjn[acmag]=0.5
alter @v.xa.vinjn[acphase]=180
alter @v.xb.vinjp[acmag]=0.5
alter @v.xb.vinjn[acmag]=0.5
alter @v.xb.vinjn[acphase]=180
ac dec 20 10 1g
let tv_a = -(v(xa.outp)-v(xa.outn))/(v(neta_p)-v(neta_n))
let tv_b = -(v(xb.outp)-v(xb.outn))/(v(netb_p)-v(netb_n))
let open_a = (v(xa.outp)-v(xa.outn))/(v(xa.ota_inp)-v(xa.ota_inn))
let open_b = (v(xb.outp)-v(xb.outn))/(v(xb.ota_inp)-v(xb.ota_inn))
let dc_gain_db = db(open_a[0])
let hold_dc_gain_db = db(open_b[0])
echo "dc_gain_db = $&dc_gain_db"
echo "hold_dc_gain_db = $&hold_dc_gain_db"

* differential current injection
alter @v.xa.vinjp[acmag]=0
alter @v.xa.vinjn[acmag]=0
alter @v.xb.vinjp[acmag]=0
alter @v.xb.vinjn[acmag]=0
alter @i.xa.iinjp[acmag]=0.5
alter @i.xa.iinjn[acmag]=0.5
alter @i.xa.iinjn[acphase]=180
alter @i.xb.iinjp[acmag]=0.5
alter @i.xb.iinjn[acmag]=0.5
alter @i.xb.iinjn[acphase]=180
ac dec 20 10 1g
let ix_a = -(i(v.xa.vinjp)-i(v.xa.vinjn))
let ix_b = -(i(v.xb.vinjp)-i(v.xb.vinjn))
let ti_a = (1-ix_a)/ix_a
let ti_b = (1-ix_b)/ix_b
let t_a = (ac1.tv_a*ti_a-1)/(ac1.tv_a+ti_a+2)
let t_b = (ac1.tv_b*ti_b-1)/(ac1.tv_b+ti_b+2)
let mag_a = db(t_a)
let mag_b = db(t_b)
let phase_a = 180/pi*cph(t_a)
let phase_b = 180/pi*cph(t_b)
meas ac ugf_a when mag_a=0
meas ac ugf_b when mag_b=0
meas ac lag_a find phase_a at=ugf_a
meas ac lag_b find phase_b at=ugf_b
let integrate_phase_margin_deg = 180+lag_a
let hold_phase_margin_deg = 180+lag_b
let phase_margin_deg = integrate_phase_margin_deg
if hold_phase_margin_deg < integrate_phase_margin_deg
  let phase_margin_deg = hold_phase_margin_deg
end
let ugf_mhz = ugf_a/1e6
let hold_ugf_mhz = ugf_b/1e6
echo "integrate_phase_margin_deg = $&integrate_phase_margin_deg"
echo "hold_phase_margin_deg = $&hold_phase_margin_deg"
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "hold_ugf_mhz = $&hold_ugf_mhz"

* common-mode voltage injection
alter @i.xa.iinjp[acmag]=0
alter @i.xa.iinjn[acmag]=0
alter @i.xb.iinjp[acmag]=0
alter @i.xb.iinjn[acmag]=0
alter @v.xa.vinjp[acmag]=1
alter @v.xa.vinjn[acmag]=1
alter @v.xa.vinjn[acphase]=0
alter @v.xb.vinjp[acmag]=1
alter @v.xb.vinjn[acmag]=1
alter @v.xb.vinjn[acphase]=0
ac dec 20 10 1g
let tv_cm_a = -(v(xa.outp)+v(xa.outn))/(v(neta_p)+v(neta_n))
let tv_cm_b = -(v(xb.outp)+v(xb.outn))/(v(netb_p)+v(netb_n))

* common-mode current injection
alter @v.xa.vinjp[acmag]=0
alter @v.xa.vinjn[acmag]=0
alter @v.xb.vinjp[acmag]=0
alter @v.xb.vinjn[acmag]=0
alter @i.xa.iinjp[acmag]=1
alter @i.xa.iinjn[acmag]=1
alter @i.xa.iinjn[acphase]=0
alter @i.xb.iinjp[acmag]=1
alter @i.xb.iinjn[acmag]=1
alter @i.xb.iinjn[acphase]=0
ac dec 20 10 1g
let ix_cm_a = -(i(v.xa.vinjp)+i(v.xa.vinjn))
let ix_cm_b = -(i(v.xb.vinjp)+i(v.xb.vinjn))
let ti_cm_a = (2-ix_cm_a)/ix_cm_a
let ti_cm_b = (2-ix_cm_b)/ix_cm_b
let t_cm_a = (ac3.tv_cm_a*ti_cm_a-1)/(ac3.tv_cm_a+ti_cm_a+2)
let t_cm_b = (ac3.tv_cm_b*ti_cm_b-1)/(ac3.tv_cm_b+ti_cm_b+2)
let mag_cm_a = db(t_cm_a)
let mag_cm_b = db(t_cm_b)
let phase_cm_a = 180/pi*cph(t_cm_a)
let phase_cm_b = 180/pi*cph(t_cm_b)
meas ac ugf_cm_a when mag_cm_a=0
meas ac ugf_cm_b when mag_cm_b=0
meas ac lag_cm_a find phase_cm_a at=ugf_cm_a
meas ac lag_cm_b find phase_cm_b at=ugf_cm_b
let cm_phase_margin_deg = 180+lag_cm_a
let hold_cm_phase_margin_deg = 180+lag_cm_b
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
echo "hold_cm_phase_margin_deg = $&hold_cm_phase_margin_deg"
.endc
.end
