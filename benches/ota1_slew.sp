ota1 slew current, outputs held at the common mode with the input pair overdriven both ways

vsup vdda 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
venb enb_source 0 0
renb enb_source enb 1k

xbias en enb vbp vbpc vbnc vbn vdda 0 bias
xota inp inn outp outn cmc vbp vbpc vbnc enb vdda 0 ota1
vinp inp_source 0 0.5
rinp inp_source inp 1k
vinn inn_source 0 0.1
rinn inn_source inn 1k
vop outp 0 0.6
von outn 0 0.6
bcmc cmc_drive 0 v=v(vbn)
rcmc cmc_drive cmc 1k
.nodeset v(vbp)=0.7 v(xbias.kick)=0
.control
set num_threads=1
op
let slew_current_a = abs(i(vop)-i(von))/2
echo "slew_current_a = $&slew_current_a"
.endc
.end
