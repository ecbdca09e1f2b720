* fixture whose supply carries an ac term: not the plain line the bench rewrites
Vcc     vcc    0      {vdd} ac 1
Biref   vcc    iref   I = 10u
Ren     enx    en     1k
