.subckt ota1_replica vbp refn enb level vdda vss

* one sink finger of ota1 with the currents that feed it, so level is the cmc at which ota1
* balances. Every device repeats its ota1 counterpart at the same density and drain voltage,
* because the 4 um sink sits in moderate inversion, where 1 % of current moves level by 1 mV.

* power-down switches
* header 2.2 um against 2.35 um pro rata, because the 7.5 um source fingers carry 1 % more per
* width than ota1's 10 um fingers. Level then lies within 0.3 mV of ota1's balance at every corner.
xm1 vddo enb vdda vdda sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
xm31 level enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* half of one input branch, input at refn
xm2 tail vbp vddo vdda sg13_lv_pmos w=15u l=2u ng=2 as=2.55p ad=2.55p ps=16.4u pd=16.4u
xm3 fold refn tail tail sg13_lv_pmos w=20u l=2u ng=4 as=3.4p ad=3.4p ps=21.36u pd=21.36u

* half of one output branch
xm5 fold level vss vss sg13_lv_nmos w=9u l=4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xm6 level ngate fold vss sg13_lv_nmos w=1.75u l=0.5u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xm7 level pgate top vdda sg13_lv_pmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xm8 top vbp vddo vdda sg13_lv_pmos w=15u l=2u ng=2 as=2.55p ad=2.55p ps=16.4u pd=16.4u

* nmos booster, holds fold at ota1's fold level
xm9 nshift vbp vddo vdda sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xm10 vss fold nshift nshift sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm11 ngate nshift vss vss sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm12 ngate vbp vddo vdda sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* 30 fF of gate, because with the cascode drain on the low-impedance level this loop rings at
* 2.3 MHz at tt without it. A mim capacitor here stopped the slow wake-up transient on a time step.
xm32 vss ngate vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos booster, holds top at ota1's 0.15 V below the header
xm29 sinkbias vbp vddo vdda sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xm30 sinkbias sinkbias vss vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm13 pshift sinkbias vss vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm14 vddo top pshift vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm15 pgate pshift vddo vdda sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xm16 pgate sinkbias vss vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* 1 pF, ten times the refresh capacitors that it charges
xc1 level vss cap_cmim w=25.8u l=25.8u

cw_1 vddo vss 2f
cw_2 tail vss 2f
cw_3 fold vss 2f
cw_4 top vss 2f
.ends
