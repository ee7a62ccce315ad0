.subckt ota2 inp inn outp outn cmc vbp vbpc vbnc enb vdda vss

* power-down header
* short channel, 3 mV at 15 uA
xm1 vddo enb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* 7.5 uA, 3.75 times the bias branch
xm2 tail vbp vddo vdda sg13_lv_pmos w=18u l=2u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u
* gm/Id 10 at 3.75 uA
xm3 foldn inp tail tail sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4 foldp inn tail tail sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output branch p
* 7.5 uA at cmc = vbn, sized for balance
xm5 foldp cmc vss vss sg13_lv_nmos w=3.8u l=2u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u
* bias replica density
xm6 outp vbnc foldp vss sg13_lv_nmos w=1.05u l=0.5u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u
xm7 outp vbpc topp vdda sg13_lv_pmos w=4.2u l=0.5u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
* 3.75 uA
xm8 topp vbp vddo vdda sg13_lv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* output branch n
xm9 foldn cmc vss vss sg13_lv_nmos w=3.8u l=2u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u
xm10 outn vbnc foldn vss sg13_lv_nmos w=1.05u l=0.5u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u
xm11 outn vbpc topn vdda sg13_lv_pmos w=4.2u l=0.5u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xm12 topn vbp vddo vdda sg13_lv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

cw_1 vddo vss 2f
cw_2 tail vss 2f
cw_3 foldp vss 2f
cw_4 foldn vss 2f
cw_5 topp vss 2f
cw_6 topn vss 2f
.ends
