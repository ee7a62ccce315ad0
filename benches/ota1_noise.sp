ota1_noise: first OTA noise in its integrating network, a .noise estimate

* supplies and controls
vsup vdda 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
venb enb_source 0 0
renb enb_source enb 1k
vref ref_source 0 0.3
rref ref_source ref 1k

.subckt copy en enb ref vdda target=0 cs=1p cr=0.1p cnext=0
xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xota inp inn outp outn cmc vbp vbpc vbnc enb vdda 0 ota1

* loop break
vinjp netp outp dc 0 ac 0
vinjn netn outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* integrator network
ci1 netp inn 5p
ci2 netn inp 5p
cs1 inp ref {cs}
cs2 inn ref {cs}
cc1 netp cmc 0.25p
cc2 netn cmc 0.25p
cr1 netp cmc {cr}
cr2 netn cmc {cr}
cn1 netp ref {cnext}
cn2 netn ref {cnext}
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

.nodeset v(xa.vbp)=0.7
.nodeset v(xa.xbias.kick)=0

.control
set num_threads=1
op
noise v(xa.netp, xa.netn) v.xa.vinjp dec 20 10 1g
setplot noise2
let out_noise_uv = sqrt(onoise_total^2) * 1e6
* the virtual ground carries the output noise times the feedback factor ci1 / (ci1 + cs1),
* and cs1 freezes that noise as charge when its bottom plate opens, so it is the input-referred sample
let sample_noise_uv = out_noise_uv * 5 / 6
* cascade-of-integrators weighting over two halves of 512 cycles
let decimated_noise_uv = sample_noise_uv / sqrt(768)
print out_noise_uv sample_noise_uv decimated_noise_uv
.endc
.end
