name: pair
kit: ihp-sg13g2
channels: 2
switch:
  topology: plain
  wn_um: 24
  wp_um: 18
  l_um: 0.13
esd_fingers: 4
ring:
  style: both
  tap_pitch_um: 5
pair:
  n:
    w_um: 2
    l_um: 0.13
    fingers: 4
  p:
    w_um: 12
    l_um: 1
    fingers: 6
  n_hv:
    w_um: 60
    l_um: 2
    fingers: 4
  p_hv:
    w_um: 48
    l_um: 0.4
    fingers: 2
