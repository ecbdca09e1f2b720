* GERCA offset: differential output with the ALC loop settled, no light
* One mismatch sample per run (signoff sets the seed); .op with EN high.
.param iamb=0
.include channel/gerca.spice
.include benches/fixture.spice
Ven enx 0 {vdd}
.control
set num_threads=1
op
let vos = 1000*(v(outp)-v(outn))
echo "vos_mv = $&vos"
.endc
.end
