* GERCA noise_density: input-referred noise density, for the datasheet (no row)
* As the noise bench (photocurrent source across the 4 nF, ALC loop closed,
* no KLU), swept to 100 MHz; the density in A/sqrt(Hz) is written to
* noise_density.txt, and benches/noise_density_post.py prints it in
* pA/sqrt(Hz) at 1, 10 and 30 MHz.
.param iamb=0
.include channel/gerca.spice
.include benches/fixture.spice
Ven enx 0 {vdd}
Isig 0 pd dc 0 ac 1
.control
set num_threads=1
op
noise v(outp,outn) Isig dec 40 100k 100meg 1
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
.end
