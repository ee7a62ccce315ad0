.subckt bias en enb vbp vbpc vbnc vbn vdda vss

* power-down switches
* short channel, off leakage
xm1 vddb enb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pull-ups, minimum size
xm2 vbp en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm3 vbpc en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm4 kick en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pull-downs, minimum size
xm5 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm6 vbnc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* footer, under 1 mV at 5 uA
xm7 rb en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* beta multiplier
* l 2 um as in the ota sources
xm8 na vbp vddb vdda sg13_lv_pmos w=4.8u l=2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xm9 vbp vbp vddb vdda sg13_lv_pmos w=4.8u l=2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
* ratio 20 for 125 mV across r
xm10 na na rb vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm11 vbp na ra vss sg13_lv_nmos w=80u l=1u ng=8 as=27.2p ad=27.2p ps=160.68u pd=160.68u
* 63 kohm for 2 uA
xr1 ra rb vss rppd w=0.5u l=121u b=0

* start-up
* the kick node is held at vdda in power-down and rises with vdda on a supply ramp. It turns
* on xm13 until the mirrored current in xm12 discharges it, after which the branch is idle.
xc1 vdda kick cap_cmim w=10u l=10u
* quarter of xm10
xm12 kick na rb vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum size
xm13 vbp kick na vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ota current-source gate
* 2 uA
xm14 vbn vbp vddb vdda sg13_lv_pmos w=4.8u l=2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
* sets cmc = vbn at balance in both otas
xm15 vbn vbn vss vss sg13_lv_nmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
* 1.9 pF against cmfb refresh charge
xc2 vbn vss cap_cmim w=36u l=36u

* nmos cascode gate
* 2 uA
xm16 vbnc vbp vddb vdda sg13_lv_pmos w=4.8u l=2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
* ota2 cascode density
xm17 vbnc vbnc nc vss sg13_lv_nmos w=0.56u l=0.5u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u
* 100 kohm, 0.2 V below the cascode
xr2 nc vss vss rppd w=0.5u l=192u b=0

* pmos cascode gate
* 110 kohm, 0.11 V across the top source
xr3 vddb pc vdda rppd w=0.5u l=212u b=0
* twice the cascode density
xm18 vbpc vbpc pc vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1 uA, half of xm10
xm19 vbpc na rb vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* decoupling
xc3 vdda vbp cap_cmim w=20u l=20u

cw_1 na vss 2f
cw_2 ra vss 2f
cw_3 rb vss 2f
cw_4 vddb vss 2f
cw_5 kick vss 2f
cw_6 nc vss 2f
cw_7 pc vss 2f
.ends
