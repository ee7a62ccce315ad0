.subckt ota1 inp inn outp outn cmc vbp vbpc vbnc enb vdda vss

* both cascodes are gain-boosted because an sg13_lv nmos cascode alone gives gm/gds near 20,
* which caps a plain folded cascode near 50 dB. vbpc and vbnc are not used here.

* power-down header
* short channel, 13 mV at 50 uA
xm1 vddo enb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input pair
* 25 uA, 12.5 times the bias branch
xm2 tail vbp vddo vdda sg13_lv_pmos w=60u l=2u ng=6 as=20.4p ad=20.4p ps=120.68u pd=120.68u
* gm/Id 14 at 12.5 uA, large against flicker noise
xm3 foldn inp tail tail sg13_lv_pmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm4 foldp inn tail tail sg13_lv_pmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* output branch p
* 25 uA at cmc = vbn
* 4 um long against flicker noise, which reaches the input at gm5 / gm3, about 1.5
xm5 foldp cmc vss vss sg13_lv_nmos w=18u l=4u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u
* gm/Id 15 at 12.5 uA
xm6 outp ngatep foldp vss sg13_lv_nmos w=3.5u l=0.5u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xm7 outp pgatep topp vdda sg13_lv_pmos w=14u l=0.5u ng=2 as=4.76p ad=4.76p ps=28.68u pd=28.68u
* 12.5 uA
xm8 topp vbp vddo vdda sg13_lv_pmos w=30u l=2u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* nmos booster p
* the fold node settles at the gate-source difference of xm11 and xm10, near 0.2 V.
* 1 uA
xm9 nshiftp vbp vddo vdda sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* weak inversion level shift
xm10 vss foldp nshiftp nshiftp sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* strong inversion, long for gain
xm11 ngatep nshiftp vss vss sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 1 uA
xm12 ngatep vbp vddo vdda sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* booster sink bias
* the sinks must not follow cmc, because a low cmc at wake-up would starve the pmos
* boosters, cut the pmos cascodes and hold the outputs low
xm29 sinkbias vbp vddo vdda sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* same density as the sinks
xm30 sinkbias sinkbias vss vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* pmos booster p
* 1 uA
xm13 pshiftp sinkbias vss vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* weak inversion level shift
xm14 vddo topp pshiftp vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bias density, 0.15 V on xm8
xm15 pgatep pshiftp vddo vdda sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* 1 uA
xm16 pgatep sinkbias vss vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* output branch n
xm17 foldn cmc vss vss sg13_lv_nmos w=18u l=4u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u
xm18 outn ngaten foldn vss sg13_lv_nmos w=3.5u l=0.5u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xm19 outn pgaten topn vdda sg13_lv_pmos w=14u l=0.5u ng=2 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xm20 topn vbp vddo vdda sg13_lv_pmos w=30u l=2u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* nmos booster n
xm21 nshiftn vbp vddo vdda sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xm22 vss foldn nshiftn nshiftn sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm23 ngaten nshiftn vss vss sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm24 ngaten vbp vddo vdda sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* pmos booster n
xm25 pshiftn sinkbias vss vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm26 vddo topn pshiftn vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm27 pgaten pshiftn vddo vdda sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xm28 pgaten sinkbias vss vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends
