{% if topology == "tee" -%}
.subckt kt_channel IN OUT GUARD CA CAN CB CBN CS CSN VDD VSS
xa IN MID CA CAN VDD VSS kt_tgate
xb MID OUT CB CBN VDD VSS kt_tgate
xs MID GUARD CS CSN VDD VSS kt_tgate_min
.ends kt_channel
{% else -%}
.subckt kt_channel IN OUT CA CAN VDD VSS
xa IN OUT CA CAN VDD VSS kt_tgate
.ends kt_channel
{% endif -%}
