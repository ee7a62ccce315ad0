* 1 mhz clock at the pin, low for the first half of each cycle
* edges of 5 ns in ten segments, so that every step across the logic threshold is short.
* a single 5 ns ramp stopped the transient solver where the pin crossed the input thresholds.
* flat corners from 22 to 58 ns after the falling edge hold the step to 4 ns while p1e rises
* and the comparator decides, which happens 29 to 50 ns after the edge over the corners and
* crossings. a longer step across the decision let the latch's newton iterate run away, and
* the kit's psp devices gave a nan there from which no shorter step recovers.
.subckt clock_edges out vss
vclk out vss pwl(0 {vdd} 0.5n {vdd*0.9} 1n {vdd*0.8} 1.5n {vdd*0.7} 2n {vdd*0.6} 2.5n {vdd*0.5}
+ 3n {vdd*0.4} 3.5n {vdd*0.3} 4n {vdd*0.2} 4.5n {vdd*0.1} 5n {0}
+ 22n {0} 26n {0} 30n {0} 34n {0} 38n {0} 42n {0} 46n {0} 50n {0} 54n {0} 58n {0}
+ 500n {0} 500.5n {vdd*0.1} 501n {vdd*0.2} 501.5n {vdd*0.3} 502n {vdd*0.4} 502.5n {vdd*0.5}
+ 503n {vdd*0.6} 503.5n {vdd*0.7} 504n {vdd*0.8} 504.5n {vdd*0.9} 505n {vdd} 1000n {vdd}) r=0
.ends clock_edges
