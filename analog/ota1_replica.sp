.subckt ota1_replica vbp enb level vdda vss

* level is the gate voltage at which one 9 um sink finger of ota1 carries the current that ota1
* feeds it, with its drain held near ota1's fold node

* power-down switches
* header at ota1's 13 mV drop for a quarter of its current
xm1 vddo enb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm31 level enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sink current
* one source for the input half and the top source that meet at a sink finger. Its fingers are
* 9.3 um against ota1's 10 um, because its drain sits far from vddo while ota1's top sources run
* 0.15 V from it, 6 to 9 % under saturation. This width puts level on ota1's balance.
xm2 gate vbp vddo vdda sg13_lv_pmos w=28u l=2u ng=3 as=9.52p ad=9.52p ps=56.68u pd=56.68u

* sink and cascode
* ota1's booster holds its fold node at 0.12, 0.20 and 0.31 V at slow, tt and fast, and at 4 um
* the sink finger carries up to 12 % more current with its drain at level than at the fold node.
* The cascode runs in weak inversion 24 kohm above level, so sinkdrain follows the fold node over
* temperature the way the booster's level shift does, within 20 mV at every corner.
xr1 gate level vss rppd w=0.5u l=46u b=0
xm6 level gate sinkdrain vss sg13_lv_nmos w=30u l=0.13u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u
* one finger of xm5
xm5 sinkdrain level vss vss sg13_lv_nmos w=9u l=4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* no capacitor on level, because 1 pF of mim here stopped the wake-up transient at slow on a
* time step. The refresh edges then kick level, which moves cm1 up by 2.4 mV at tt.
cw_1 vddo vss 2f
cw_2 gate vss 2f
cw_3 sinkdrain vss 2f
.ends
