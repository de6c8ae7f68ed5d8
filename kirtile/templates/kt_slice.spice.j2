.subckt kt_slice B0 B1 B2 B3 EN NB VGH VGL CA CAN CB CBN CS CSN CW CWN VDD VSS
* decode
xdecode ADDR B0 B1 B2 B3 VDD VSS sg13g2_and4_1
xenable SEL ADDR EN VDD VSS sg13g2_and2_1

* sequence taps
xtap1 S1 SEL VDD VSS sg13g2_dlygate4sd3_1
xtap2 S2 S1 VDD VSS sg13g2_dlygate4sd3_1
xtap3 S3 S2 VDD VSS sg13g2_dlygate4sd3_1

* shunt gate, open first and closed last
xshunt CSN SEL S3 VDD VSS sg13g2_or2_1
xshuntn CS CSN VDD VSS sg13g2_inv_1

* output-side gate
xsecond BN SEL S1 VDD VSS sg13g2_nand2_1
xsecondp BP BN VDD VSS sg13g2_inv_1

* input-side gate: its PMOS ramps down slowly while the timer runs, its NMOS and the
* well follow the timer. X crosses the inverter's threshold slowly, so three inverters
* square it before it sets the order of the last two steps
xfirst AP S1 S2 VDD VSS sg13g2_and2_1
xtimer T X VDD VSS sg13g2_inv_1
xtimerp TX T VDD VSS sg13g2_inv_1
xtimerq TQ TX VDD VSS sg13g2_inv_1
xramp SL AP TX VDD VSS sg13g2_and2_1
xfirstn AN TQ AP VDD VSS sg13g2_nand2_1
xfirsto AO AN VDD VSS sg13g2_inv_1
xsettle TS AO VDD VSS sg13g2_dlygate4sd3_1
xsettle2 TD TS VDD VSS sg13g2_dlygate4sd3_1
xwelld S2D S2 VDD VSS sg13g2_dlygate4sd1_1
xwell CW TD S2D VDD VSS sg13g2_and2_1
xwelln CWN CW VDD VSS sg13g2_inv_1

* drivers of the output-side gate, which swings between VGL and VGH whether on or off
xcbp CB BN VGH VDD sg13_lv_pmos w={{ d.w }}u l={{ d.l }}u ng=1
xcbn CB BN VGL VSS sg13_lv_nmos w={{ d.w }}u l={{ d.l }}u ng=1
xcbnp CBN BP VGH VDD sg13_lv_pmos w={{ d.w }}u l={{ d.l }}u ng=1
xcbnn CBN BP VGL VSS sg13_lv_nmos w={{ d.w }}u l={{ d.l }}u ng=1

* drivers of the input-side gate. CAN's pull-up takes its source from PS, which rises as SEL
* falls, before AP does, and falls only after AP has risen; while the channel is on PS sits at
* VSS, so the pull-up does not leak against the starved chain
xcap CA AN VGH VDD sg13_lv_pmos w={{ d.w }}u l={{ d.l }}u ng=1
xcan CA AN VSS VSS sg13_lv_nmos w={{ d.w }}u l={{ d.l }}u ng=1
xpull PS SEL AP VDD VSS sg13g2_nand2_2
xcanp CAN AP PS VDD sg13_lv_pmos w={{ d.w }}u l={{ d.l }}u ng=1
xcanr CAN SL RAMP VSS sg13_lv_nmos w={{ d.w }}u l={{ d.l }}u ng=1
{% for index in range(starve.series) -%}
xcans{{ index }} {{ "RAMP" if index == 0 else "RAMP" ~ index }} NB {{ "VSS" if loop.last else "RAMP" ~ (index + 1) }} VSS sg13_lv_nmos w={{ starve.w }}u l={{ starve.l }}u ng=1
{% endfor -%}
xcanh CAN AO VGL VSS sg13_lv_nmos w={{ d.w }}u l={{ d.l }}u ng=1

* timer
xtimerr X AP VDD VDD sg13_lv_pmos w={{ r.w }}u l={{ r.l }}u ng=1
xtimerd X AP RUN VSS sg13_lv_nmos w={{ d.w }}u l={{ d.l }}u ng=1
{% for index in range(starve.series) -%}
xtimers{{ index }} {{ "RUN" if index == 0 else "RUN" ~ index }} NB {{ "VSS" if loop.last else "RUN" ~ (index + 1) }} VSS sg13_lv_nmos w={{ starve.w }}u l={{ starve.l }}u ng=1
{% endfor -%}
xtimerc VSS X VSS VSS sg13_lv_nmos w={{ timer.w }}u l={{ timer.l }}u ng={{ timer.fingers }}
.ends kt_slice
