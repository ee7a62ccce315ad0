* second integrator, ota2 with its switched-capacitor network
.subckt int2 inp inn refp refn outp outn vbp vbpc vbnc
+ p1e p1d p1db p2e p2d p2db pr prb dp dpb dn dnb enb vdda vss
xota ota_inp ota_inn outp outn cmc vbp vbpc vbnc enb vdda vss ota2
xsc inp inn refp refn outp outn ota_inp ota_inn cmc level
+ p1e p1d p1db p2e p2d p2db pr prb dp dpb dn dnb enb vdda vss int2_sc

* cmfb refresh level, the cmc at which ota2 balances
xlevel vbp vbnc enb level vdda vss ota2_replica

* wire estimates between ota and network
cw_ota_inp ota_inp vss 10f
cw_ota_inn ota_inn vss 10f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_cmc cmc vss 10f
cw_level level vss 10f
.ends int2
