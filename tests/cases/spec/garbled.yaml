name: obs8
kit: ihp-sg13g2
channels: [8
switch:
  topology: tee
