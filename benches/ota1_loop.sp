ota1 loop gain in the first integrator's own network

* each copy has its own bias, ota1 and int1_sc, with the switches held by kit tie cells. The loop
* is broken at both ota outputs with Middlebrook's voltage and current injection, because the
* ota output and the capacitive network are both high impedance and a single injection there
* would misread the low-frequency gain.
* Copies: a integrating (phi2), b hold (phi1, int2_sc sampling), c and d integrating with the
* output held at +0.45 V and -0.45 V differential.

vsup vdda 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
venb enb_source 0 0
renb enb_source enb 1k

* static switch levels
xhigh high vdda 0 sg13g2_tiehi
xlow low vdda 0 sg13g2_tielo

.subckt copy en enb vdda netp netn p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb
+ dp dpb dn dnb target=0
xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xota ota_inp ota_inn outp outn cmc vbp vbpc vbnc enb vdda 0 ota1
xsc inp inn refp refn netp netn ota_inp ota_inn cmc vbn
+ p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb dp dpb dn dnb enb vdda 0 int1_sc

* pins of this copy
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

* wire estimates between ota and network
cw_ota_inp ota_inp 0 10f
cw_ota_inn ota_inn 0 10f
cw_outp outp 0 10f
cw_outn outn 0 10f
cw_cmc cmc 0 10f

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
xa en enb vdda neta_p neta_n low low high low high low high high high low low high
+ high low low high copy
xc en enb vdda netc_p netc_n low low high low high low high high high low low high
+ high low low high copy target=0.45
xd en enb vdda netd_p netd_n low low high low high low high high high low low high
+ high low low high copy target=-0.45

* phi1, straight input, dac idle: p1 high, p2 low
xb en enb vdda netb_p netb_n high high low high low low high low low high low high
+ low high low high copy

* second integrator sampling network on copy b in phi1
* its ota side sits behind open switches and gets its operating point from the bench
xnext netb_p netb_n next_refp next_refn next_outp next_outn next_inp next_inn next_cmc next_vbn
+ high high low low low high low high low high low high enb vdda 0 int2_sc
vnext_refp next_refp_source 0 0.9
rnext_refp next_refp_source next_refp 1k
vnext_refn next_refn_source 0 0.3
rnext_refn next_refn_source next_refn 1k
vnext_out next_out_source 0 0.6
rnext_outp next_out_source next_outp 100k
rnext_outn next_out_source next_outn 100k
vnext_in next_in_source 0 0.3
rnext_inp next_in_source next_inp 100k
rnext_inn next_in_source next_inn 100k
rnext_cmc next_in_source next_cmc 100k
rnext_vbn next_in_source next_vbn 100k
cw_next_p netb_p 0 10f
cw_next_n netb_n 0 10f

.nodeset v(xa.vbp)=0.7 v(xb.vbp)=0.7 v(xc.vbp)=0.7 v(xd.vbp)=0.7
.nodeset v(xa.xbias.kick)=0 v(xb.xbias.kick)=0 v(xc.xbias.kick)=0 v(xd.xbias.kick)=0

.save v(xa.outp) v(xa.outn) v(neta_p) v(neta_n) v(xa.ota_inp) v(xa.ota_inn)
.save v(xb.outp) v(xb.outn) v(netb_p) v(netb_n)
.save v(xc.outp) v(xc.outn) v(xc.ota_inp) v(xc.ota_inn)
.save v(xd.outp) v(xd.outn) v(xd.ota_inp) v(xd.ota_inn)
.save i(v.xa.vinjp) i(v.xa.vinjn) i(v.xb.vinjp) i(v.xb.vinjn)

.control
set num_threads=1
op
let out_a = v(xa.outp)-v(xa.outn)
let out_c = v(xc.outp)-v(xc.outn)
let out_d = v(xd.outp)-v(xd.outn)
let cm_a = (v(xa.outp)+v(xa.outn))/2
echo "dc outputs a, c, d and common mode a"
print out_a out_c out_d cm_a

* differential voltage injection
alter @v.xa.vinjp[acmag]=0.5
alter @v.xa.vinjn[acmag]=0.5
alter @v.xa.vinjn[acphase]=180
alter @v.xb.vinjp[acmag]=0.5
alter @v.xb.vinjn[acmag]=0.5
alter @v.xb.vinjn[acphase]=180
alter @v.xc.vinjp[acmag]=0.5
alter @v.xc.vinjn[acmag]=0.5
alter @v.xc.vinjn[acphase]=180
alter @v.xd.vinjp[acmag]=0.5
alter @v.xd.vinjn[acmag]=0.5
alter @v.xd.vinjn[acphase]=180
ac dec 20 10 1g
let tv_a = -(v(xa.outp)-v(xa.outn))/(v(neta_p)-v(neta_n))
let tv_b = -(v(xb.outp)-v(xb.outn))/(v(netb_p)-v(netb_n))
let open_a = (v(xa.outp)-v(xa.outn))/(v(xa.ota_inp)-v(xa.ota_inn))
let open_c = (v(xc.outp)-v(xc.outn))/(v(xc.ota_inp)-v(xc.ota_inn))
let open_d = (v(xd.outp)-v(xd.outn))/(v(xd.ota_inp)-v(xd.ota_inn))
let dc_gain_db = db(open_a[0])
let gain_045_db = db(open_c[0])
let gain_m045_db = db(open_d[0])
echo "dc_gain_db = $&dc_gain_db"
echo "gain_045_db = $&gain_045_db"
echo "gain_m045_db = $&gain_m045_db"

* differential current injection
alter @v.xa.vinjp[acmag]=0
alter @v.xa.vinjn[acmag]=0
alter @v.xb.vinjp[acmag]=0
alter @v.xb.vinjn[acmag]=0
alter @v.xc.vinjp[acmag]=0
alter @v.xc.vinjn[acmag]=0
alter @v.xd.vinjp[acmag]=0
alter @v.xd.vinjn[acmag]=0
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
let phase_margin_deg = 180+lag_a
let hold_phase_margin_deg = 180+lag_b
let ugf_mhz = ugf_a/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "hold_phase_margin_deg = $&hold_phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"

* common-mode voltage injection
alter @i.xa.iinjp[acmag]=0
alter @i.xa.iinjn[acmag]=0
alter @i.xb.iinjp[acmag]=0
alter @i.xb.iinjn[acmag]=0
alter @v.xa.vinjp[acmag]=1
alter @v.xa.vinjn[acmag]=1
alter @v.xa.vinjn[acphase]=0
ac dec 20 10 1g
let tv_cm = -(v(xa.outp)+v(xa.outn))/(v(neta_p)+v(neta_n))

* common-mode current injection
alter @v.xa.vinjp[acmag]=0
alter @v.xa.vinjn[acmag]=0
alter @i.xa.iinjp[acmag]=1
alter @i.xa.iinjn[acmag]=1
alter @i.xa.iinjn[acphase]=0
ac dec 20 10 1g
let ix_cm = -(i(v.xa.vinjp)+i(v.xa.vinjn))
let ti_cm = (2-ix_cm)/ix_cm
let t_cm = (ac3.tv_cm*ti_cm-1)/(ac3.tv_cm+ti_cm+2)
let mag_cm = db(t_cm)
let phase_cm = 180/pi*cph(t_cm)
meas ac ugf_cm when mag_cm=0
meas ac lag_cm find phase_cm at=ugf_cm
let cm_phase_margin_deg = 180+lag_cm
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"

.endc
.end
