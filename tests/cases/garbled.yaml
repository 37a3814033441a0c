kit: ihp-sg13g2
layers: [Activ: 1, 0
