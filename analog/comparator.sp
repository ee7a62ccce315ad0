* strongarm comparator with set-reset latch and dac select drivers
.subckt comparator inp inn p1e p2d force y dp dpb dn dnb enb vdda vss

* strongarm, evaluates while p1e is high
* nmos pair at l 0.5 um for matching, still in moderate inversion at 0.6 v and slow
xtail tail p1e vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_p drain_p inp tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin_n drain_n inn tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled pair, minimum size for regeneration speed
xlatch_np side_p side_n drain_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatch_nn side_n side_p drain_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatch_pp side_p side_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatch_pn side_n side_p vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge while p1e is low
xpre_sp side_p p1e vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_sn side_n p1e vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_dp drain_p p1e vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* one precharge device is 0.4 % wider, so that an exact 0 V input still resolves in simulation
* the offset this adds is under 0.5 mV, and it breaks a tie towards y = 1
xpre_dn drain_n p1e vdda vdda sg13_lv_pmos w=0.502u l=0.13u ng=1 as=0.1707p ad=0.1707p ps=1.684u pd=1.684u

* output inverters
* they keep the latch, whose state is left from the last cycle, off the regenerating nodes
xset_n set side_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xset_p set side_p vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_n reset side_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_p reset side_n vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set-reset latch, holds the decision while the strongarm precharges, and its q output is y
* enb clears it, because an operating point can leave a symmetric latch at mid-rail,
* where it draws tens of microamperes in power-down
* y pull-up stack at 2 um, as y also drives its wire, the sequencer input and the select gates
xq_p1 q_stack1 enb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq_p2 q_stack2 reset q_stack1 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq_p3 y q_n q_stack2 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq_n1 y reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq_n2 y q_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq_n3 y enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqn_p1 qn_stack set vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqn_p2 q_n y qn_stack vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqn_n1 q_n set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqn_n2 q_n y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* minus select, not (y or force), held low by enb, since a cleared y would select it
xminus_p1 minus_stack1 enb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminus_p2 minus_stack2 force minus_stack1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminus_p3 minus y minus_stack2 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminus_n1 minus y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminus_n2 minus force vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminus_n3 minus enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dac selects, gated by p2d
* dpb = not (p2d and (y or force)), dnb = not (p2d and minus)
* y or force needs no enb gate: enb clears y, and in power-down the sequencer holds force
* high while clockgen holds p2d low
* each drives six 2 um switches and its wire, near 40 ff
xdpb_p1 dpb p2d vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdpb_p2 dpb_stack_p force vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdpb_p3 dpb y dpb_stack_p vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdpb_n1 dpb y select_foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdpb_n2 dpb force select_foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdnb_p1 dnb p2d vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdnb_p2 dnb minus vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdnb_n1 dnb minus select_foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* one p2d foot for both, since minus excludes y or force and only one select falls
xfoot select_foot p2d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp_n dp dpb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp_p dp dpb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_n dn dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_p dn dnb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
cw_tail tail vss 2f
cw_drain_p drain_p vss 2f
cw_drain_n drain_n vss 2f
cw_side_p side_p vss 2f
cw_side_n side_n vss 2f
cw_set set vss 2f
cw_reset reset vss 2f
cw_q_n q_n vss 2f
cw_minus minus vss 2f
cw_select_foot select_foot vss 2f
cw_q_stack1 q_stack1 vss 2f
cw_q_stack2 q_stack2 vss 2f
cw_qn_stack qn_stack vss 2f
cw_minus_stack1 minus_stack1 vss 2f
cw_minus_stack2 minus_stack2 vss 2f
cw_dpb_stack_p dpb_stack_p vss 2f
.ends comparator
