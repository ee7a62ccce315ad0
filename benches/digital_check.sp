digital_check: sequencer in d_cosim behind the pin bridges and output buffers
.include analog/digital.sp

xdigital clk en st rst_n y rst chop force
+ dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy vddd 0 digital

vddd vddd 0 {vdd}

* inputs through 1 kohm
* CLK falls a quarter cycle after EN rises, so first_word_cycles is the
* whole number of cycles between them.
vclk clk_source 0 pulse(0 {vdd} 0.75u 5n 5n 0.495u 1u)
r_clk clk_source clk 1k
ven en_source 0 pwl(0 0 2u 0 2.005u {vdd})
r_en en_source en 1k
vst st_source 0 {vdd}
r_st st_source st 1k
vrst_n rst_n_source 0 pwl(0 0 1u 0 1.005u {vdd})
r_rst_n rst_n_source rst_n 1k

* y low in every half A and high in every half B (RA = -494, RB = 560 at M = 32),
* so each word is -1054
vy y_source 0 pulse(0 {vdd} 54.5u 5n 5n 31.995u 64u)
r_y y_source y 1k

* next-stage loads
cload_rst rst 0 20f
cload_chop chop 0 20f
cload_force force 0 20f
cload_dout19 dout19 0 20f
cload_dout18 dout18 0 20f
cload_dout17 dout17 0 20f
cload_dout16 dout16 0 20f
cload_dout15 dout15 0 20f
cload_dout14 dout14 0 20f
cload_dout13 dout13 0 20f
cload_dout12 dout12 0 20f
cload_dout11 dout11 0 20f
cload_dout10 dout10 0 20f
cload_dout9 dout9 0 20f
cload_dout8 dout8 0 20f
cload_dout7 dout7 0 20f
cload_dout6 dout6 0 20f
cload_dout5 dout5 0 20f
cload_dout4 dout4 0 20f
cload_dout3 dout3 0 20f
cload_dout2 dout2 0 20f
cload_dout1 dout1 0 20f
cload_dout0 dout0 0 20f
cload_drdy drdy 0 20f

.control
set num_threads=1
save v(clk) v(en) v(rst) v(chop) v(force) v(drdy)
+ v(dout19) v(dout18) v(dout17) v(dout16) v(dout15) v(dout14) v(dout13) v(dout12) v(dout11) v(dout10)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 100n 170u
let half = @vddd[dc] / 2
let t_en = -1
let t_drdy = -1
meas tran t_en when v(en)=$&half rise=1
meas tran t_drdy when v(drdy)=$&half rise=1
let first_word_cycles = floor((t_drdy - t_en) / 1e-6)

* rising edges after enable
* a sequencer.vvp that d_cosim can't find only gives a warning and leaves
* every output still, so the edges are counted.
let last = length(time) - 1
let enabled = time[1,last] gt t_en
let high = v(rst) gt half
let rising = enabled * (high[1,last] gt high[0,last - 1])
let rst_edges = mean(rising) * length(rising)
let high = v(chop) gt half
let rising = enabled * (high[1,last] gt high[0,last - 1])
let chop_edges = mean(rising) * length(rising)
let high = v(drdy) gt half
let rising = enabled * (high[1,last] gt high[0,last - 1])
let drdy_edges = mean(rising) * length(rising)

* force edges after enable, each within 10 ns after a rising clk edge
let high = v(force) gt half
let changes = abs(high[1,last] - high[0,last - 1])
let crossings = mean(changes) * length(changes)
let force_edges = 0
let force_off_rising = 0
let crossing = 1
while crossing le crossings
  let edge = -1
  meas tran edge when v(force)=$&half cross=$&crossing
  if edge gt t_en
    let force_edges = force_edges + 1
    let earlier = edge - 10n
    let clock_now = -1
    let clock_before = -1
    meas tran clock_now find v(clk) at=$&edge
    meas tran clock_before find v(clk) at=$&earlier
    if clock_now lt half | clock_before gt half
      let force_off_rising = force_off_rising + 1
    end
  end
  let crossing = crossing + 1
end

* first word, averaged over the cycle in which drdy is high
let window = (time gt t_drdy + 0.2e-6) * (time lt t_drdy + 0.8e-6)
let points = mean(window) * length(window)
let word = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let level = mean(v(dout$bit) * window) * length(window) / points
  if level gt half
    let word = word + weight
  end
  let weight = weight * 2
end
if word ge 524288
  let word = word - 1048576
end

print rst_edges chop_edges drdy_edges force_edges force_off_rising first_word_cycles word
.endc
.end
