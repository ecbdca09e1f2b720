* ---------------------------------------------------------------------------
* noise_density.sp: input-referred noise density up to 100 MHz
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

* density in A/sqrt(Hz), read by benches/noise_density_post.py
noise v(outp,outn) Isig dec 40 100k 100meg 1
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
.end
