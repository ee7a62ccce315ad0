.subckt ota2_replica vbp vbpc vbnc refn enb level vdda vss

* one half of ota2 with its output tied to the sink gate, so level is the cmc at which ota2
* balances. Every device repeats its ota2 counterpart; only the output sits at level and not
* at 0.6 V, which the cascodes keep to 1.5 mV of level.

* power-down switches, the header half of ota2's
xm1 vddo enb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm13 level enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* half of the input pair, input at refn
xm2 tail vbp vddo vdda sg13_lv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xm3 fold refn tail tail sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* one output branch
xm5 fold level vss vss sg13_lv_nmos w=3.8u l=2u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u
xm6 level vbnc fold vss sg13_lv_nmos w=1.05u l=0.5u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u
xm7 level vbpc top vdda sg13_lv_pmos w=4.2u l=0.5u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xm8 top vbp vddo vdda sg13_lv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* 0.5 pF, ten times the refresh capacitors that it charges
xc1 level vss cap_cmim w=18.25u l=18.25u

cw_1 vddo vss 2f
cw_2 tail vss 2f
cw_3 fold vss 2f
cw_4 top vss 2f
.ends
