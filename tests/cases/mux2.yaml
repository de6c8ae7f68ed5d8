name: mux2
kit: ihp-sg13g2
channels: 2
switch:
  topology: tee
  wn_um: 6
  wp_um: 12
  l_um: 0.13
esd_fingers: 4
ring:
  style: both
  tap_pitch_um: 5
