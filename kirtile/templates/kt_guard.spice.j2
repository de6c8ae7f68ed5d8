.subckt kt_guard OUT GUARD IBIAS VDD VSS
xrin OUT INP VSS rppd w={{ r.w }}u l={{ r.l }}u
xrfb GUARD INN VSS rppd w={{ rfb.w }}u l={{ rfb.l }}u

xip BN2 BN1 INP INN TP TP {{ supplies.ip | join(" ") }} kt_guard_pair_ip
xin TP2 TP1 INP INN TN {{ supplies.in | join(" ") }} kt_guard_pair_in
xtap {{ tap_nets[0] }} {{ tap_nets[1] }} TN VSS sg13_hv_nmos w={{ tap.w }}u l={{ tap.l }}u ng={{ tap.ng }}

xtop TP1 TP2 A A VDD VDD {{ supplies.top | join(" ") }} kt_guard_pair_top
xpca A PC TP1 VDD sg13_lv_pmos w={{ pc.w }}u l={{ pc.l }}u ng={{ pc.ng }}
xpcb GP PC TP2 VDD sg13_lv_pmos w={{ pc.w }}u l={{ pc.l }}u ng={{ pc.ng }}
xbot BN1 BN2 NB NB VSS {{ supplies.bot | join(" ") }} kt_guard_pair_bot
xnca C NC BN1 VSS sg13_lv_nmos w={{ nc.w }}u l={{ nc.l }}u ng={{ nc.ng }}
xncb GN NC BN2 VSS sg13_lv_nmos w={{ nc.w }}u l={{ nc.l }}u ng={{ nc.ng }}

xflp C ABP A VDD sg13_lv_pmos w={{ abp.w }}u l={{ abp.l }}u ng=1
xfln A ABN C VSS sg13_lv_nmos w={{ abn.w }}u l={{ abn.l }}u ng=1
xabp GN ABP GP VDD sg13_lv_pmos w={{ abp.w }}u l={{ abp.l }}u ng=1
xabn GP ABN GN VSS sg13_lv_nmos w={{ abn.w }}u l={{ abn.l }}u ng=1

xop GUARD GP VDD VDD sg13_hv_pmos w={{ op.w }}u l={{ op.l }}u ng={{ op.ng }}
xon GUARD GN VSS VSS sg13_hv_nmos w={{ on.w }}u l={{ on.l }}u ng={{ on.ng }}
xccp GUARD {{ cc_nets[0] }} cap_cmim w={{ cc.w }}u l={{ cc.l }}u
xccn GUARD {{ cc_nets[1] }} cap_cmim w={{ cc.w }}u l={{ cc.l }}u

xbias IBIAS PREF1 PREF2 PC ABP {{ supplies.n4 | join(" ") }} kt_guard_mirror_n
xsource PREF1 TP TP NB ABN {{ supplies.p4 | join(" ") }} kt_guard_mirror_p
xsplit PREF2 NTR NC {{ supplies.q2 | join(" ") }} kt_guard_mirror_q
xtail NTR TN TN TN TN {{ supplies.t4 | join(" ") }} kt_guard_mirror_t
xdpc PC PC VDD VDD sg13_lv_pmos w={{ dpc.w }}u l={{ dpc.l }}u ng=1
xdnc NC NC VSS VSS sg13_lv_nmos w={{ dnc.w }}u l={{ dnc.l }}u ng=1
xdnb NB NB VSS VSS sg13_lv_nmos w={{ dnb.w }}u l={{ dnb.l }}u ng={{ dnb.ng }}
xrop ABQ ABQ VDD VDD sg13_hv_pmos w={{ rop.w }}u l={{ rop.l }}u ng={{ rop.ng }}
xrap ABP ABP ABQ VDD sg13_lv_pmos w={{ rap.w }}u l={{ rap.l }}u ng=1
xron ABM ABM VSS VSS sg13_hv_nmos w={{ ron.w }}u l={{ ron.l }}u ng={{ ron.ng }}
xran ABN ABN ABM VSS sg13_lv_nmos w={{ ran.w }}u l={{ ran.l }}u ng=1
.ends kt_guard
