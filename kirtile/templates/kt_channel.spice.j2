{% if topology == "tee" -%}
.subckt kt_channel IN OUT GUARD CA CAN CB CBN CS CSN CW CWN VDD VSS
xa IN MID CA CAN WELL VSS kt_tgate
xb MID OUT CB CBN GUARD VSS kt_tgate_b
xs MID GUARD CS CSN GUARD VSS kt_tgate_min
xwg GUARD WELL CW CWN VDD VSS kt_tgate_min
xwv VDD WELL CWN CW VDD VSS kt_tgate_min
.ends kt_channel
{% else -%}
.subckt kt_channel IN OUT CA CAN VDD VSS
xa IN OUT CA CAN VDD VSS kt_tgate
.ends kt_channel
{% endif -%}
