* first integrator switched-capacitor network
.subckt int1_sc inp inn refp refn outp outn ota_inp ota_inn cmc vbn
+ p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb dp dpb dn dnb enb vdda vss

* input chopper, straight in half a and crossed in half b
* l 0.3 um lowers vth, so ron stays under 8 kohm at mid-rail at slow
xsp_n inp p1s tp vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp_p inp p1sb tp vdda sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xxp_n inn p1x tp vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxp_p inn p1xb tp vdda sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsn_n inn p1s tn vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_p inn p1sb tn vdda sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xxn_n inp p1x tn vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxn_p inp p1xb tn vdda sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dac, refp through pmos and refn through nmos
* both see 0.9 v of drive, so minimum length suffices
xdpp tp dpb refp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdpn tp dn refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdnp tn dnb refp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdnn tn dp refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sampling capacitors, 1 pf
xcsp tp bp cap_cmim w=25.8u l=25.8u
xcsn tn bn cap_cmim w=25.8u l=25.8u

* bottom plates, vcmi is refn
* early phases open these first, so the sample is set here and not by the input switches
xbp1 bp p1e refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2 bp p2e ota_inn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn1 bn p1e refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn2 bn p2e ota_inp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integrating capacitors, 5 pf for a1 = 1/5
xcip ota_inn outp cap_cmim w=57.7u l=57.7u
xcin ota_inp outn cap_cmim w=57.7u l=57.7u

* reset, inputs to vcmi and outputs to each other
* the outputs are never tied to the inputs, which would pull the pmos pair out of range
xri1 ota_inp pr refn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xri2 ota_inn pr refn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xro_n outp pr outn vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xro_p outp prb outn vdda sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sc-cmfb, continuous part
xccp outp cmc cap_cmim w=12.9u l=12.9u
xccn outn cmc cap_cmim w=12.9u l=12.9u

* sc-cmfb refresh, refp and refn on one side each, so their midpoint sets the output cm
xrpt rtp p1db refp vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrpb rbp p1d vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnt rtn p1d refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnb rbn p1d vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcrp rtp rbp cap_cmim w=8.15u l=8.15u
xcrn rtn rbn cap_cmim w=8.15u l=8.15u
xspo_n rtp p2d outp vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspo_p rtp p2db outp vdda sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsno_n rtn p2d outn vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsno_p rtn p2db outn vdda sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspc rbp p2d cmc vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnc rbn p2d cmc vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cmc starts from ground after power-down, where the refresh level on vbn is grounded too.
* tied to vbn and not to ground, so that it leaks nothing at the operating point; its 0.4 nA to
* ground at fast and 85 C would hold the output common mode 2 mV high
xpd cmc enb vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends int1_sc
