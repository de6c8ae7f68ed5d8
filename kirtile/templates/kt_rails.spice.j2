.subckt kt_rails GUARD VGH VGL IBIAS VDD VSS
xbias IBIAS PREF VGL {{ n_supplies | join(" ") }} kt_mirror_n
xsource PREF VGH {{ p_supplies | join(" ") }} kt_mirror_p
xh1 H1 H1 VGH VGH sg13_lv_pmos w={{ w }}u l={{ l }}u ng=1
xh2 GUARD GUARD H1 H1 sg13_lv_pmos w={{ w }}u l={{ l }}u ng=1
xl1 L1 L1 GUARD GUARD sg13_lv_pmos w={{ w }}u l={{ l }}u ng=1
xl2 VGL VGL L1 L1 sg13_lv_pmos w={{ w }}u l={{ l }}u ng=1
xch VGH VSS cap_cmim w={{ width }}u l={{ length }}u
xcl VGL VSS cap_cmim w={{ width }}u l={{ length }}u
.ends kt_rails
