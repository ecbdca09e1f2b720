* GERCA noise: input-referred noise current, 100 kHz to 30 MHz, from .noise
* referred to the photocurrent source across the 4 nF (the bench model), with
* the ALC loop closed. No KLU (it breaks .noise).
.param iamb=0
.include channel/gerca.spice
.include benches/fixture.spice
Ven enx 0 {vdd}
Isig 0 pd dc 0 ac 1
.control
set num_threads=1
op
noise v(outp,outn) Isig dec 40 100k 30meg 1
setplot noise2
let in_ua = 1e6*inoise_total
echo "in_rms_ua = $&in_ua"
.endc
.end
