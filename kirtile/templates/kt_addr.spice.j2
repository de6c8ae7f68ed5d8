.subckt kt_addr A0 A1 A2 A3 A0N A1N A2N A3N VDD VSS
{% for bit in range(4) -%}
xinv{{ bit }} A{{ bit }}N A{{ bit }} VDD VSS sg13g2_inv_1
{% endfor -%}
.ends kt_addr
