name: size_wide
kit: ihp-sg13g2
channels: 8
switch:
  topology: tee
  wn_um: 20
  wp_um: 40
  l_um: 0.13
esd_fingers: 4
ring:
  style: both
  tap_pitch_um: 12
