.subckt {{ name }} A B C CN W VSS
xn A C B VSS sg13_lv_nmos w={{ wn }}u l={{ ln }}u ng={{ fingers_n }}
xp A CN B W sg13_lv_pmos w={{ wp }}u l={{ lp }}u ng={{ fingers_p }}
.ends {{ name }}
