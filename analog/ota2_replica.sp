.subckt ota2_replica vbp vbnc enb level vdda vss

* level is the gate voltage at which one sink of ota2 carries the current that ota2 feeds it,
* with its drain under an nmos cascode on vbnc as in ota2

* power-down switches
* header half of ota2's
xm1 vddo enb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm13 level enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sink current
* one source for the input half and the top source that meet at a sink. Its fingers are 8.5 um
* against ota2's 9 um, because its drain sits far from vddo while ota2's top sources sit under
* their pmos cascodes. This width puts level on ota2's balance.
xm2 level vbp vddo vdda sg13_lv_pmos w=17u l=2u ng=2 as=5.78p ad=5.78p ps=34.68u pd=34.68u

* sink and cascode
* twice xm6 of ota2 at twice its current, so the sink drain sits at ota2's fold node
xm6 level vbnc sinkdrain vss sg13_lv_nmos w=2.1u l=0.5u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
xm5 sinkdrain level vss vss sg13_lv_nmos w=3.8u l=2u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u

* no capacitor on level, as in ota1_replica
cw_1 vddo vss 2f
cw_2 sinkdrain vss 2f
.ends
