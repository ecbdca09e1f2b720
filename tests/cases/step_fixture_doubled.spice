* fixture with two supplies on vcc: the stepped bench must refuse it
Vcc     vcc    0      {vdd}
Biref   vcc    iref   I = 10u
VCC vcc 0 {vdd}
Ren     enx    en     1k
