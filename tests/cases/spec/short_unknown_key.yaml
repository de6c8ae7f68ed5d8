name: obs8
kit: ihp-sg13g2
channels: 8
switch:
  topology: tee
  wn_um: 24
  wp_um: 18
  l_um: 0.13
esd_fingers: 4
ring:
  style: both
  tap_pitch_um: 5
supply_v: 1.2
