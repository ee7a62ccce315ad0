ota2_levels: incremental gain of ota2 against differential output level

vsup vdda 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
venb enb_source 0 0
renb enb_source enb 1k
vtarget target 0 0

* static switch levels
xhigh high vdda 0 sg13g2_tiehi
xlow low vdda 0 sg13g2_tielo

* int2_sc held in phi2 with the dac at +1
xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xota ota_inp ota_inn outp outn cmc vbp vbpc vbnc enb vdda 0 ota2
xsc inp inn refp refn netp netn ota_inp ota_inn cmc vbn
+ low low high high high low low high high low low high enb vdda 0 int2_sc

vrefp refp_source 0 0.9
rrefp refp_source refp 1k
vrefn refn_source 0 0.3
rrefn refn_source refn 1k
vinp inp_source 0 0.6
rinp inp_source inp 1k
vinn inn_source 0 0.6
rinn inn_source inn 1k

* voltage injection at the ota outputs
vinjp netp outp dc 0 ac 0
vinjn netn outn dc 0 ac 0

* wire estimates of int2 and of the comparator input
cw_ota_inp ota_inp 0 10f
cw_ota_inn ota_inn 0 10f
cw_outp outp 0 10f
cw_outn outn 0 10f
cw_cmc cmc 0 10f
cw_v2p netp 0 10f
cw_v2n netn 0 10f

* bench servos through 1 kohm and 1 TH, open in the ac analysis
bcm cm_drive 0 v=max(0,min(0.8,v(vbn)+100*((v(outp)+v(outn))/2-0.6)))
rcm cm_drive cm_r 1k
lcm cm_r cmc 1e12
bdm dm_drive 0 v=max(-0.1,min(0.1,10*(v(outp)-v(outn)-v(target))))
bip ip_drive 0 v=0.3-v(dm_drive)/2
bin in_drive 0 v=0.3+v(dm_drive)/2
rip ip_drive ip_r 1k
rin in_drive in_r 1k
lip ip_r ota_inp 1e12
lin in_r ota_inn 1e12

.nodeset v(vbp)=0.7 v(xbias.kick)=0

.control
set num_threads=1

* keepopinfo keeps the operating point of each ac, so no op of its own is run
* the gain is read at 1 khz, far under the 27 khz pole of ota2, because at 10 hz the
* leakage of the off switches into the high-impedance nodes still adds gain at 85 c
option keepopinfo
* the direct newton iteration never finds these operating points and every one ends in gmin
* stepping, so noopiter skips the failing iterations
option noopiter
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=0.5
alter @vinjn[acphase]=180
echo "# level out gain" > ota2_levels.txt
foreach level -0.9 -0.85 -0.8 -0.75 -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  alter vtarget dc=$level
  ac lin 1 1k 1k
  let gain = mag((v(outp)-v(outn))/(v(ota_inp)-v(ota_inn)))
  set gain_text = "$&gain"
  setplot previous
  let out = v(outp)-v(outn)
  echo "$level $&out $gain_text" >> ota2_levels.txt
  destroy all
end
echo "ota2_levels_done = 1"
.endc
.end
