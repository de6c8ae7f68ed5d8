name: size_odd
kit: ihp-sg13g2
channels: 8
switch:
  topology: tee
  wn_um: 3
  wp_um: 0.3
  l_um: 0.2
  b_wn_um: 1.5
  b_wp_um: 0.45
  b_ln_um: 0.2
  b_lp_um: 0.35
esd_fingers: 4
ring:
  style: both
  tap_pitch_um: 2.5
