* two-phase non-overlapping clock generator
.subckt clockgen clk en rst chop ena enb p1e p1d p1db p1s p1sb p1x p1xb
+ p2e p2d p2db pr prb vdda vss

* enable buffer, unswitched
* sized for the power-down gates of every analog block
xenb_n enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenb_p enb en vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xena_n ena enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xena_p ena enb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clock gate at the pin, unswitched
* request1 is high while clk is low, and stays high in power-down
xgate_p1 request1 clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_p2 request1 en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_n1 request1 clk gate_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_n2 gate_stack en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* header for the phase logic
* minimum length for low leakage, width for about 0.1 v of droop on an edge
xhead vlogic enb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5 pf on the switched supply
* without it the droop of an edge moved the threshold of the inverter on the rc ramp,
* which then chattered at its switching point
xdecap vlogic vss cap_cmim w=18u l=18u

* phase 1 request, gated by the end of delayed phase 2
xe1_p1 early1_n request1 vlogic vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1_p2 early1_n late2_n vlogic vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1_n1 early1_n request1 e1_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1_n2 e1_stack late2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* early to delayed phase 1
* four long-channel stages with mim loads, 8.9 ns from early to delayed at tt
* an rc ramp of 12 ns here made the inverter behind it stop the transient solver at its threshold.
* the loads were mos gates, which took a device evaluation each on every newton step of a conversion.
* the mim spreads the delay more over corners, so it is sized for 5 ns of gap at ff, 1.32 v and -40 c.
xd11_n d1_1 early1_n vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd11_p d1_1 early1_n vlogic vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd11_c d1_1 vss cap_cmim w=6.8u l=6.8u
xd12_n d1_2 d1_1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd12_p d1_2 d1_1 vlogic vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd12_c d1_2 vss cap_cmim w=6.8u l=6.8u
xd13_n d1_3 d1_2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd13_p d1_3 d1_2 vlogic vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd13_c d1_3 vss cap_cmim w=6.8u l=6.8u
xd14_n ramp1 d1_3 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd14_p ramp1 d1_3 vlogic vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd14_c ramp1 vss cap_cmim w=6.8u l=6.8u
xl1_n late1 ramp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl1_p late1 ramp1 vlogic vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl1b_n late1_n late1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl1b_p late1_n late1 vlogic vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* phase 2 request, gated by the end of delayed phase 1
xe2_p1 e2_stack request1 vlogic vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe2_p2 early2 late1 e2_stack vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe2_n1 early2 request1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xe2_n2 early2 late1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xe2b_n early2_n early2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xe2b_p early2_n early2 vlogic vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* early to delayed phase 2
xd21_n d2_1 early2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd21_p d2_1 early2 vlogic vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd21_c d2_1 vss cap_cmim w=6.8u l=6.8u
xd22_n d2_2 d2_1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd22_p d2_2 d2_1 vlogic vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd22_c d2_2 vss cap_cmim w=6.8u l=6.8u
xd23_n d2_3 d2_2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd23_p d2_3 d2_2 vlogic vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd23_c d2_3 vss cap_cmim w=6.8u l=6.8u
xd24_n ramp2 d2_3 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd24_p ramp2 d2_3 vlogic vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd24_c ramp2 vss cap_cmim w=6.8u l=6.8u
xl2_n late2_n ramp2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl2_p late2_n ramp2 vlogic vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sequencer inputs
xchop_n chop_n chop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xchop_p chop_n chop vlogic vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_n reset_n rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_p reset_n rst vlogic vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output drivers
* the phase pull-ups share one stacked enb header, which keeps the off width and the
* leakage at ff and 85 c low. every phase has its own enb pull-down, so it stays low in power-down.
xdrive1 drive_stack enb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive2 vdrive enb drive_stack vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* p1e
xp1e_p1 p1e early1_n vdrive vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1e_n1 p1e early1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1e_n2 p1e enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* p1d and p1db
xp1d_p1 p1d late1_n vdrive vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1d_n1 p1d late1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1d_n2 p1d enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1db_n p1db p1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1db_p p1db p1d vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* p1s and p1sb, straight input while chop is low
xp1s_p1 p1s_stack chop vdrive vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp1s_p2 p1s late1_n p1s_stack vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp1s_n1 p1s chop vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1s_n2 p1s late1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1s_n3 p1s enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1sb_n p1sb p1s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1sb_p p1sb p1s vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* p1x and p1xb, crossed input while chop is high
xp1x_p1 p1x_stack chop_n vdrive vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp1x_p2 p1x late1_n p1x_stack vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp1x_n1 p1x chop_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1x_n2 p1x late1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1x_n3 p1x enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1xb_n p1xb p1x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1xb_p p1xb p1x vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* p2e
xp2e_p1 p2e early2_n vdrive vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2e_n1 p2e early2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2e_n2 p2e enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* p2d and p2db
xp2d_p1 p2d late2_n vdrive vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2d_n1 p2d late2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2d_n2 p2d enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2db_n p2db p2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2db_p p2db p2d vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pr and prb, early phase 1 while rst is high
xpr_p1 pr_stack reset_n vdrive vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpr_p2 pr early1_n pr_stack vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpr_n1 pr reset_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr_n2 pr early1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr_n3 pr enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprb_n prb pr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xprb_p prb pr vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates
cw_request1 request1 vss 2f
cw_vlogic vlogic vss 2f
cw_early1_n early1_n vss 2f
cw_ramp1 ramp1 vss 2f
cw_d1_1 d1_1 vss 2f
cw_d1_2 d1_2 vss 2f
cw_d1_3 d1_3 vss 2f
cw_late1 late1 vss 2f
cw_late1_n late1_n vss 2f
cw_early2 early2 vss 2f
cw_early2_n early2_n vss 2f
cw_ramp2 ramp2 vss 2f
cw_d2_1 d2_1 vss 2f
cw_d2_2 d2_2 vss 2f
cw_d2_3 d2_3 vss 2f
cw_late2_n late2_n vss 2f
cw_chop_n chop_n vss 2f
cw_reset_n reset_n vss 2f
cw_vdrive vdrive vss 2f
.ends clockgen
