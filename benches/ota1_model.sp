ota1 model parameters: gain against output level, phi2 crossover and noise

.subckt ota1_copy en enb vdda target
xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xota ota_inp ota_inn outp outn cmc vbp vbpc vbnc enb vdda 0 ota1
xsc inp inn refp refn netp netn ota_inp ota_inn cmc vbn
+ low low high low high low high high high low low high high low low high enb vdda 0 int1_sc
xhigh high vdda 0 sg13g2_tiehi
xlow low vdda 0 sg13g2_tielo
vrefp refp_source 0 0.9
rrefp refp_source refp 1k
vrefn refn_source 0 0.3
rrefn refn_source refn 1k
vinp inp_source 0 0.6
rinp inp_source inp 1k
vinn inn_source 0 0.6
rinn inn_source inn 1k
vinjp netp outp dc 0 ac 0
vinjn netn outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
cw_ota_inp ota_inp 0 10f
cw_ota_inn ota_inn 0 10f
cw_outp outp 0 10f
cw_outn outn 0 10f
cw_cmc cmc 0 10f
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
.ends

* supplies
vsup vdda 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
venb enb_source 0 0
renb enb_source enb 1k

vtarget1 target1 0 0
xa en enb vdda target1 ota1_copy
.nodeset v(xa.vbp)=0.7 v(xa.xbias.kick)=0

.control
set num_threads=1
set wr_singlescale

* noise in the phi2 network, so the switches of int1_sc add their own thermal noise
noise v(xa.netp, xa.netn) v.xa.vinjp dec 20 100 1g
setplot noise1
wrdata noise_density.txt onoise_spectrum
destroy all

* phi2 loop gain by voltage and current injection, as in ota1_loop
* the crossover span lies on the dec 20 grid of a sweep from 1 khz, and a loop gain under
* 0 db at its start fails
alter @v.xa.vinjp[acmag]=0.5
alter @v.xa.vinjn[acmag]=0.5
alter @v.xa.vinjn[acphase]=180
ac dec 20 1meg 100meg
let tv = -(v(xa.outp)-v(xa.outn))/(v(xa.netp)-v(xa.netn))
set voltage_plot = $curplot
alter @v.xa.vinjp[acmag]=0
alter @v.xa.vinjn[acmag]=0
alter @i.xa.iinjp[acmag]=0.5
alter @i.xa.iinjn[acmag]=0.5
alter @i.xa.iinjn[acphase]=180
ac dec 20 1meg 100meg
let ix = -(i(v.xa.vinjp)-i(v.xa.vinjn))
let ti = (1-ix)/ix
let t = ({$voltage_plot}.tv*ti-1)/({$voltage_plot}.tv+ti+2)
let loop_db = db(t)
let loop_start_db = loop_db[0]
meas ac crossover_hz when loop_db=0
echo "loop_start_db = $&loop_start_db"
echo "crossover_hz = $&crossover_hz"
destroy all

* gain that holds each output level
* the servo inductors open the bench loop in ac, so vout / vin at 10 hz is the incremental
* gain there, and keepopinfo keeps the operating point of each ac
option keepopinfo
* the direct newton iteration never finds these operating points and every one ends in gmin
* stepping, so noopiter skips the failing iterations
option noopiter
alter @i.xa.iinjp[acmag]=0
alter @i.xa.iinjn[acmag]=0
alter @v.xa.vinjp[acmag]=0.5
alter @v.xa.vinjn[acmag]=0.5
echo "# level out gain" > ota1_levels.txt
foreach level -0.9 -0.85 -0.8 -0.75 -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  alter vtarget1 dc=$level
  ac lin 1 10 10
  let gain = mag((v(xa.outp)-v(xa.outn))/(v(xa.ota_inp)-v(xa.ota_inn)))
  set gain_text = "$&gain"
  setplot previous
  let out = v(xa.outp)-v(xa.outn)
  echo "$level $&out $gain_text" >> ota1_levels.txt
  destroy all
end
echo "ota1_levels_done = 1"
.endc
.end
