ota1_alone: open-loop gain of the first ota with a bench mirror diode

vsup vdda 0 {vdd}
venb enb_source 0 0
renb enb_source enb 1k

* bias branch
* the bias block's mirror diode with about 2 uA from an rppd resistor, because the bias block
* itself is not drawn
xdiode vbp vbp vdda vdda sg13_lv_pmos w=4.8u l=2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xload vbp 0 0 rppd w=0.5u l=570u b=0

xota inp inn outp outn cmc vbp vbp vbp enb vdda 0 ota1

* integrating capacitors as load
cload_p outp 0 5p
cload_n outn 0 5p

* bench servos
* they set the operating point through 1 kohm and 1 TH, which open both loops in the ac
* analysis, while 1 uF couples the ac input to the ota inputs
bcm cm_drive 0 v=max(0,min(0.8,0.35+100*((v(outp)+v(outn))/2-0.6)))
rcm cm_drive cm_r 1k
lcm cm_r cmc 1e12
bdm dm_drive 0 v=max(-0.1,min(0.1,10*(v(outp)-v(outn))))
bip ip_drive 0 v=0.3-v(dm_drive)/2
bin in_drive 0 v=0.3+v(dm_drive)/2
rip ip_drive ip_r 1k
rin in_drive in_r 1k
lip ip_r inp 1e12
lin in_r inn 1e12
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
ccp acp inp 1u
ccn acn inn 1u

.control
set num_threads=1
op
let supply_ua = -1e6*i(vsup)
echo "supply_ua = $&supply_ua"
ac dec 10 10 100
let open = (v(outp)-v(outn))/(v(inp)-v(inn))
let dc_gain_db = db(open[0])
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
