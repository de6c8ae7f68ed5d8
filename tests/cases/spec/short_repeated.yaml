name: obs8
kit: ihp-sg13g2
channels: 8
switch:
  topology: tee
  wn_um: 24
  wp_um: 18
  l_um: 0.13
esd_fingers: 4
esd_fingers: 6
ring:
  style: both
  tap_pitch_um: 5
