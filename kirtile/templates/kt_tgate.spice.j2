.subckt {{ name }} A B C CN VDD VSS
xn A C B VSS sg13_lv_nmos w={{ wn }}u l={{ l }}u ng={{ fingers_n }}
xp A CN B VDD sg13_lv_pmos w={{ wp }}u l={{ l }}u ng={{ fingers_p }}
.ends {{ name }}
