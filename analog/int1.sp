* first integrator, ota1 with its switched-capacitor network
.subckt int1 inp inn refp refn outp outn vbp vbpc vbnc
+ p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb dp dpb dn dnb enb vdda vss
xota ota_inp ota_inn outp outn cmc vbp vbpc vbnc enb vdda vss ota1
xsc inp inn refp refn outp outn ota_inp ota_inn cmc level
+ p1e p1d p1db p1s p1sb p1x p1xb p2e p2d p2db pr prb dp dpb dn dnb enb vdda vss int1_sc

* cmfb refresh level
* the refresh bottom plates take the cmc at which ota1 balances, because the cmfb adds any
* difference to the output common mode and vbn misses that cmc by up to 27 mV
xlevel vbp enb level vdda vss ota1_replica

* wire estimates between ota and network
cw_ota_inp ota_inp vss 10f
cw_ota_inn ota_inn vss 10f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_cmc cmc vss 10f
cw_level level vss 10f
.ends int1
