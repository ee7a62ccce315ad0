conv_full: one full-length conversion on transistors
.include analog/adc_top.sp
.include benches/clock_edges.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

xclock clk_src 0 clock_edges
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 2.2u 0 2.205u {vdd})
ren en_src en 1k
vst st_src 0 0
rst st_src st 1k
vrstn rstn_src 0 pwl(0 0 0.3u 0 0.305u {vdd})
rrstn rstn_src rst_n 1k
vrefp refp_src 0 0.9
rrefp refp_src refp 1k
vrefn refn_src 0 0.3
rrefn refn_src refn 1k

* +0.25 v
vinp inp_src 0 0.725
rinp inp_src inp 1k
vinn inn_src 0 0.475
rinn inn_src inn 1k

xdut inp inn refp refn clk en st rst_n
+ dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy vdda vddd 0 adc_top
cload_drdy drdy 0 10f

.control
save v(vdda) v(drdy) v(xdut.rst) v(xdut.y) v(dout19) v(dout18) v(dout17) v(dout16) v(dout15)
+ v(dout14) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* xspice devices would cut trtol to 1 and triple the time steps, so the analog default is kept
set xtrtol=7
tran 10n 1048.5u 0 20n

meas tran supply find v(vdda) at=1u
let level = supply / 2
echo "vdd $&supply" > conversion.txt
echo "vref 0.6" >> conversion.txt
echo "cycles 512" >> conversion.txt
echo "input 0.25" >> conversion.txt

* decisions, read mid phi2
let trst = -1
meas tran trst when v(xdut.rst)=$&level fall=1
let start = trst - 1u
echo "start 0" >> conversion.txt
let k = 1
while k < 1024
  let moment = start + k * 1u + 0.7u
  let decision = -9
  meas tran decision find v(xdut.y) at=$&moment
  echo "decision $&k $&decision" >> conversion.txt
  let k = k + 1
end

* words, read 200 ns after each drdy edge
foreach edge 1
  let ready = -1
  meas tran ready when v(drdy)=$&level rise=$edge
  let moment = ready + 200n
  echo -n "word $&ready" >> conversion.txt
  foreach bit 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    let pin = -9
    meas tran pin find v(dout$bit) at=$&moment
    echo -n " $&pin" >> conversion.txt
  end
  echo "" >> conversion.txt
end
.endc
.end
