* ---------------------------------------------------------------------------
* noise.sp: input-referred noise current, 100 kHz to 30 MHz
* ---------------------------------------------------------------------------
.param iamb=0
.include channel/gerca.spice
.include benches/fixture.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
Ven     enx    0      {vdd}
Isig    0      pd     dc 0 ac 1

* Leave the KLU solver off here: it breaks .noise.
.control
set num_threads=1
op

* referred to the photocurrent source across the 4 nF
noise v(outp,outn) Isig dec 40 100k 30meg 1
setplot noise2
let in_ua = 1e6*inoise_total
echo "in_rms_ua = $&in_ua"
.endc
.end
