.subckt {{ name }} {{ net }}
.ends {{ name }}
