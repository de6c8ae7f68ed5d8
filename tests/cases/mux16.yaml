name: mux16
kit: ihp-sg13g2
channels: 16
switch:
  topology: tee
  wn_um: 24
  wp_um: 18
  l_um: 0.13
  b_wn_um: 9
  b_wp_um: 12
  b_ln_um: 0.13
  b_lp_um: 0.25
esd_fingers: 4
ring:
  style: both
  tap_pitch_um: 5
