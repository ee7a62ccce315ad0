* 1 mhz clock at the pin, low for the first half of each cycle
* edges of 5 ns in ten segments, so that every step across the logic threshold is short.
* a single 5 ns ramp stopped the transient solver where the pin crossed the input thresholds.
* flat corners from 22 to 58 ns after the falling edge hold the step to 4 ns while p1e rises
* and the comparator decides, which happens 29 to 50 ns after the edge over the corners and
* crossings. a longer step across the decision let the latch's newton iterate run away, and
* the kit's psp devices gave a nan there from which no shorter step recovers.
* the period repeats from the 58 ns corner (r=58n). ngspice finds the next corner by wrapping
* the time into the period, and at some period starts the rounding left no corner ahead, so a
* period that began on the falling edge let the first step cross the whole edge.
* the corners 1 ns before each edge keep the step short into it, for single-ramp edges too.
.subckt clock_edges out vss
vclk out vss pwl(0 {vdd} 0.5n {vdd*0.9} 1n {vdd*0.8} 1.5n {vdd*0.7} 2n {vdd*0.6} 2.5n {vdd*0.5}
+ 3n {vdd*0.4} 3.5n {vdd*0.3} 4n {vdd*0.2} 4.5n {vdd*0.1} 5n {0}
+ 22n {0} 26n {0} 30n {0} 34n {0} 38n {0} 42n {0} 46n {0} 50n {0} 54n {0} 58n {0}
+ 499n {0} 500n {0} 500.5n {vdd*0.1} 501n {vdd*0.2} 501.5n {vdd*0.3} 502n {vdd*0.4} 502.5n {vdd*0.5}
+ 503n {vdd*0.6} 503.5n {vdd*0.7} 504n {vdd*0.8} 504.5n {vdd*0.9} 505n {vdd} 999n {vdd} 1000n {vdd}
+ 1000.5n {vdd*0.9} 1001n {vdd*0.8} 1001.5n {vdd*0.7} 1002n {vdd*0.6} 1002.5n {vdd*0.5}
+ 1003n {vdd*0.4} 1003.5n {vdd*0.3} 1004n {vdd*0.2} 1004.5n {vdd*0.1} 1005n {0}
+ 1022n {0} 1026n {0} 1030n {0} 1034n {0} 1038n {0} 1042n {0} 1046n {0} 1050n {0} 1054n {0} 1058n {0}) r=58n
.ends clock_edges
