name: obs8
kit: ihp-sg13g2
channels: 8
switch:
  topology: tee
  wn_um: 24
  wp_um: 18
  l_um: 0.13
  b_wn_um: 9
  b_wp_um: 12
  b_ln_um: 0.13
  b_lp_um: 0.25
rails:
  diode_w_um: 1
  diode_l_um: 3.6
  mirror_w_um: 0.5
  mirror_l_um: 8
  mirror_fingers: 1
  ratio: 17
  decap_pf: 2.4
esd_fingers: 4
ring:
  style: both
  tap_pitch_um: 5
