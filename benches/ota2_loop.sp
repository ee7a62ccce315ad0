ota2 loop gain in the integrating network

* the loop is broken at both ota outputs with Middlebrook's voltage and current injection,
* because the ota output and the capacitive network are both high impedance and a single
* injection there would misread the low-frequency gain.

* supplies and controls
vsup vdda 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
venb enb_source 0 0
renb enb_source enb 1k
vref ref_source 0 0.3
rref ref_source ref 1k

.subckt copy en enb ref vdda target=0
xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xota inp inn outp outn cmc vbp vbpc vbnc enb vdda 0 ota2

* loop break
vinjp netp outp dc 0 ac 0
vinjn netn outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* integrator network
ci1 netp inn 1.5p
ci2 netn inp 1.5p
cs1 inp ref 0.5p
cs2 inn ref 0.5p
cd1 inp ref 0.2p
cd2 inn ref 0.2p
cc1 netp cmc 0.05p
cc2 netn cmc 0.05p
cr1 netp cmc 0.05p
cr2 netn cmc 0.05p
ccomp1 netp 0 20f
ccomp2 netn 0 20f
cw_1 outp 0 10f
cw_2 outn 0 10f
cw_3 inp 0 10f
cw_4 inn 0 10f
cw_5 cmc 0 10f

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
lip ip_r inp 1e12
lin in_r inn 1e12
.ends

xa en enb ref vdda copy

.nodeset v(xa.vbp)=0.7 v(xa.xbias.kick)=0

.save v(xa.outp) v(xa.outn) v(xa.netp) v(xa.netn) v(xa.inp) v(xa.inn)
.save i(v.xa.vinjp) i(v.xa.vinjn)

.control
set num_threads=1
op
let out_a = v(xa.outp)-v(xa.outn)
let cm_a = (v(xa.outp)+v(xa.outn))/2
print out_a cm_a

* differential voltage injection
alter @v.xa.vinjp[acmag]=0.5
alter @v.xa.vinjn[acmag]=0.5
alter @v.xa.vinjn[acphase]=180
ac dec 20 10 1g
let tv_a = -(v(xa.outp)-v(xa.outn))/(v(xa.netp)-v(xa.netn))
let open_a = (v(xa.outp)-v(xa.outn))/(v(xa.inp)-v(xa.inn))
let dc_gain_db = db(open_a[0])
echo "dc_gain_db = $&dc_gain_db"

* differential current injection
alter @v.xa.vinjp[acmag]=0
alter @v.xa.vinjn[acmag]=0
alter @i.xa.iinjp[acmag]=0.5
alter @i.xa.iinjn[acmag]=0.5
alter @i.xa.iinjn[acphase]=180
ac dec 20 10 1g
let ix_a = -(i(v.xa.vinjp)-i(v.xa.vinjn))
let ti_a = (1-ix_a)/ix_a
let t_a = (ac1.tv_a*ti_a-1)/(ac1.tv_a+ti_a+2)
let mag_a = db(t_a)
let phase_a = 180/pi*cph(t_a)
meas ac ugf_a when mag_a=0
meas ac lag_a find phase_a at=ugf_a
let phase_margin_deg = 180+lag_a
let ugf_mhz = ugf_a/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"

* common-mode voltage injection
alter @i.xa.iinjp[acmag]=0
alter @i.xa.iinjn[acmag]=0
alter @v.xa.vinjp[acmag]=1
alter @v.xa.vinjn[acmag]=1
alter @v.xa.vinjn[acphase]=0
ac dec 20 10 1g
let tv_cm = -(v(xa.outp)+v(xa.outn))/(v(xa.netp)+v(xa.netn))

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
