* two-phase non-overlapping clock generator
.subckt clockgen clk en rst chop vbp vbn enb p1e p1d p1db p1s p1sb p1x p1xb
+ p2e p2d p2db pr prb vdda vss

* enable buffer
* sized for the power-down gates of every analog block
xenb_n enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenb_p enb en vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clock gate at the pin
* request2_n is low while clk and en are high, and high in power-down. this gate is the only
* load of the pin, because a pin that also drove gates whose outputs move on the ramps took
* their kicks through the gate capacitance and stopped the transient solver there.
xgate_p1 request2_n clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_p2 request2_n en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_n1 request2_n clk gate_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_n2 gate_stack en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* request2 is high while clk and en are high
xrequest_n request2 request2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrequest_p request2 request2_n vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* phase 1 ramp, p1db
* it falls after phase 2 has ended and rises after clk, both on bias currents, and the gates
* behind it tap it at different levels, so one ramp sets the gap, the early to delayed order
* at both edges and the delayed end of phase 1. the bias currents track the supply, which
* keeps every gap from 0.72 to 1.32 v. en holds it high in power-down, where the bias is off.
xa1_en p1db en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa1_p1 p1db request2_n ramp_source vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* on only while p2db is low, when p1db is high already, so it needs no starving
xa1_p2 p1db p2db vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa1_n1 p1db p2db a1_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1.6 uA from the 2 uA ota current-source diode, returned through request2, which is low
* only while clk is low and en is high
xs1n a1_stack vbn request2 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phase 2 ramp, p2db
xa2_en p2db en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa2_p1 p2db request2 ramp_source vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2_p2 p2db p1db vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2_n1 p2db p1db a2_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2n a2_stack vbn request2_n vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rising current of both ramps, 1.5 uA, three quarters of the bias branch
* request2 and request2_n let only one ramp draw on it at a time
xs_p ramp_source vbp vdda vdda sg13_lv_pmos w=3.6u l=2u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u

* early phase 1, nor of request2 and the ramp
* strong pull-up and weak ramp input, so p1e rises high on the falling ramp, ahead of p1d.
* request2 alone ends it, and that edge sets the sample.
xe1_p1 e1_stack request2 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xe1_p2 p1e p1db e1_stack vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xe1_n1 p1e request2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1_n2 p1e p1db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* delayed phase 1
* weak pull-up, so it switches low on the ramp: late on at the start, early off at the end
xp1d_p p1d p1db vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=4.68u pd=4.68u
xp1d_n p1d p1db vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* early phase 2, nor of request2_n and the ramp
xe2_p1 e2_stack request2_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xe2_p2 p2e p2db e2_stack vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xe2_n1 p2e request2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2_n2 p2e p2db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* delayed phase 2
xp2d_p p2d p2db vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=4.68u pd=4.68u
xp2d_n p2d p2db vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* p1s and p1sb, straight input while chop is low
* nor of the ramp and chop, with a low threshold like p1d
xp1s_p1 p1s_stack chop vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1s_p2 p1s p1db p1s_stack vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1s_n1 p1s p1db vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1s_n2 p1s chop vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1sb_p p1sb p1s vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1sb_n p1sb p1s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* p1x and p1xb, crossed input while chop is high
xp1xb_p1 p1xb p1d vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1xb_p2 p1xb chop vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1xb_n1 p1xb p1d p1xb_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1xb_n2 p1xb_stack chop vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1x_p p1x p1xb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1x_n p1x p1xb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pr and prb, delayed phase 1 while rst is high
* the reset stays closed until the input and dac switches have opened, so it takes up
* the charge that they inject and the first integrator starts phase 2 from zero
xprb_p1 prb p1d vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xprb_p2 prb rst vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xprb_n1 prb p1d prb_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprb_n2 prb_stack rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr_p pr prb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpr_n pr prb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
cw_request2_n request2_n vss 2f
cw_gate_stack gate_stack vss 2f
cw_request2 request2 vss 2f
cw_ramp_source ramp_source vss 2f
cw_a1_stack a1_stack vss 2f
cw_a2_stack a2_stack vss 2f
cw_e1_stack e1_stack vss 2f
cw_e2_stack e2_stack vss 2f
cw_p1s_stack p1s_stack vss 2f
cw_p1xb_stack p1xb_stack vss 2f
cw_prb_stack prb_stack vss 2f
.ends clockgen
