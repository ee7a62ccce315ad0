ota1_offset: input-referred offset of the first OTA

* supplies and controls
vsup vdda 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
venb enb_source 0 0
renb enb_source enb 1k

xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xota inp inn outp outn cmc vbp vbpc vbnc enb vdda 0 ota1

* wire estimates
cw_1 outp 0 10f
cw_2 outn 0 10f
cw_3 inp 0 10f
cw_4 inn 0 10f
cw_5 cmc 0 10f

* bench servos
* cmc holds the output common mode at 0.6 V in place of the sc-cmfb, and the differential servo
* moves the inputs about 0.3 V until the differential output is zero. Its clamp at +-0.3 V lies
* far above the row's bound, so a servo that runs into it fails the row.
bcm cm_drive 0 v=max(0,min(0.8,v(vbn)+100*((v(outp)+v(outn))/2-0.6)))
rcm cm_drive cmc 1k
bdm dm_drive 0 v=max(-0.3,min(0.3,10*(v(outp)-v(outn))))
bip ip_drive 0 v=0.3-v(dm_drive)/2
bin in_drive 0 v=0.3+v(dm_drive)/2
rip ip_drive inp 1k
rin in_drive inn 1k

.nodeset v(vbp)=0.7 v(xbias.kick)=0

.control
set num_threads=1
op
let ota_offset_mv = 1e3*(v(inp)-v(inn))
let ota_offset_abs_mv = abs(ota_offset_mv)
let output_mv = 1e3*(v(outp)-v(outn))
let output_cm = (v(outp)+v(outn))/2
echo "ota_offset_mv = $&ota_offset_mv"
echo "ota_offset_abs_mv = $&ota_offset_abs_mv"
echo "output_mv = $&output_mv"
echo "output_cm = $&output_cm"
.endc
.end
