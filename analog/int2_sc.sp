* second integrator switched-capacitor network
.subckt int2_sc inp inn refp refn outp outn ota_inp ota_inn cmc vbn
+ p1e p1d p1db p2e p2d p2db pr prb dp dpb dn dnb enb vdda vss

* sampling of the first integrator output
* ron under 13 kohm at mid-rail at slow, 7 ns with cs2
xsp_n inp p1d tp vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp_p inp p1db tp vdda sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_n inn p1d tn vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn_p inn p1db tn vdda sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* top plates shorted in phi2, so only the differential sample moves charge
xst_n tp p2d tn vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst_p tp p2db tn vdda sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sampling capacitors, 0.5 pf for c2 = 1/3
xcsp tp bp cap_cmim w=18.25u l=18.25u
xcsn tn bn cap_cmim w=18.25u l=18.25u

* dac capacitors, 0.2 pf for d2 = 2/15
* their top plates meet in phi1 and settle at the reference midpoint
xcdp dtp bp cap_cmim w=11.55u l=11.55u
xcdn dtn bn cap_cmim w=11.55u l=11.55u
xdt_n dtp p1d dtn vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdt_p dtp p1db dtn vdda sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdpp dtp dpb refp vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdpn dtp dn refn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdnp dtn dnb refp vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdnn dtn dp refn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bottom plates, shared by the sampling and dac capacitors
xbp1 bp p1e refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2 bp p2e ota_inn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn1 bn p1e refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn2 bn p2e ota_inp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integrating capacitors, 1.5 pf
xcip ota_inn outp cap_cmim w=31.6u l=31.6u
xcin ota_inp outn cap_cmim w=31.6u l=31.6u

* reset
xri1 ota_inp pr refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xri2 ota_inn pr refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xro_n outp pr outn vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xro_p outp prb outn vdda sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sc-cmfb, continuous part
xccp outp cmc cap_cmim w=8.15u l=8.15u
xccn outn cmc cap_cmim w=8.15u l=8.15u

* sc-cmfb refresh
xrpt rtp p1db refp vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrpb rbp p1d vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnt rtn p1d refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnb rbn p1d vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcrp rtp rbp cap_cmim w=5.75u l=5.75u
xcrn rtn rbn cap_cmim w=5.75u l=5.75u
xspo_n rtp p2d outp vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspo_p rtp p2db outp vdda sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsno_n rtn p2d outn vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsno_p rtn p2db outn vdda sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspc rbp p2d cmc vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnc rbn p2d cmc vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cmc starts from ground after power-down, where the refresh level on vbn is grounded too.
* tied to vbn and not to ground, so that it leaks nothing at the operating point; its 0.4 nA to
* ground at fast and 85 C would hold the output common mode 4 mV high
xpd cmc enb vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
cw_tp tp vss 2f
cw_tn tn vss 2f
cw_dtp dtp vss 2f
cw_dtn dtn vss 2f
cw_bp bp vss 2f
cw_bn bn vss 2f
cw_rtp rtp vss 2f
cw_rtn rtn vss 2f
cw_rbp rbp vss 2f
cw_rbn rbn vss 2f
.ends int2_sc
